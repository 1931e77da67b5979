* Hand-written rising-edge flip-flop with active-low set and reset through nand gates in both loops.
* With SETN and RESETN both low, both slave nets go high, so Q and QN are both low.
.SUBCKT DFFSR_CASE CLK D SETN RESETN Q QN VDD VSS
* clock inverters
MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2
MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2
MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2
MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2
* data inverter
MD0 db D VSS VSS nmos_rvt w=54n l=20n nfin=2
MD1 db D VDD VDD pmos_rvt w=54n l=20n nfin=2
* master pass gate, open while CLK is low
MT0 db clkn m1 VSS nmos_rvt w=54n l=20n nfin=2
MT1 db clkp m1 VDD pmos_rvt w=54n l=20n nfin=2
* master nand of m1 and SETN
MM0 m2 m1 mn VSS nmos_rvt w=27n l=20n nfin=1
MM1 mn SETN VSS VSS nmos_rvt w=27n l=20n nfin=1
MM2 m2 m1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MM3 m2 SETN VDD VDD pmos_rvt w=27n l=20n nfin=1
* master feedback nand of m2 and RESETN, driving while CLK is high
MM4 m1 clkp a0 VSS nmos_rvt w=27n l=20n nfin=1
MM5 a0 m2 a1 VSS nmos_rvt w=27n l=20n nfin=1
MM6 a1 RESETN VSS VSS nmos_rvt w=27n l=20n nfin=1
MM7 m1 clkn a2 VDD pmos_rvt w=27n l=20n nfin=1
MM8 a2 m2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MM9 a2 RESETN VDD VDD pmos_rvt w=27n l=20n nfin=1
* slave pass gate, open while CLK is high
MT2 m1 clkp s1 VSS nmos_rvt w=27n l=20n nfin=1
MT3 m1 clkn s1 VDD pmos_rvt w=27n l=20n nfin=1
* slave nand of s1 and SETN
MS0 s2 s1 sn VSS nmos_rvt w=27n l=20n nfin=1
MS1 sn SETN VSS VSS nmos_rvt w=27n l=20n nfin=1
MS2 s2 s1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MS3 s2 SETN VDD VDD pmos_rvt w=27n l=20n nfin=1
* slave feedback nand of s2 and RESETN, driving while CLK is low
MS4 s1 clkn b0 VSS nmos_rvt w=27n l=20n nfin=1
MS5 b0 s2 b1 VSS nmos_rvt w=27n l=20n nfin=1
MS6 b1 RESETN VSS VSS nmos_rvt w=27n l=20n nfin=1
MS7 s1 clkp b2 VDD pmos_rvt w=27n l=20n nfin=1
MS8 b2 s2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MS9 b2 RESETN VDD VDD pmos_rvt w=27n l=20n nfin=1
* output inverters, Q from s1 and QN from s2
MO0 Q s1 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO1 Q s1 VDD VDD pmos_rvt w=54n l=20n nfin=2
MO2 QN s2 VSS VSS nmos_rvt w=54n l=20n nfin=2
MO3 QN s2 VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
