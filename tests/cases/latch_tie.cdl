* Hand-written latch, transparent while CLK is high, whose output is a nand of the latch and t, the
* tie-high of a diode-clamped pair like n6 and n7 of the kit's ICG*DC cells, so Q = !l1
.SUBCKT DLT_TIE CLK D Q VDD VSS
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
ML0 l2 l1 VSS VSS nmos_rvt w=27n l=20n nfin=1
ML1 l2 l1 VDD VDD pmos_rvt w=27n l=20n nfin=1
* feedback inverter, driving while CLK is low
MF0 l1 clkn f0 VSS nmos_rvt w=27n l=20n nfin=1
MF1 f0 l2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MF2 l1 clkp f1 VDD pmos_rvt w=27n l=20n nfin=1
MF3 f1 l2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* tie pair
MS0 tl tl VSS VSS nmos_rvt w=81n l=20n nfin=3
MS1 tl t VSS VSS nmos_rvt w=81n l=20n nfin=3
MS2 t tl VDD VDD pmos_rvt w=81n l=20n nfin=3
MS3 t t VDD VDD pmos_rvt w=81n l=20n nfin=3
* output nand of l1 and t
MO0 Q l1 o1 VSS nmos_rvt w=54n l=20n nfin=2
MO1 o1 t VSS VSS nmos_rvt w=54n l=20n nfin=2
MO2 Q l1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MO3 Q t VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
