* Hand-written rising-edge flip-flop with a synchronous reset, next state D&!R: D passes a pass gate
* that R turns off while an nmos pulls the master input low, so D reaches only pass-gate channels
.SUBCKT DFFR_TG CLK D R Q VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* reset inverter
MR0 rn R VSS VSS nmos_rvt w=27n l=20n nfin=1
MR1 rn R VDD VDD pmos_rvt w=27n l=20n nfin=1
* data pass gate, open while R is low, and the reset pull-down
MX0 D rn mx VSS nmos_rvt w=54n l=20n nfin=2
MX1 D R mx VDD pmos_rvt w=54n l=20n nfin=2
MX2 mx R VSS VSS nmos_rvt w=54n l=20n nfin=2
* master pass gate, open while CLK is low
MT0 mx clkn m1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 mx clkp m1 VDD pmos_rvt w=54n l=20n nfin=2
* master loop
MM0 m2 m1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MM1 m2 m1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MM2 m1 clkp mf0 VSS nmos_rvt w=27n l=20n nfin=1
MM3 mf0 m2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MM4 m1 clkn mf1 VDD pmos_rvt w=27n l=20n nfin=1
MM5 mf1 m2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* slave pass gate, open while CLK is high
MT2 m1 clkp s1 VSS nmos_rvt w=27n l=20n nfin=1
MT3 m1 clkn s1 VDD pmos_rvt w=27n l=20n nfin=1
* slave loop
MS0 s2 s1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MS1 s2 s1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MS2 s1 clkn sf0 VSS nmos_rvt w=27n l=20n nfin=1
MS3 sf0 s2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MS4 s1 clkp sf1 VDD pmos_rvt w=27n l=20n nfin=1
MS5 sf1 s2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* output inverter, Q = s1
MO0 Q s2 VSS VSS nmos_rvt w=81n l=20n nfin=3
MO1 Q s2 VDD VDD pmos_rvt w=81n l=20n nfin=3
.ENDS
