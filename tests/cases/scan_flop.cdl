* Hand-written rising-edge flip-flop with a scan mux in front of its master latch
.SUBCKT SDFF_CASE CLK SE D SI QN VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* scan enable inverter
ME0 sen SE VSS VSS nmos_rvt w=54n l=20n nfin=2
ME1 sen SE VDD VDD pmos_rvt w=54n l=20n nfin=2
* and-or-invert mux, db is D while SE is low and SI while SE is high, inverted
MX0 db D x1 VSS nmos_rvt w=54n l=20n nfin=2
MX1 x1 sen VSS VSS nmos_rvt w=54n l=20n nfin=2
MX2 db SI x2 VSS nmos_rvt w=54n l=20n nfin=2
MX3 x2 SE VSS VSS nmos_rvt w=54n l=20n nfin=2
MX4 x3 D VDD VDD pmos_rvt w=54n l=20n nfin=2
MX5 x3 sen VDD VDD pmos_rvt w=54n l=20n nfin=2
MX6 db SI x3 VDD pmos_rvt w=54n l=20n nfin=2
MX7 db SE x3 VDD pmos_rvt w=54n l=20n nfin=2
* master pass gate
MT0 db clkn m1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkp m1 VDD pmos_rvt w=54n l=20n nfin=2
* master loop
MM0 m2 m1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MM1 m2 m1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MM2 m1 clkp mf0 VSS nmos_rvt w=27n l=20n nfin=1
MM3 mf0 m2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MM4 m1 clkn mf1 VDD pmos_rvt w=27n l=20n nfin=1
MM5 mf1 m2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* slave pass gate
MT2 m1 clkp s1 VSS nmos_rvt w=27n l=20n nfin=1
MT3 m1 clkn s1 VDD pmos_rvt w=27n l=20n nfin=1
* slave loop
MS0 s2 s1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MS1 s2 s1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MS2 s1 clkn sf0 VSS nmos_rvt w=27n l=20n nfin=1
MS3 sf0 s2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MS4 s1 clkp sf1 VDD pmos_rvt w=27n l=20n nfin=1
MS5 sf1 s2 VDD VDD pmos_rvt w=27n l=20n nfin=1
* output inverter
MO0 QN s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO1 QN s2 VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
