* Hand-written inverter whose second device card lost its gate, bulk and model
.SUBCKT GARBLED_CASE A Y VDD VSS
MN0 Y A VSS VSS nmos_rvt w=54n l=20n nfin=2
MP0 Y VDD l=20n nfin=2
.ENDS

* Hand-written inverter with a fractional fin count
.SUBCKT FRACTIONAL_FIN_CASE A Y VDD VSS
MN0 Y A VSS VSS nmos_rvt w=54n l=20n nfin=2.5
MP0 Y A VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
