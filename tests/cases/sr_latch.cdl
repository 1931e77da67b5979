* Set-reset latch of two nands, storage without a clock
.SUBCKT SR_CASE SN RN Q VDD VSS
* nand of SN and QN gives Q
MA0 Q SN a1 VSS nmos_rvt w=54n l=20n nfin=2
MA1 a1 qn VSS VSS nmos_rvt w=54n l=20n nfin=2
MA2 Q SN VDD VDD pmos_rvt w=54n l=20n nfin=2
MA3 Q qn VDD VDD pmos_rvt w=54n l=20n nfin=2
* nand of RN and Q gives QN
MB0 qn RN b1 VSS nmos_rvt w=54n l=20n nfin=2
MB1 b1 Q VSS VSS nmos_rvt w=54n l=20n nfin=2
MB2 qn RN VDD VDD pmos_rvt w=54n l=20n nfin=2
MB3 qn Q VDD VDD pmos_rvt w=54n l=20n nfin=2
.ENDS
