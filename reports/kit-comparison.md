# Kit comparison

Written by anark 0.1.0 on 2026-12-21 10:57 UTC from the output of signoff 1.6c for the run anark (verdict PASS) in `build/signoff/anark`. It reads `models/reference.tt.csv` and the arcs items of `report.json`, and nothing else.

Delays and slews are given in percent of the reference value. Constraints are given in ps, because a kit constraint can be exactly 0. The worst error is the one of largest magnitude, shown with its sign. Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.

## Against the kit's tables

Each entry of Anark's tables (own_ps) is compared with the kit's table at the same point (kit_ps), as signoff's reference check pairs them. A positive error means that Anark's value is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 686 | 0 | +3.58% | 3.58% | +16.55% | ICGx2_ASAP7_75t_R CLK-GCLK cell_rise [6 0] |
| cell_fall | 588 | 0 | +4.21% | 4.21% | +12.98% | DHLx1_ASAP7_75t_R CLK-Q cell_fall [6 0] |
| rise_transition | 686 | 0 | +2.26% | 2.26% | +4.21% | DFFHQNx2_ASAP7_75t_R CLK-QN rise_transition [2 0] |
| fall_transition | 588 | 0 | +4.00% | 4.00% | +6.30% | DFFASRHQNx1_ASAP7_75t_R CLK-QN fall_transition [3 0] |
| hold_falling | 196 | 0 | -2.59 ps | 2.59 ps | -11.96 ps | DHLx1_ASAP7_75t_R CLK-D rise_constraint [6 2] |
| hold_rising | 882 | 0 | -0.95 ps | 3.06 ps | -48.69 ps | ICGx2_ASAP7_75t_R CLK-SE@!ENA rise_constraint [6 6] |
| min_pulse_width | 91 | 0 | -1.78 ps | 2.54 ps | -261.41 ps | ICGx2_ASAP7_75t_R CLK-CLK rise_constraint [6] |
| non_seq_hold_rising | 98 | 0 | -3.06 ps | 3.16 ps | -11.06 ps | DFFASRHQNx1_ASAP7_75t_R SETN-RESETN rise_constraint [6 6] |
| non_seq_setup_rising | 98 | 0 | -1.85 ps | 2.83 ps | -20.29 ps | DFFASRHQNx1_ASAP7_75t_R SETN-RESETN rise_constraint [0 6] |
| recovery_rising | 98 | 0 | -2.95 ps | 3.06 ps | -12.46 ps | DFFASRHQNx1_ASAP7_75t_R CLK-SETN rise_constraint [2 6] |
| removal_rising | 98 | 0 | +0.20 ps | 2.28 ps | +8.66 ps | DFFASRHQNx1_ASAP7_75t_R CLK-SETN rise_constraint [0 6] |
| setup_falling | 196 | 0 | -0.35 ps | 1.37 ps | +7.96 ps | DHLx1_ASAP7_75t_R CLK-D rise_constraint [6 4] |
| setup_rising | 980 | 0 | +0.01 ps | 1.93 ps | +14.64 ps | ICGx2_ASAP7_75t_R CLK-ENA@!SE rise_constraint [6 5] |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 4 |
| -2 to -1 | 0 | 1 | 0 | 7 |
| -1 to -0.5 | 0 | 1 | 0 | 6 |
| -0.5 to 0 | 3 | 1 | 3 | 8 |
| 0 to 0.5 | 1 | 10 | 7 | 7 |
| 0.5 to 1 | 2 | 14 | 14 | 8 |
| 1 to 2 | 25 | 27 | 105 | 24 |
| 2 to 5 | 512 | 361 | 557 | 481 |
| 5 to 10 | 117 | 162 | 0 | 43 |
| 10 to 25 | 26 | 11 | 0 | 0 |
| 25 or more | 0 | 0 | 0 | 0 |

### Histogram of constraint error (ps)

| Error (ps) | hold_falling | hold_rising | min_pulse_width | non_seq_hold_rising | non_seq_setup_rising | recovery_rising | removal_rising | setup_falling | setup_rising |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| below -50 | 0 | 0 | 26 | 0 | 0 | 0 | 0 | 0 | 0 |
| -50 to -20 | 0 | 68 | 11 | 0 | 1 | 0 | 0 | 0 | 0 |
| -20 to -10 | 4 | 30 | 3 | 5 | 7 | 7 | 0 | 0 | 0 |
| -10 to -5 | 29 | 107 | 1 | 22 | 11 | 11 | 2 | 0 | 82 |
| -5 to -2 | 78 | 182 | 3 | 43 | 29 | 46 | 26 | 40 | 167 |
| -2 to -1 | 35 | 51 | 9 | 7 | 12 | 19 | 6 | 36 | 95 |
| -1 to 0 | 29 | 76 | 8 | 8 | 11 | 9 | 10 | 38 | 144 |
| 0 to 1 | 20 | 88 | 16 | 3 | 13 | 1 | 18 | 45 | 141 |
| 1 to 2 | 1 | 67 | 8 | 2 | 2 | 3 | 8 | 14 | 124 |
| 2 to 5 | 0 | 137 | 6 | 8 | 10 | 2 | 20 | 13 | 162 |
| 5 to 10 | 0 | 73 | 0 | 0 | 2 | 0 | 8 | 10 | 57 |
| 10 to 20 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 8 |
| 20 to 50 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 50 or more | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Against signoff's simulation

Each delay and slew that signoff simulated again at corner tt is compared as table_ps against ngspice_ps. Where ngspice gives two different values (from several side states or crossings), the error is taken against the value farther from the table. This happened for 36 of 84 entries. A positive error means that the table is the larger.

| Arc class | Entries | Without a value | Median error | Median magnitude | Worst error | Worst entry |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 22 | 0 | -0.39% | 0.44% | +20.18% | DFFASRHQNx1_ASAP7_75t_R/tt/delay/RESETN-QN@SETN/rise |
| cell_fall | 20 | 0 | -0.08% | 0.32% | +15.21% | DFFASRHQNx1_ASAP7_75t_R/tt/delay/SETN-QN/fall |
| rise_transition | 22 | 0 | -0.34% | 0.40% | +3.81% | DFFASRHQNx1_ASAP7_75t_R/tt/slew/RESETN-QN@SETN/rise |
| fall_transition | 20 | 0 | -0.03% | 0.15% | +18.08% | DFFASRHQNx1_ASAP7_75t_R/tt/slew/SETN-QN/fall/between |

### Histogram of delay and slew error (%)

| Error (%) | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- |
| below -25 | 0 | 0 | 0 | 0 |
| -25 to -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 1 | 0 | 0 | 0 |
| -2 to -1 | 4 | 1 | 0 | 0 |
| -1 to -0.5 | 2 | 4 | 4 | 1 |
| -0.5 to 0 | 10 | 9 | 11 | 9 |
| 0 to 0.5 | 3 | 3 | 5 | 7 |
| 0.5 to 1 | 0 | 0 | 1 | 0 |
| 1 to 2 | 0 | 1 | 0 | 0 |
| 2 to 5 | 0 | 0 | 1 | 1 |
| 5 to 10 | 1 | 0 | 0 | 0 |
| 10 to 25 | 1 | 2 | 0 | 2 |
| 25 or more | 0 | 0 | 0 | 0 |
