* Hand-written clock gate: a latch open while CLK is low holds ENA or SE, and its value is ANDed with CLK
.SUBCKT ICG_CASE ENA SE CLK GCLK VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* nor of ENA and SE
MN0 en ENA VSS VSS nmos_rvt w=54n l=20n nfin=2
MN1 en SE VSS VSS nmos_rvt w=54n l=20n nfin=2
MN2 en ENA n1 VDD pmos_rvt w=54n l=20n nfin=2
MN3 n1 SE VDD VDD pmos_rvt w=54n l=20n nfin=2
* pass gate, open while CLK is low
MT0 en clkn l1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 en clkp l1 VDD pmos_rvt w=54n l=20n nfin=2
* loop inverter
ML0 l2 l1 VSS VSS nmos_rvt w=27n l=20n nfin=1
ML1 l2 l1 VDD VDD pmos_rvt w=27n l=20n nfin=1
* feedback inverter, driving while CLK is high
MF0 l1 clkp f0 VSS nmos_rvt w=27n l=20n nfin=1
MF1 f0 l2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MF2 l1 clkn f1 VDD pmos_rvt w=27n l=20n nfin=1
MF3 f1 l2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* nand of the latch and CLK
MG0 g l2 g1 VSS nmos_rvt w=54n l=20n nfin=2
MG1 g1 CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MG2 g l2 VDD VDD pmos_rvt w=54n l=20n nfin=2
MG3 g CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
* output inverter
MO0 GCLK g VSS VSS nmos_rvt w=81n l=20n nfin=3
MO1 GCLK g VDD VDD pmos_rvt w=81n l=20n nfin=3
.ENDS
