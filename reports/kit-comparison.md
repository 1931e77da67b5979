# Kit comparison

Written by anark 0.1.0 on 2026-12-20 05:52 UTC from the output of signoff 1.6c for the run anark (verdict PASS) in `/tmp/full/build/signoff/anark`. It reads `models/reference.tt.csv` and the arcs items of `report.json`, and nothing else. That run was `make lib` and then `signoff run signoff/anark.full.toml` in a clean clone of commit 9ec59ed with five workers on 2026-12-20, which ended SIGNOFF PASS.

Delays and slews are given in percent of the reference value. Constraints are given in ps, because a kit constraint can be exactly 0. The worst error is the one of largest magnitude, shown with its sign. Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.

## Against the kit's tables

Each entry of Anark's tables (own_ps) is compared with the kit's table at the same point (kit_ps), as signoff's reference check pairs them. A positive error means that Anark's value is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 343 | 0 | +3.68% | 3.68% | +16.55% | ICGx2_ASAP7_75t_R CLK-GCLK cell_rise [6 0] |
| cell_fall | 343 | 0 | +4.96% | 4.96% | +12.98% | DHLx1_ASAP7_75t_R CLK-Q cell_fall [6 0] |
| rise_transition | 343 | 0 | +2.39% | 2.39% | +4.21% | DFFHQNx2_ASAP7_75t_R CLK-QN rise_transition [2 0] |
| fall_transition | 343 | 0 | +4.07% | 4.07% | +6.40% | DFFASRHQNx1_ASAP7_75t_R CLK-QN fall_transition [3 0] |
| hold_falling | 98 | 0 | -2.08 ps | 2.08 ps | -8.52 ps | DFFLQNx1_ASAP7_75t_R CLK-D rise_constraint [6 3] |
| hold_rising | 98 | 0 | -0.10 ps | 2.17 ps | +7.44 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [4 6] |
| min_pulse_width | 28 | 0 | -2.60 ps | 3.18 ps | -235.65 ps | DFFLQNx1_ASAP7_75t_R CLK-CLK rise_constraint [6] |
| setup_falling | 98 | 0 | -0.29 ps | 0.98 ps | +7.22 ps | DFFLQNx1_ASAP7_75t_R CLK-D rise_constraint [6 2] |
| setup_rising | 98 | 0 | -0.81 ps | 1.58 ps | -8.54 ps | DFFHQNx2_ASAP7_75t_R CLK-D fall_constraint [2 6] |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 1 | 0 | 2 |
| -1 to -0.5 | 0 | 1 | 0 | 0 |
| -0.5 to 0 | 0 | 1 | 1 | 1 |
| 0 to 0.5 | 0 | 3 | 1 | 2 |
| 0.5 to 1 | 2 | 2 | 4 | 5 |
| 1 to 2 | 16 | 7 | 33 | 10 |
| 2 to 5 | 235 | 162 | 304 | 279 |
| 5 to 10 | 71 | 155 | 0 | 44 |
| 10 to 25 | 19 | 11 | 0 | 0 |
| 25 or more | 0 | 0 | 0 | 0 |

### Histogram of constraint error (ps)

| Error (ps) | hold_falling | hold_rising | min_pulse_width | setup_falling | setup_rising |
| --- | --- | --- | --- | --- | --- |
| below -50 | 0 | 0 | 8 | 0 | 0 |
| -50 to -20 | 0 | 0 | 3 | 0 | 0 |
| -20 to -10 | 0 | 0 | 1 | 0 | 0 |
| -10 to -5 | 13 | 5 | 1 | 0 | 12 |
| -5 to -2 | 40 | 30 | 1 | 20 | 14 |
| -2 to -1 | 17 | 8 | 1 | 17 | 20 |
| -1 to 0 | 10 | 7 | 2 | 20 | 15 |
| 0 to 1 | 17 | 14 | 8 | 30 | 14 |
| 1 to 2 | 1 | 15 | 2 | 3 | 8 |
| 2 to 5 | 0 | 9 | 1 | 2 | 13 |
| 5 to 10 | 0 | 10 | 0 | 6 | 2 |
| 10 to 20 | 0 | 0 | 0 | 0 | 0 |
| 20 to 50 | 0 | 0 | 0 | 0 | 0 |
| 50 or more | 0 | 0 | 0 | 0 | 0 |

## Against signoff's simulation

Each delay and slew that signoff simulated again at corner tt is compared as table_ps against ngspice_ps. Where ngspice gives two different values (from several side states or crossings), the error is taken against the value farther from the table. This happened for 16 of 56 entries. A positive error means that the table is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 14 | 0 | -0.21% | 0.21% | -1.44% | DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise |
| cell_fall | 14 | 0 | -0.12% | 0.22% | -1.60% | ICGx2_ASAP7_75t_R/tt/delay/CLK-GCLK/fall/between |
| rise_transition | 14 | 0 | -0.34% | 0.36% | -0.66% | DFFLQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise |
| fall_transition | 14 | 0 | -0.06% | 0.14% | +2.04% | ICGx2_ASAP7_75t_R/tt/slew/CLK-GCLK/fall |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 2 | 1 | 0 | 0 |
| -1 to -0.5 | 0 | 2 | 2 | 1 |
| -0.5 to 0 | 9 | 8 | 8 | 7 |
| 0 to 0.5 | 3 | 2 | 4 | 5 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 1 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 1 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 to 25 | 0 | 0 | 0 | 0 |
| 25 or more | 0 | 0 | 0 | 0 |
