# Constraint gate

Written by `anark gate-report` (anark 0.1.0) on 2026-12-19 22:46 UTC from the sample build in `build/cells/`. Each setup and hold table is interpolated at the fixed off-grid slew pairs of the gate and compared with a direct bisection by the same criterion. The bound is 3 ps.

| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | hold_rising D | fall_constraint | 250/250 | 35.98 | 38.48 | -2.50 | pass |
| DFFHQNx2_ASAP7_75t_R | hold_rising D | rise_constraint | 250/250 | -5.00 | -4.59 | -0.41 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D | fall_constraint | 60/120 | -12.06 | -13.82 | +1.76 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D | rise_constraint | 250/250 | 11.60 | 11.13 | +0.47 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D | fall_constraint | 250/250 | -2.07 | -1.51 | -0.56 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D | rise_constraint | 250/250 | 39.65 | 42.58 | -2.92 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D | fall_constraint | 250/250 | 7.24 | 6.01 | +1.24 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D | rise_constraint | 60/120 | -21.33 | -23.73 | +2.40 | pass |
