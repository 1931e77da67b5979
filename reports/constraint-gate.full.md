# Constraint gate

Written by `anark gate-report` (anark 0.1.0) on 2026-12-20 18:42 UTC from the full build in `build/cells/`. Each setup, hold, recovery, removal and non-sequential table, and each pulse width table of a clear or preset pin, is interpolated at the fixed off-grid slews of the gate and compared with a direct search by the same criterion. The bound is 3 ps. The build was make lib in a clean clone of commit 4f33375 with four worker processes on 2026-12-20, whose library equals the committed one.

| Cell | Check | Table | Worst point (constrained/related ps) | Table (ps) | Direct (ps) | Error (ps) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx2_ASAP7_75t_R | hold_rising D against CLK | fall_constraint | 250/250 | 37.31 | 38.44 | -1.13 | pass |
| DFFHQNx2_ASAP7_75t_R | hold_rising D against CLK | rise_constraint | 250/250 | -4.91 | -4.72 | -0.19 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D against CLK | fall_constraint | 140/260 | -21.92 | -22.74 | +0.82 | pass |
| DFFHQNx2_ASAP7_75t_R | setup_rising D against CLK | rise_constraint | 250/250 | 11.41 | 11.11 | +0.29 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D against CLK | fall_constraint | 250/250 | -2.00 | -1.63 | -0.37 | pass |
| DFFLQNx1_ASAP7_75t_R | hold_falling D against CLK | rise_constraint | 250/250 | 41.20 | 42.46 | -1.26 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D against CLK | fall_constraint | 250/250 | 6.75 | 6.12 | +0.62 | pass |
| DFFLQNx1_ASAP7_75t_R | setup_falling D against CLK | rise_constraint | 140/260 | -36.05 | -37.13 | +1.08 | pass |
| DFFASRHQNx1_ASAP7_75t_R | hold_rising D against CLK | fall_constraint | 250/250 | 40.50 | 41.61 | -1.11 | pass |
| DFFASRHQNx1_ASAP7_75t_R | hold_rising D against CLK | rise_constraint | 140/260 | -5.14 | -5.00 | -0.14 | pass |
| DFFASRHQNx1_ASAP7_75t_R | setup_rising D against CLK | fall_constraint | 140/260 | -24.25 | -25.17 | +0.92 | pass |
| DFFASRHQNx1_ASAP7_75t_R | setup_rising D against CLK | rise_constraint | 250/250 | 14.95 | 14.55 | +0.39 | pass |
| DFFASRHQNx1_ASAP7_75t_R | recovery_rising RESETN against CLK | rise_constraint | 140/260 | -68.29 | -69.02 | +0.72 | pass |
| DFFASRHQNx1_ASAP7_75t_R | removal_rising RESETN against CLK | rise_constraint | 140/260 | 77.96 | 78.68 | -0.73 | pass |
| DFFASRHQNx1_ASAP7_75t_R | min_pulse_width RESETN | fall_constraint | 250 | 95.48 | 96.67 | -1.19 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_hold_rising RESETN against SETN | rise_constraint | 250/250 | 32.45 | 31.99 | +0.46 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_setup_rising RESETN against SETN | rise_constraint | 12/30 | 6.89 | 6.73 | +0.15 | pass |
| DFFASRHQNx1_ASAP7_75t_R | recovery_rising SETN against CLK | rise_constraint | 60/120 | -29.20 | -29.86 | +0.66 | pass |
| DFFASRHQNx1_ASAP7_75t_R | removal_rising SETN against CLK | rise_constraint | 140/260 | 52.30 | 52.85 | -0.55 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_hold_rising SETN against RESETN | rise_constraint | 12/30 | 12.21 | 12.32 | -0.11 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_setup_rising SETN against RESETN | rise_constraint | 250/250 | 32.45 | 31.99 | +0.46 | pass |
| DFFASRHQNx1_ASAP7_75t_R | min_pulse_width SETN | fall_constraint | 250 | 109.27 | 110.94 | -1.66 | pass |
