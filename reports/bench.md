# Benchmark

Written by `anark bench`, the command behind `make bench` (anark 0.1.0), on 2026-12-20 00:21 UTC, on a machine with 2 usable cores. The first table is read from the sample build in `build/cells/`, as the stages counted it. The second comes from 12 decks of DFFHQNx2_ASAP7_75t_R run afresh with no cache. That build was made by .ci/run in a clean clone of commit f177570 under taskset -c 0,1, which took 1611 s from start to end.

| Cell | Table kind | Decks run | Cache hits | Core-seconds | Wall seconds |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | confirmation | 5 | 0 | 6 | 4 |
| DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0 | 10 | 10 |
| DFFHQNx2_ASAP7_75t_R | delay | 121 | 0 | 200 | 102 |
| DFFHQNx2_ASAP7_75t_R | min_pulse_width | 228 | 0 | 162 | 89 |
| DFFHQNx2_ASAP7_75t_R | setup_hold | 1018 | 0 | 781 | 410 |
| DFFHQNx2_ASAP7_75t_R | constraint_gate | 152 | 0 | 116 | 61 |
| DFFLQNx1_ASAP7_75t_R | confirmation | 5 | 0 | 6 | 4 |
| DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0 | 8 | 8 |
| DFFLQNx1_ASAP7_75t_R | delay | 121 | 0 | 168 | 86 |
| DFFLQNx1_ASAP7_75t_R | min_pulse_width | 236 | 0 | 184 | 98 |
| DFFLQNx1_ASAP7_75t_R | setup_hold | 1022 | 0 | 771 | 404 |
| DFFLQNx1_ASAP7_75t_R | constraint_gate | 152 | 0 | 115 | 60 |
| DHLx1_ASAP7_75t_R | confirmation | 5 | 0 | 2 | 1 |
| DHLx1_ASAP7_75t_R | capacitance | 2 | 0 | 3 | 3 |
| DHLx1_ASAP7_75t_R | delay | 242 | 0 | 118 | 60 |
| DFFHQNx2_ASAP7_75t_R | all | 1526 | | 1275 | |
| DFFLQNx1_ASAP7_75t_R | all | 1538 | | 1253 | |
| DHLx1_ASAP7_75t_R | all | 249 | | 123 | |

| Workers | Decks | Wall seconds | Core-seconds | Speed-up | Cache hits on a second pass |
| --- | --- | --- | --- | --- | --- |
| 1 | 12 | 18.9 | 18.6 | 1.00 | 12 of 12 |
| 2 | 12 | 11.2 | 19.4 | 1.69 | 12 of 12 |
