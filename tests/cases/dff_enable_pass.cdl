* Hand-written rising-edge flip-flop with an enable, whose mux is two pass gates: D passes while E is
* high and the stored value while E is low, so D reaches only the channels of its pass gate
.SUBCKT DFFEP_CASE CLK D E QN VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* enable inverter
ME0 en E VSS VSS nmos_rvt w=54n l=20n nfin=2
ME1 en E VDD VDD pmos_rvt w=54n l=20n nfin=2
* mux pass gates into mx
MX0 D E mx VSS nmos_rvt w=54n l=20n nfin=2
MX1 D en mx VDD pmos_rvt w=54n l=20n nfin=2
MX2 qb en mx VSS nmos_rvt w=54n l=20n nfin=2
MX3 qb E mx VDD pmos_rvt w=54n l=20n nfin=2
* mux inverter
MD0 db mx VSS VSS nmos_rvt w=54n l=20n nfin=2
MD1 db mx VDD VDD pmos_rvt w=54n l=20n nfin=2
* master pass gate, open while CLK is low
MT0 db clkn m1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkp m1 VDD pmos_rvt w=54n l=20n nfin=2
* master loop
MM0 m2 m1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MM1 m2 m1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MM2 m1 clkp mf0 VSS nmos_rvt w=54n l=20n nfin=2
MM3 mf0 m2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MM4 m1 clkn mf1 VDD pmos_rvt w=54n l=20n nfin=2
MM5 mf1 m2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* slave pass gate, open while CLK is high
MT2 m1 clkp s1 VSS nmos_rvt w=54n l=20n nfin=2
MT3 m1 clkn s1 VDD pmos_rvt w=54n l=20n nfin=2
* slave loop
MS0 s2 s1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MS1 s2 s1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MS2 s1 clkn sf0 VSS nmos_rvt w=54n l=20n nfin=2
MS3 sf0 s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MS4 s1 clkp sf1 VDD pmos_rvt w=54n l=20n nfin=2
MS5 sf1 s2 VDD VDD pmos_rvt w=54n l=20n nfin=2
* stored value buffer for the mux
MQ0 q s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MQ1 q s2 VDD VDD pmos_rvt w=54n l=20n nfin=2
MQ2 qb q VSS VSS nmos_rvt w=54n l=20n nfin=2
MQ3 qb q VDD VDD pmos_rvt w=54n l=20n nfin=2
* output inverter
MO0 QN s2 VSS VSS nmos_rvt w=81n l=20n nfin=3
MO1 QN s2 VDD VDD pmos_rvt w=81n l=20n nfin=3
.ENDS
