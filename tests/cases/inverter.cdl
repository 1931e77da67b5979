* Plain inverter, a cell without storage
.SUBCKT INV_CASE A Y VDD VSS
MN0 Y A VSS VSS nmos_rvt w=54n l=20n nfin=2
MP0 Y A VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
