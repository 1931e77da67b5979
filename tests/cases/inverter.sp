* Small inverter for the simulation tests
.subckt INVx1_TEST VSS VDD A Y
NMN Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NMP Y A VDD VDD pmos_rvt L=2e-08 nfin=2
CY Y VSS 0.1f
.ends
