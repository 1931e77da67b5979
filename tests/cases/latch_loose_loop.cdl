* Hand-written latch, transparent while CLK is high, whose output is a nand of the latch and a
* cross-coupled pair that no input can write
.SUBCKT DLL_LOOSE_CASE CLK D Q VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* data inverter
MD0 db D VSS VSS nmos_rvt w=54n l=20n nfin=2
MD1 db D VDD VDD pmos_rvt w=54n l=20n nfin=2
* pass gate, open while CLK is high
MT0 db clkp l1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkn l1 VDD pmos_rvt w=54n l=20n nfin=2
* loop inverter
ML0 l2 l1 VSS VSS nmos_rvt w=54n l=20n nfin=2
ML1 l2 l1 VDD VDD pmos_rvt w=54n l=20n nfin=2
* feedback inverter, driving while CLK is low
MF0 l1 clkn f0 VSS nmos_rvt w=54n l=20n nfin=2
MF1 f0 l2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MF2 l1 clkp f1 VDD pmos_rvt w=54n l=20n nfin=2
MF3 f1 l2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* cross-coupled pair
MX0 x2 x1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MX1 x2 x1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MX2 x1 x2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MX3 x1 x2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* output nand of l2 and x2
MO0 Q l2 o1 VSS nmos_rvt w=54n l=20n nfin=2
MO1 o1 x2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO2 Q l2 VDD VDD pmos_rvt w=54n l=20n nfin=2
MO3 Q x2 VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
