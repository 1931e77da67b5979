* Cross-coupled pair that no input can write, gated onto the output by A
.SUBCKT BROKEN_LOOP A Y VDD VSS
* input inverter
MI0 an A VSS VSS nmos_rvt w=54n l=20n nfin=2
MI1 an A VDD VDD pmos_rvt w=54n l=20n nfin=2
* cross-coupled pair
ML0 l2 l1 VSS VSS nmos_rvt w=27n l=20n nfin=1
ML1 l2 l1 VDD VDD pmos_rvt w=27n l=20n nfin=1
ML2 l1 l2 VSS VSS nmos_rvt w=27n l=20n nfin=1
ML3 l1 l2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* output nand of an and l2
MO0 Y an o1 VSS nmos_rvt w=54n l=20n nfin=2
MO1 o1 l2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO2 Y an VDD VDD pmos_rvt w=54n l=20n nfin=2
MO3 Y l2 VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
