* Hand-written latch, transparent while CLK is high, behind a mux that takes D while E is high and
* the stored value while E is low
.SUBCKT DLE_MUX CLK D E Q VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* enable inverter
ME0 en E VSS VSS nmos_rvt w=27n l=20n nfin=1
ME1 en E VDD VDD pmos_rvt w=27n l=20n nfin=1
* mux, db = !((E & D) | (!E & l2))
MA0 db E a1 VSS nmos_rvt w=54n l=20n nfin=2
MA1 a1 D VSS VSS nmos_rvt w=54n l=20n nfin=2
MA2 db en a2 VSS nmos_rvt w=54n l=20n nfin=2
MA3 a2 l2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MA4 b1 E VDD VDD pmos_rvt w=54n l=20n nfin=2
MA5 b1 D VDD VDD pmos_rvt w=54n l=20n nfin=2
MA6 db en b1 VDD pmos_rvt w=54n l=20n nfin=2
MA7 db l2 b1 VDD pmos_rvt w=54n l=20n nfin=2
* pass gate, open while CLK is high
MT0 db clkp l1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkn l1 VDD pmos_rvt w=54n l=20n nfin=2
* loop inverter
ML0 l2 l1 VSS VSS nmos_rvt w=27n l=20n nfin=1
ML1 l2 l1 VDD VDD pmos_rvt w=27n l=20n nfin=1
* feedback inverter, driving while CLK is low
MF0 l1 clkn f0 VSS nmos_rvt w=27n l=20n nfin=1
MF1 f0 l2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MF2 l1 clkp f1 VDD pmos_rvt w=27n l=20n nfin=1
MF3 f1 l2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* output inverter, Q = l2
MO0 Q l1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO1 Q l1 VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
