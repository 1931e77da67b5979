* Hand-written rising-edge flip-flop with an enable, whose two pass gates feed the master pass gate
* directly: D passes while E is high and the stored value, through its own inverter fb, while E is low
.SUBCKT DFFE_TGD CLK D E Q VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* enable inverter
ME0 en E VSS VSS nmos_rvt w=27n l=20n nfin=1
ME1 en E VDD VDD pmos_rvt w=27n l=20n nfin=1
* mux: D while E is high, fb while E is low
MX0 D E mx VSS nmos_rvt w=54n l=20n nfin=2
MX1 D en mx VDD pmos_rvt w=54n l=20n nfin=2
MX2 fb en mx VSS nmos_rvt w=27n l=20n nfin=1
MX3 fb E mx VDD pmos_rvt w=27n l=20n nfin=1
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
* feedback inverter for the mux, fb = s1
MF0 fb s2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MF1 fb s2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* output inverter, Q = s1
MO0 Q s2 VSS VSS nmos_rvt w=81n l=20n nfin=3
MO1 Q s2 VDD VDD pmos_rvt w=81n l=20n nfin=3
.ENDS
