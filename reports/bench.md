# Benchmark

Written by `anark bench`, the command behind `make bench` (anark 0.1.0), on 2026-12-20 12:27 UTC, on a machine with 2 usable cores. The first table is read from the sample build in `build/cells/`, as the stages counted it. The second comes from 12 decks of DFFHQNx2_ASAP7_75t_R run afresh with no cache. That build was made by .ci/run in a clean clone of commit b9ae667 under taskset -c 6,7, which took 925 s from start to end, and this report by make bench at commit 6353fe6, which changed no built file.

| Cell | Table kind | Decks run | Cache hits | Core-seconds | Wall seconds |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | confirmation | 5 | 0 | 6 | 3 |
| DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0 | 6 | 4 |
| DFFHQNx2_ASAP7_75t_R | delay | 121 | 0 | 149 | 76 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | 99 | 10 | 46 | 29 |
| DFFHQNx2_ASAP7_75t_R | setup_hold | 557 | 0 | 290 | 157 |
| DFFHQNx2_ASAP7_75t_R | constraint_gate | 107 | 0 | 45 | 24 |
| DFFLQNx1_ASAP7_75t_R | confirmation | 5 | 0 | 5 | 3 |
| DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0 | 5 | 3 |
| DFFLQNx1_ASAP7_75t_R | delay | 121 | 0 | 110 | 56 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | 96 | 10 | 45 | 29 |
| DFFLQNx1_ASAP7_75t_R | setup_hold | 564 | 0 | 282 | 150 |
| DFFLQNx1_ASAP7_75t_R | constraint_gate | 116 | 0 | 52 | 28 |
| DHLx1_ASAP7_75t_R | confirmation | 5 | 0 | 2 | 1 |
| DHLx1_ASAP7_75t_R | capacitance | 2 | 0 | 2 | 1 |
| DHLx1_ASAP7_75t_R | delay | 242 | 0 | 95 | 49 |
| DFFHQNx2_ASAP7_75t_R | all | 891 | | 542 | |
| DFFLQNx1_ASAP7_75t_R | all | 904 | | 501 | |
| DHLx1_ASAP7_75t_R | all | 249 | | 98 | |

| Workers | Decks | Wall seconds | Core-seconds | Speed-up | Cache hits on a second pass |
| --- | --- | --- | --- | --- | --- |
| 1 | 12 | 12.6 | 12.3 | 1.00 | 12 of 12 |
| 2 | 12 | 8.1 | 14.6 | 1.56 | 12 of 12 |

## Constraint search

Decks run for each kind of constraint table, per point, in this build and in the landed build (`build/landed/3561149/bench.md` and `build/landed/3561149/asap7sc7p5t_anark_SEQ_RVT_TT.lib`, taken from git at the landed commit that their folder names).

| Cell | Table kind | Points | Decks | Decks a point | Landed decks | Landed decks a point |
| --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | setup_hold | 100 | 557 | 5.57 | 1018 | 10.18 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | 10 | 99 | 9.90 | 228 | 22.80 |
| DFFLQNx1_ASAP7_75t_R | setup_hold | 100 | 564 | 5.64 | 1022 | 10.22 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | 10 | 96 | 9.60 | 236 | 23.60 |
| DHLx1_ASAP7_75t_R | none | | | | | constraints of a latch are not built yet |
| all | setup_hold | 200 | 1121 | 5.61 | 2040 | 10.20 |
| all | min_pulse_width | 20 | 195 | 9.75 | 464 | 23.20 |

The largest move of any constraint limit against the landed sample is 0.160 ps (DFFLQNx1_ASAP7_75t_R hold_falling D rise_constraint, value 9: 61.27 ps against 61.11 ps). Each table's largest move:

| Cell | Check | Pin | Table | Largest move (ps) |
| --- | --- | --- | --- | --- |
| DFFLQNx1_ASAP7_75t_R | hold_falling | D | rise_constraint | 0.160 |
| DFFHQNx2_ASAP7_75t_R | hold_rising | D | fall_constraint | 0.150 |
| DFFHQNx2_ASAP7_75t_R | hold_rising | D | rise_constraint | 0.150 |
| DFFLQNx1_ASAP7_75t_R | hold_falling | D | fall_constraint | 0.150 |
| DFFLQNx1_ASAP7_75t_R | setup_falling | D | rise_constraint | 0.150 |
| DFFLQNx1_ASAP7_75t_R | setup_falling | D | fall_constraint | 0.140 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | CLK | rise_constraint | 0.140 |
| DFFHQNx2_ASAP7_75t_R | setup_rising | D | rise_constraint | 0.110 |
| DFFHQNx2_ASAP7_75t_R | setup_rising | D | fall_constraint | 0.110 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | CLK | rise_constraint | 0.100 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | CLK | fall_constraint | 0.090 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | CLK | fall_constraint | 0.090 |

## Projected CI time

The CI table of the Anark architecture (section Continuous integration), filled from this run on 2 cores where a step is built, projected from its figures where a next issue adds to it, and at the budget where a part is not built yet.

| Step | Minutes | Source |
| --- | --- | --- |
| venv, install and pytest | 3.6 | measured in this run |
| survey of the kit's R cells | 0.4 | measured in this run |
| characterise the sample afresh | 10.8 | measured in this run |
| signoff run with its faults, and the kit comparison | 0.6 | measured in this run |
| stats and the pending list | 0.0 | measured in this run |
| DHLx1's constraints in the sample | 2.6 | projected: 100 setup and hold points and 5 pulse points at this run's decks a point and core-seconds a deck |
| fixed constraint points of three cells outside the sample | 0.8 | projected: 34 points (ICGx2 (ENA and SE, setup and hold, both edges) 8; SDFHx1 (D, SE and SI, setup and hold, both edges) 12; DFFASRHQNx1 (recovery, removal and pulse width of RESETN and SETN, two non-sequential checks, setup and hold of D) 14) at this run's setup and hold cost |
| current-source model, playback and Monte Carlo on DFFHQNx2 | 9.0 | the architecture's budget, not built yet |
| Yosys mapping, OpenSTA with SDF and SPEF, timed paths | 4.0 | the architecture's budget, not built yet |
| fifth fault, the stage-length patch rebuilding DFFHQNx2's delay tables and model | 2.0 | the architecture's budget, not built yet |
| total | 33.7 | against 60 minutes |
