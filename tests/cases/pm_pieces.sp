* Hand-written extracted inverters for the PM piece rule and the resistor floor

.subckt PM_INV_STUB%A vss 1 2 3 4
c1 1 vss 0.01f
r1 1 2 0.0499
r2 2 3 0.05
+ $l=1e-08
c2 4 vss 0.002f
.ends

.subckt PM_INV_STUB%5 vss 1 2 3
r1 1 3 0.051 $w=2.7e-08
r2 2 3 1e-05
.ends

.subckt INV_STUB VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.08 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08
+ nfin=2 $X=0.08 $Y=0.189
M2 N_M2_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.134 $Y=0.027
x_PM_INV_STUB%A vss A N_M0_g N_M1_g N_A_4 PM_INV_STUB%A
x_PM_INV_STUB%5 vss N_M0_d N_M1_d Y PM_INV_STUB%5
cc_1 N_A_4 Y 0.0003f $X=0.08 $Y=0.1
.ends

.subckt PM_INV_SPLIT%A vss 1 2 3
r1 1 2 1.5
c1 3 vss 0.01f
.ends

.subckt INV_SPLIT VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_INV_SPLIT%A vss A N_M0_g N_M1_g PM_INV_SPLIT%A
.ends
