* Three-stage ring that oscillates while EN is high
.SUBCKT RING_CASE EN Y VDD VSS
* nand of EN and c
MA0 a EN a1 VSS nmos_rvt w=54n l=20n nfin=2
MA1 a1 c VSS VSS nmos_rvt w=54n l=20n nfin=2
MA2 a EN VDD VDD pmos_rvt w=54n l=20n nfin=2
MA3 a c VDD VDD pmos_rvt w=54n l=20n nfin=2
* two inverters back to the nand
MB0 b a VSS VSS nmos_rvt w=54n l=20n nfin=2
MB1 b a VDD VDD pmos_rvt w=54n l=20n nfin=2
MC0 c b VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 c b VDD VDD pmos_rvt w=54n l=20n nfin=2
* output buffer
MY0 Y c VSS VSS nmos_rvt w=54n l=20n nfin=2
MY1 Y c VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
