# Constraint gate

Written by `anark gate-report` (anark 0.1.0) on 2026-12-20 06:23 UTC from the sample build in `build/cells/`. Each setup and hold table is interpolated at the fixed off-grid slew pairs of the gate and compared with a direct bisection by the same criterion. The bound is 3 ps. That build was made by .ci/run in a clean clone of commit 60326d4 under taskset -c 6,7 (two cores) with an empty HOME, which took 1675 s from start to end.

| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | hold_rising D | fall_constraint | 60/120 | 28.51 | 29.14 | -0.62 | pass |
| DFFHQNx2_ASAP7_75t_R | hold_rising D | rise_constraint | 12/30 | -1.53 | -1.21 | -0.31 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D | fall_constraint | 60/120 | -13.04 | -13.66 | +0.62 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D | rise_constraint | 12/30 | 6.95 | 6.63 | +0.31 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D | fall_constraint | 12/30 | -1.59 | -1.28 | -0.31 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D | rise_constraint | 60/120 | 31.40 | 32.19 | -0.78 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D | fall_constraint | 250/250 | 6.50 | 6.19 | +0.31 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D | rise_constraint | 60/120 | -22.52 | -23.61 | +1.09 | pass |
| DHLx1_ASAP7_75t_R | none | | | | | | nothing to judge: constraints of a latch are not built yet |
