# Benchmark

A landed bench report, written for the search report's tests.

| Cell | Table kind | Decks run | Cache hits | Core-seconds | Wall seconds |
| --- | --- | --- | --- | --- | --- |
| CELL_X | delay | 121 | 0 | 200 | 102 |
| CELL_X | min_pulse_width | 20 | 0 | 16 | 9 |
| CELL_X | setup_hold | 40 | 0 | 31 | 16 |
| CELL_X | all | 181 | | 247 | |
