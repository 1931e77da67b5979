# Constraint gate

Written by `anark gate-report` (anark 0.1.0) on 2026-12-20 21:39 UTC from the sample build in `build/cells/`. Each setup, hold, recovery, removal and non-sequential table, and each pulse width table of a clear or preset pin, is interpolated at the fixed off-grid slews of the gate and compared with a direct search by the same criterion, a table written for a group of side states (its `when`) in every state of the group. The bound is 3 ps. That build was made by .ci/run in a clean clone of commit e2143bb under taskset -c 6,7.

| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | hold_rising D against CLK | fall_constraint | 60/120 | 28.54 | 29.10 | -0.56 | pass |
| DFFHQNx2_ASAP7_75t_R | hold_rising D against CLK | rise_constraint | 12/30 | -1.46 | -1.23 | -0.24 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D against CLK | fall_constraint | 60/120 | -13.00 | -13.69 | +0.69 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D against CLK | rise_constraint | 140/260 | 5.01 | 5.39 | -0.39 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D against CLK | fall_constraint | 12/30 | -1.60 | -1.23 | -0.37 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D against CLK | rise_constraint | 60/120 | 31.41 | 32.20 | -0.79 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D against CLK | fall_constraint | 250/250 | 6.51 | 6.13 | +0.38 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D against CLK | rise_constraint | 60/120 | -22.49 | -23.64 | +1.15 | pass |
| DHLx1_ASAP7_75t_R | hold_falling D against CLK | fall_constraint | 60/120 | -7.52 | -7.95 | +0.43 | pass |
| DHLx1_ASAP7_75t_R | hold_falling D against CLK | rise_constraint | 60/120 | 19.13 | 20.00 | -0.87 | pass |
| DHLx1_ASAP7_75t_R | setup_falling D against CLK | fall_constraint | 140/260 | 20.95 | 20.26 | +0.69 | pass |
| DHLx1_ASAP7_75t_R | setup_falling D against CLK | rise_constraint | 60/120 | -15.29 | -16.44 | +1.14 | pass |
