# Constraint gate

Written by `anark gate-report` (anark 0.1.0) from the full build in `build/cells/`, on 2026-12-20 21:08 UTC and, for the rows of DFFASRHQNx1, on 2026-12-21 10:54 UTC. Each setup, hold, recovery, removal and non-sequential table, and each pulse width table of a clear or preset pin, is interpolated at the fixed off-grid slews of the gate and compared with a direct search by the same criterion, a table written for a group of side states (its `when`) in every state of the group. The bound is 3 ps. The rows of DFFASRHQNx1 come from `make build/lib/full/cells/DFFASRHQNx1_ASAP7_75t_R.lib` in the project's folder on the tree of commit bead183 on 2026-12-21, with an empty run cache and six worker processes. The other rows come from make lib in the project's folder on the tree of commit e2143bb on 2026-12-20: DHLx1, ICGx2 and SDFHx1 searched afresh with four or five worker processes, the constraint stages and gates of DFFHQNx2 and DFFLQNx1 rerun from the run cache of earlier builds in the project's folder with no deck run. Its library is the committed one.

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
| DHLx1_ASAP7_75t_R | hold_falling D against CLK | fall_constraint | 250/250 | -15.24 | -14.89 | -0.36 | pass |
| DHLx1_ASAP7_75t_R | hold_falling D against CLK | rise_constraint | 140/260 | 29.38 | 30.22 | -0.85 | pass |
| DHLx1_ASAP7_75t_R | setup_falling D against CLK | fall_constraint | 250/250 | 25.75 | 24.75 | +0.99 | pass |
| DHLx1_ASAP7_75t_R | setup_falling D against CLK | rise_constraint | 140/260 | -24.83 | -25.72 | +0.89 | pass |
| ICGx2_ASAP7_75t_R | hold_rising ENA against CLK when !SE | fall_constraint | 250/250 | -58.94 | -59.59 | +0.65 | pass |
| ICGx2_ASAP7_75t_R | hold_rising ENA against CLK when !SE | rise_constraint | 250/250 | -105.89 | -107.54 | +1.65 | pass |
| ICGx2_ASAP7_75t_R | setup_rising ENA against CLK when !SE | fall_constraint | 250/250 | 67.63 | 68.33 | -0.70 | pass |
| ICGx2_ASAP7_75t_R | setup_rising ENA against CLK when !SE | rise_constraint | 250/250 | 116.72 | 118.51 | -1.79 | pass |
| ICGx2_ASAP7_75t_R | hold_rising SE against CLK when !ENA | fall_constraint | 250/250 | -53.37 | -53.85 | +0.47 | pass |
| ICGx2_ASAP7_75t_R | hold_rising SE against CLK when !ENA | rise_constraint | 250/250 | -109.07 | -110.72 | +1.65 | pass |
| ICGx2_ASAP7_75t_R | setup_rising SE against CLK when !ENA | fall_constraint | 250/250 | 62.00 | 62.50 | -0.50 | pass |
| ICGx2_ASAP7_75t_R | setup_rising SE against CLK when !ENA | rise_constraint | 250/250 | 119.87 | 121.72 | -1.85 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising D against CLK when !SE | fall_constraint | 250/250 | 20.12 | 20.51 | -0.39 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising D against CLK when !SE | rise_constraint | 140/260 | -15.00 | -14.81 | -0.19 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising D against CLK when (!SE * !SI) | fall_constraint | 140/260 | -8.32 | -8.87 | +0.55 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising D against CLK when (!SE * SI) | fall_constraint | 140/260 | -6.31 | -7.05 | +0.74 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising D against CLK when (!SE * !SI) | rise_constraint | 60/120 | 17.43 | 17.24 | +0.19 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising D against CLK when (!SE * SI) | rise_constraint | 60/120 | 17.98 | 17.79 | +0.19 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SE against CLK when (!D * SI) | fall_constraint | 250/250 | 24.13 | 24.95 | -0.83 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SE against CLK when (D * !SI) | fall_constraint | 250/250 | -58.05 | -58.80 | +0.75 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SE against CLK when (!D * SI) | rise_constraint | 140/260 | -5.46 | -5.28 | -0.18 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SE against CLK when (D * !SI) | rise_constraint | 60/120 | 0.51 | 0.75 | -0.24 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SE against CLK when (!D * SI) | fall_constraint | 140/260 | -10.65 | -11.44 | +0.79 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SE against CLK when (D * !SI) | fall_constraint | 250/250 | 62.69 | 63.25 | -0.56 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SE against CLK when (!D * SI) | rise_constraint | 250/250 | 17.63 | 17.44 | +0.19 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SE against CLK when (D * !SI) | rise_constraint | 140/260 | 13.13 | 12.60 | +0.52 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SI against CLK when (!D * SE) | fall_constraint | 250/250 | 24.51 | 25.27 | -0.77 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SI against CLK when (D * SE) | fall_constraint | 250/250 | 19.91 | 20.67 | -0.76 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SI against CLK when (!D * SE) | rise_constraint | 250/250 | -14.68 | -14.51 | -0.17 | pass |
| SDFHx1_ASAP7_75t_R | hold_rising SI against CLK when (D * SE) | rise_constraint | 140/260 | -9.68 | -9.50 | -0.19 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SI against CLK when (!D * SE) | fall_constraint | 140/260 | -12.59 | -13.29 | +0.70 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SI against CLK when (D * SE) | fall_constraint | 140/260 | -6.41 | -7.11 | +0.71 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SI against CLK when (!D * SE) | rise_constraint | 140/260 | 12.23 | 11.91 | +0.32 | pass |
| SDFHx1_ASAP7_75t_R | setup_rising SI against CLK when (D * SE) | rise_constraint | 140/260 | 15.14 | 14.95 | +0.19 | pass |
| DFFASRHQNx1_ASAP7_75t_R | hold_rising D against CLK | fall_constraint | 250/250 | 40.47 | 41.52 | -1.05 | pass |
| DFFASRHQNx1_ASAP7_75t_R | hold_rising D against CLK | rise_constraint | 140/260 | -3.47 | -3.28 | -0.19 | pass |
| DFFASRHQNx1_ASAP7_75t_R | setup_rising D against CLK | fall_constraint | 140/260 | -21.20 | -22.04 | +0.84 | pass |
| DFFASRHQNx1_ASAP7_75t_R | setup_rising D against CLK | rise_constraint | 60/120 | 8.98 | 8.79 | +0.19 | pass |
| DFFASRHQNx1_ASAP7_75t_R | recovery_rising RESETN against CLK | rise_constraint | 60/120 | -48.66 | -49.37 | +0.71 | pass |
| DFFASRHQNx1_ASAP7_75t_R | removal_rising RESETN against CLK | rise_constraint | 140/260 | 77.96 | 78.68 | -0.73 | pass |
| DFFASRHQNx1_ASAP7_75t_R | min_pulse_width RESETN | fall_constraint | 250 | 94.77 | 95.92 | -1.15 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_hold_rising RESETN against SETN | rise_constraint | 250/250 | 32.45 | 31.99 | +0.46 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_setup_rising RESETN against SETN | rise_constraint | 12/30 | 6.89 | 6.73 | +0.15 | pass |
| DFFASRHQNx1_ASAP7_75t_R | recovery_rising SETN against CLK | rise_constraint | 60/120 | -29.21 | -29.86 | +0.65 | pass |
| DFFASRHQNx1_ASAP7_75t_R | removal_rising SETN against CLK | rise_constraint | 140/260 | 52.30 | 52.85 | -0.55 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_hold_rising SETN against RESETN | rise_constraint | 12/30 | 12.21 | 12.32 | -0.11 | pass |
| DFFASRHQNx1_ASAP7_75t_R | non_seq_setup_rising SETN against RESETN | rise_constraint | 250/250 | 32.45 | 31.99 | +0.46 | pass |
| DFFASRHQNx1_ASAP7_75t_R | min_pulse_width SETN | fall_constraint | 250 | 109.27 | 110.94 | -1.66 | pass |
