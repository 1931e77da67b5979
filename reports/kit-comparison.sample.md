# Kit comparison

Written by anark 0.1.0 on 2026-12-20 06:23 UTC from the output of signoff 1.6c for the run anark (verdict PASS) in `/tmp/ci/main/build/signoff/anark`. It reads `models/reference.tt.csv` and the arcs items of `report.json`, and nothing else. That run was the sign-off of the sample in .ci/run, in a clean clone of commit 60326d4 under taskset -c 6,7 (two cores) with an empty HOME, on 2026-12-20.

Delays and slews are given in percent of the reference value. Constraints are given in ps, because a kit constraint can be exactly 0. The worst error is the one of largest magnitude, shown with its sign. Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.

## Against the kit's tables

Each entry of Anark's tables (own_ps) is compared with the kit's table at the same point (kit_ps), as signoff's reference check pairs them. A positive error means that Anark's value is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 196 | 0 | +3.38% | 3.38% | +14.02% | DHLx1_ASAP7_75t_R D-Q cell_rise [6 0] |
| cell_fall | 196 | 0 | +4.88% | 4.88% | +12.98% | DHLx1_ASAP7_75t_R CLK-Q cell_fall [6 0] |
| rise_transition | 196 | 0 | +2.38% | 2.38% | +4.21% | DFFHQNx2_ASAP7_75t_R CLK-QN rise_transition [2 0] |
| fall_transition | 196 | 0 | +4.06% | 4.06% | +5.52% | DFFLQNx1_ASAP7_75t_R CLK-QN fall_transition [6 0] |
| hold_falling | 50 | 0 | -2.19 ps | 2.19 ps | -7.78 ps | DFFLQNx1_ASAP7_75t_R CLK-D rise_constraint [4 2] |
| hold_rising | 50 | 0 | +0.04 ps | 2.88 ps | +7.45 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [2 4] |
| min_pulse_width | 20 | 0 | -26.66 ps | 26.66 ps | -235.73 ps | DFFLQNx1_ASAP7_75t_R CLK-CLK rise_constraint [4] |
| setup_falling | 50 | 0 | -0.30 ps | 1.26 ps | +7.28 ps | DFFLQNx1_ASAP7_75t_R CLK-D rise_constraint [4 1] |
| setup_rising | 50 | 0 | -1.29 ps | 2.23 ps | -8.48 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [1 4] |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 0 | 0 |
| -1 to -0.5 | 0 | 0 | 0 | 0 |
| -0.5 to 0 | 0 | 0 | 0 | 1 |
| 0 to 0.5 | 0 | 0 | 1 | 1 |
| 0.5 to 1 | 1 | 0 | 2 | 2 |
| 1 to 2 | 10 | 3 | 16 | 7 |
| 2 to 5 | 148 | 110 | 177 | 170 |
| 5 to 10 | 29 | 76 | 0 | 15 |
| 10 to 25 | 8 | 7 | 0 | 0 |
| 25 or more | 0 | 0 | 0 | 0 |

### Histogram of constraint error (ps)

| Error (ps) | hold_falling | hold_rising | min_pulse_width | setup_falling | setup_rising |
| --- | --- | --- | --- | --- | --- |
| below -50 | 0 | 0 | 8 | 0 | 0 |
| -50 to -20 | 0 | 0 | 3 | 0 | 0 |
| -20 to -10 | 0 | 0 | 1 | 0 | 0 |
| -10 to -5 | 8 | 3 | 0 | 0 | 8 |
| -5 to -2 | 19 | 14 | 0 | 12 | 8 |
| -2 to -1 | 10 | 4 | 1 | 6 | 10 |
| -1 to 0 | 4 | 4 | 1 | 10 | 6 |
| 0 to 1 | 7 | 4 | 5 | 12 | 4 |
| 1 to 2 | 2 | 4 | 1 | 2 | 4 |
| 2 to 5 | 0 | 9 | 0 | 5 | 9 |
| 5 to 10 | 0 | 8 | 0 | 3 | 1 |
| 10 to 20 | 0 | 0 | 0 | 0 | 0 |
| 20 to 50 | 0 | 0 | 0 | 0 | 0 |
| 50 or more | 0 | 0 | 0 | 0 | 0 |

## Against signoff's simulation

Each delay and slew that signoff simulated again at corner tt is compared as table_ps against ngspice_ps. Where ngspice gives two different values (from several side states or crossings), the error is taken against the value farther from the table. This happened for 0 of 32 entries. A positive error means that the table is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 8 | 0 | -0.29% | 0.29% | -1.44% | DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise |
| cell_fall | 8 | 0 | -0.23% | 0.23% | -0.85% | DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between |
| rise_transition | 8 | 0 | -0.36% | 0.36% | -0.66% | DFFLQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise |
| fall_transition | 8 | 0 | -0.17% | 0.17% | -0.77% | DFFHQNx2_ASAP7_75t_R/tt/slew/CLK-QN/fall/between |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 2 | 0 | 0 | 0 |
| -1 to -0.5 | 0 | 2 | 1 | 1 |
| -0.5 to 0 | 6 | 6 | 5 | 5 |
| 0 to 0.5 | 0 | 0 | 2 | 2 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 to 25 | 0 | 0 | 0 | 0 |
| 25 or more | 0 | 0 | 0 | 0 |
