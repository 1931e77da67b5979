# Discovery survey

Each cell of a flavour's kit SEQ Liberty was taken through the netlist stage, discovery and arc
derivation (no ngspice) and compared with that Liberty: the discovered events for completeness, behaviour
by replaying every event through the kit's ff, latch or statetable model, storage group and clocking, pin
roles, and the arc set by pin, related pin, timing_type and timing_sense. A difference in `when` alone is a
finding, and a difference whose kind is not built yet is counted under its pending row. Every other
difference is a miss, and each miss must stand on the pending list as `discovery:CELL:KIND`.

Run: make survey at commit 4f33375, 2026-12-20.

| Flavour | Kit Liberty | Cells | Discovered | Refused | Cells with misses | Seconds |
| --- | --- | --- | --- | --- | --- | --- |
| R | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 33 | 33 | 0 | 0 | 20.9 |
| L | asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 33 | 33 | 0 | 0 | 24.6 |
| SL | asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 33 | 33 | 0 | 0 | 26.7 |

## RVT cells

| Cell | Storage | Functions | Pins by role | Arcs found | Findings |
| --- | --- | --- | --- | --- | --- |
| DFFASRHQNx1_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clear: RESETN; clock: CLK; data: D; output: QN; preset: SETN | 4 delay, 13 checks | 16 when splits |
| DFFHQNx1_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx2_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx3_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQx4_ASAP7_75t_R | ff on the rise edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DFFLQNx1_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx2_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx3_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQx4_ASAP7_75t_R | ff on the fall edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DHLx1_ASAP7_75t_R | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx2_ASAP7_75t_R | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx3_ASAP7_75t_R | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx1_ASAP7_75t_R | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx2_ASAP7_75t_R | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx3_ASAP7_75t_R | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| ICGx1_ASAP7_75t_R | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2_ASAP7_75t_R | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2p67DC_ASAP7_75t_R | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx3_ASAP7_75t_R | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4DC_ASAP7_75t_R | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4_ASAP7_75t_R | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5_ASAP7_75t_R | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5p33DC_ASAP7_75t_R | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx6p67DC_ASAP7_75t_R | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx8DC_ASAP7_75t_R | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| SDFHx1_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx2_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx3_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx4_ASAP7_75t_R | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx1_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx2_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx3_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx4_ASAP7_75t_R | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |

## LVT cells

| Cell | Storage | Functions | Pins by role | Arcs found | Findings |
| --- | --- | --- | --- | --- | --- |
| DFFASRHQNx1_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clear: RESETN; clock: CLK; data: D; output: QN; preset: SETN | 4 delay, 13 checks | 16 when splits |
| DFFHQNx1_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx2_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx3_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQx4_ASAP7_75t_L | ff on the rise edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DFFLQNx1_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx2_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx3_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQx4_ASAP7_75t_L | ff on the fall edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DHLx1_ASAP7_75t_L | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx2_ASAP7_75t_L | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx3_ASAP7_75t_L | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx1_ASAP7_75t_L | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx2_ASAP7_75t_L | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx3_ASAP7_75t_L | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| ICGx1_ASAP7_75t_L | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2_ASAP7_75t_L | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2p67DC_ASAP7_75t_L | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx3_ASAP7_75t_L | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4DC_ASAP7_75t_L | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4_ASAP7_75t_L | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5_ASAP7_75t_L | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5p33DC_ASAP7_75t_L | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx6p67DC_ASAP7_75t_L | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx8DC_ASAP7_75t_L | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| SDFHx1_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx2_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx3_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx4_ASAP7_75t_L | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx1_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx2_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx3_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx4_ASAP7_75t_L | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |

## SLVT cells

| Cell | Storage | Functions | Pins by role | Arcs found | Findings |
| --- | --- | --- | --- | --- | --- |
| DFFASRHQNx1_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clear: RESETN; clock: CLK; data: D; output: QN; preset: SETN | 4 delay, 13 checks | 16 when splits |
| DFFHQNx1_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx2_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQNx3_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFHQx4_ASAP7_75t_SL | ff on the rise edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DFFLQNx1_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx2_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQNx3_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN | 1 delay, 3 checks | 1 when split |
| DFFLQx4_ASAP7_75t_SL | ff on the fall edge of CLK | Q = IQ | clock: CLK; data: D; output: Q | 1 delay, 3 checks | 1 when split |
| DHLx1_ASAP7_75t_SL | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx2_ASAP7_75t_SL | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DHLx3_ASAP7_75t_SL | latch open while CLK is high | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx1_ASAP7_75t_SL | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx2_ASAP7_75t_SL | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| DLLx3_ASAP7_75t_SL | latch open while CLK is low | Q = IQ | clock: CLK; data: D; output: Q | 2 delay, 3 checks | 1 when split |
| ICGx1_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx2p67DC_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx3_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4DC_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx4_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol) | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx5p33DC_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx6p67DC_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| ICGx8DC_ASAP7_75t_SL | a clock gate (latch_posedge_precontrol); set aside: n6 n7; n15 n16 | GCLK = IQ&CLK | clock: CLK; clock_gate_enable: ENA; clock_gate_out: GCLK; clock_gate_test: SE | 1 delay, 5 checks | 6 when splits |
| SDFHx1_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx2_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx3_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFHx4_ASAP7_75t_SL | ff on the rise edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx1_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx2_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx3_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |
| SDFLx4_ASAP7_75t_SL | ff on the fall edge of CLK | QN = IQN | clock: CLK; data: D; output: QN; scan_enable: SE; scan_in: SI | 1 delay, 7 checks | 7 when splits |

## Findings

- DFFASRHQNx1 (R L SL): RESETN to QN (preset, negative_unate) is split by when in the kit ((!CLK * !D * SETN); (!CLK * D * SETN); (CLK * SETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): SETN to QN (clear, positive_unate) is split by when in the kit ((!CLK * !D * !RESETN); (!CLK * !D * RESETN); (!CLK * D * !RESETN); (!CLK * D * RESETN); (CLK * !RESETN); (CLK * RESETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): SETN to QN (preset, positive_unate) is split by when in the kit ((!CLK * !D * !RESETN); (!CLK * D * !RESETN); (CLK * !RESETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): hold_rising of D against CLK is split by when in the kit ((RESETN * SETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): min_pulse_width of CLK is split by when in the kit ((!D * RESETN * SETN); (D * RESETN * SETN)), one group in Anark
- DFFASRHQNx1 (R L SL): min_pulse_width of RESETN is split by when in the kit ((!CLK * SETN); (CLK * SETN)), one group in Anark
- DFFASRHQNx1 (R L SL): min_pulse_width of SETN is split by when in the kit ((!CLK * RESETN); (CLK * RESETN)), one group in Anark
- DFFASRHQNx1 (R L SL): non_seq_hold_rising of RESETN against SETN is split by when in the kit (!CLK; CLK; no when), one group in Anark
- DFFASRHQNx1 (R L SL): non_seq_hold_rising of SETN against RESETN is split by when in the kit (!CLK; CLK; no when), one group in Anark
- DFFASRHQNx1 (R L SL): non_seq_setup_rising of RESETN against SETN is split by when in the kit (!CLK; CLK; no when), one group in Anark
- DFFASRHQNx1 (R L SL): non_seq_setup_rising of SETN against RESETN is split by when in the kit (!CLK; CLK; no when), one group in Anark
- DFFASRHQNx1 (R L SL): recovery_rising of RESETN against CLK is split by when in the kit ((D * SETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): recovery_rising of SETN against CLK is split by when in the kit ((!D * RESETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): removal_rising of RESETN against CLK is split by when in the kit ((D * SETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): removal_rising of SETN against CLK is split by when in the kit ((!D * RESETN); no when), one group in Anark
- DFFASRHQNx1 (R L SL): setup_rising of D against CLK is split by when in the kit ((RESETN * SETN); no when), one group in Anark
- DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4, DHLx1, DHLx2, DHLx3, DLLx1, DLLx2, DLLx3 (R L SL): min_pulse_width of CLK is split by when in the kit (!D; D), one group in Anark
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): CLK to GCLK (combinational_fall, positive_unate) is split by when in the kit ((!ENA * !SE); (ENA) + (!ENA * SE)), the same edge of Anark's combinational arc
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): hold_rising of ENA against CLK is split by when in the kit (!SE; no when), one group in Anark
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): hold_rising of SE against CLK is split by when in the kit (!ENA; no when), one group in Anark
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): min_pulse_width of CLK is split by when in the kit ((!ENA * !SE); (ENA) + (!ENA * SE)), one group in Anark
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): setup_rising of ENA against CLK is split by when in the kit (!SE; no when), one group in Anark
- ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4, ICGx4DC, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC (R L SL): setup_rising of SE against CLK is split by when in the kit (!ENA; no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): hold_rising of D against CLK is split by when in the kit ((!SE * !SI); (!SE * SI); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): hold_rising of SE against CLK is split by when in the kit ((!D * SI); (D * !SI); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): hold_rising of SI against CLK is split by when in the kit ((!D * SE); (D * SE); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): setup_rising of D against CLK is split by when in the kit ((!SE * !SI); (!SE * SI); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): setup_rising of SE against CLK is split by when in the kit ((!D * SI); (D * !SI); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4 (R L SL): setup_rising of SI against CLK is split by when in the kit ((!D * SE); (D * SE); no when), one group in Anark
- SDFHx1, SDFHx2, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): min_pulse_width of CLK is split by when in the kit ((D * SE * !SI) + (!D * SE * !SI) + (!D * !SE); (D * SE * SI) + (D * !SE) + (!D * SE * SI)), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): hold_falling of D against CLK is split by when in the kit ((!SE * !SI); (!SE * SI); no when), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): hold_falling of SE against CLK is split by when in the kit ((!D * SI); (D * !SI); no when), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): hold_falling of SI against CLK is split by when in the kit ((!D * SE); (D * SE); no when), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): setup_falling of D against CLK is split by when in the kit ((!SE * !SI); (!SE * SI); no when), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): setup_falling of SE against CLK is split by when in the kit ((!D * SI); (D * !SI); no when), one group in Anark
- SDFLx1, SDFLx2, SDFLx3, SDFLx4 (R L SL): setup_falling of SI against CLK is split by when in the kit ((!D * SE); (D * SE); no when), one group in Anark

## Pending list

Every miss has its row, and every discovery row of a surveyed cell has its miss.
