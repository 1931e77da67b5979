# Benchmark

Written by `anark bench`, the command behind `make bench` (anark 0.1.0), on 2026-12-20 21:41 UTC, on a machine with 2 usable cores. The first table is read from the sample build in `build/cells/`, as the stages counted it. The second comes from 12 decks of DFFHQNx2_ASAP7_75t_R run afresh with no cache. That build was made by .ci/run in a clean clone of commit e2143bb under taskset -c 6,7, which took 1794 s from start to end, and this report by make bench in that clone at commit 06809ad, which changed no built file.

| Cell | Table kind | Decks run | Cache hits | Core-seconds | Wall seconds |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | confirmation | 5 | 0 | 5 | 3 |
| DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0 | 7 | 4 |
| DFFHQNx2_ASAP7_75t_R | delay | 121 | 0 | 205 | 104 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | 99 | 10 | 76 | 48 |
| DFFHQNx2_ASAP7_75t_R | setup_hold | 557 | 0 | 444 | 238 |
| DFFHQNx2_ASAP7_75t_R | constraint_gate | 107 | 0 | 86 | 45 |
| DFFLQNx1_ASAP7_75t_R | confirmation | 5 | 0 | 9 | 6 |
| DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0 | 7 | 4 |
| DFFLQNx1_ASAP7_75t_R | delay | 121 | 0 | 211 | 108 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | 96 | 10 | 77 | 50 |
| DFFLQNx1_ASAP7_75t_R | setup_hold | 564 | 0 | 443 | 235 |
| DFFLQNx1_ASAP7_75t_R | constraint_gate | 116 | 0 | 89 | 47 |
| DHLx1_ASAP7_75t_R | confirmation | 5 | 0 | 2 | 2 |
| DHLx1_ASAP7_75t_R | capacitance | 2 | 0 | 3 | 2 |
| DHLx1_ASAP7_75t_R | delay | 242 | 0 | 145 | 74 |
| DHLx1_ASAP7_75t_R | min_pulse_width | 55 | 0 | 21 | 17 |
| DHLx1_ASAP7_75t_R | setup_hold | 539 | 0 | 132 | 71 |
| DHLx1_ASAP7_75t_R | constraint_gate | 105 | 0 | 28 | 15 |
| DFFHQNx2_ASAP7_75t_R | all | 891 | | 823 | |
| DFFLQNx1_ASAP7_75t_R | all | 904 | | 835 | |
| DHLx1_ASAP7_75t_R | all | 948 | | 331 | |

| Workers | Decks | Wall seconds | Core-seconds | Speed-up | Cache hits on a second pass |
| --- | --- | --- | --- | --- | --- |
| 1 | 12 | 21.0 | 20.7 | 1.00 | 12 of 12 |
| 2 | 12 | 11.2 | 21.0 | 1.88 | 12 of 12 |

## Constraint search

Decks run for each kind of constraint table, per point, in this build and in the landed build (`build/landed/3561149/bench.md` and `build/landed/3561149/asap7sc7p5t_anark_SEQ_RVT_TT.lib`, taken from git at the landed commit that their folder names).

| Cell | Table kind | Points | Decks | Decks a point | Landed decks | Landed decks a point |
| --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | setup_hold | 100 | 557 | 5.57 | 1018 | 10.18 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | 10 | 99 | 9.90 | 228 | 22.80 |
| DFFLQNx1_ASAP7_75t_R | setup_hold | 100 | 564 | 5.64 | 1022 | 10.22 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | 10 | 96 | 9.60 | 236 | 23.60 |
| DHLx1_ASAP7_75t_R | setup_hold | 100 | 539 | 5.39 | none | not measured in the landed build |
| DHLx1_ASAP7_75t_R | min_pulse_width | 5 | 55 | 11.00 | none | not measured in the landed build |
| all cells of both builds | setup_hold | 200 | 1121 | 5.61 | 2040 | 10.20 |
| all cells of both builds | min_pulse_width | 20 | 195 | 9.75 | 464 | 23.20 |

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

The CI table of the Anark architecture (section Continuous integration), filled from this run on 2 cores where a step is built, and at the budget where a part is not built yet.

| Step | Minutes | Source |
| --- | --- | --- |
| venv, install and pytest | 7.0 | measured in this run |
| survey of the kit's R cells | 0.4 | measured in this run |
| characterise the sample afresh | 18.8 | measured in this run |
| signoff run with its faults, and the kit comparison | 0.9 | measured in this run |
| fixed constraint points of DFFASRHQNx1, ICGx2 and SDFHx1 from the committed library | 2.7 | measured in this run |
| stats and the pending list | 0.0 | measured in this run |
| current-source model, playback and Monte Carlo on DFFHQNx2 | 9.0 | the architecture's budget, not built yet |
| Yosys mapping, OpenSTA with SDF and SPEF, timed paths | 4.0 | the architecture's budget, not built yet |
| fifth fault, the stage-length patch rebuilding DFFHQNx2's delay tables and model | 2.0 | the architecture's budget, not built yet |
| total | 44.8 | against 60 minutes |
