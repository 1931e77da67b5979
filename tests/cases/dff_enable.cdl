* Hand-written rising-edge flip-flop with an enable: an and-or-invert mux in front of the master
* takes D while E is high and the stored value while E is low
.SUBCKT DFFE_CASE CLK D E QN VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* enable inverter
ME0 en E VSS VSS nmos_rvt w=54n l=20n nfin=2
ME1 en E VDD VDD pmos_rvt w=54n l=20n nfin=2
* mux, db = !((E & D) | (!E & s2))
MA0 db E a1 VSS nmos_rvt w=54n l=20n nfin=2
MA1 a1 D VSS VSS nmos_rvt w=54n l=20n nfin=2
MA2 db en a2 VSS nmos_rvt w=54n l=20n nfin=2
MA3 a2 s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MA4 b1 E VDD VDD pmos_rvt w=54n l=20n nfin=2
MA5 b1 D VDD VDD pmos_rvt w=54n l=20n nfin=2
MA6 db en b1 VDD pmos_rvt w=54n l=20n nfin=2
MA7 db s2 b1 VDD pmos_rvt w=54n l=20n nfin=2
* master pass gate, open while CLK is low
MT0 db clkn m1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkp m1 VDD pmos_rvt w=54n l=20n nfin=2
* master loop
MM0 m2 m1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MM1 m2 m1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MM2 m1 clkp mf0 VSS nmos_rvt w=54n l=20n nfin=2
MM3 mf0 m2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MM4 m1 clkn mf1 VDD pmos_rvt w=54n l=20n nfin=2
MM5 mf1 m2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* slave pass gate, open while CLK is high
MT2 m1 clkp s1 VSS nmos_rvt w=54n l=20n nfin=2
MT3 m1 clkn s1 VDD pmos_rvt w=54n l=20n nfin=2
* slave loop
MS0 s2 s1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MS1 s2 s1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MS2 s1 clkn sf0 VSS nmos_rvt w=54n l=20n nfin=2
MS3 sf0 s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MS4 s1 clkp sf1 VDD pmos_rvt w=54n l=20n nfin=2
MS5 sf1 s2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* output inverter
MO0 QN s2 VSS VSS nmos_rvt w=81n l=20n nfin=3
MO1 QN s2 VDD VDD pmos_rvt w=81n l=20n nfin=3
.ENDS
