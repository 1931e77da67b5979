# Sign-off of the full library

This is the result of `make lib` followed by `signoff run signoff/anark.full.toml` (`make signoff-full`).
Both ran on 2026-12-20 in a clean clone of commit 4f33375 on this machine, `make lib` with four worker
processes on four cores, and `make lib` took 2,446 s (40.8 minutes) while other work shared the
machine. The run judged `build/lib/full/asap7sc7p5t_anark_SEQ_RVT_TT.lib`, and
`lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib` equals that file apart from its comment lines (the committed
copy came from the project's own build of the same code, and a `diff` of the two showed no other
line). Signoff simulated its own netlist of each cell from the kit's `.sp`. The last line was SIGNOFF
PASS. The clone had no `../shared`, so signoff's lock check was not applicable there; in the
project's own folder the same library's run passed the lock check, 2 of 2.

| Check | Result |
| --- | --- |
| liberty | 22 of 22 items passed, and OpenSTA made no complaint |
| reference | median error of delays and slews 3.62% against the kit's tables, at most 10% |
| logic | 6 of 6 passed |
| arcs | 125 of 125 items passed, 52 of them on DFFASRHQNx1 |
| lock, spec, rebuilt, goals, faults | not applicable to this configuration in that clone |

On DFFASRHQNx1, signoff simulated the delay and slew of CLK to QN, of every RESETN to QN group and
of the SETN to QN clear groups with RESETN high, on a grid point and between points, and one grid
point of each setup, hold, recovery, removal and pulse width. Signoff's notes name what it did not
simulate: the non-sequential checks (a kind it does not simulate), and the SETN to QN groups whose
`when` needs RESETN low, since it allows no input sequence with both RESETN and SETN low. Those
figures are held to decks written by hand in `tests/test_asynchronous_points.py` (SETN falling and
rising with RESETN held low, and non_seq_setup and non_seq_hold of RESETN against SETN).

Signoff printed that the constraints of this library sit 13% from the kit's at the median, a figure
it does not judge. `reports/kit-comparison.md` gives the histograms of a run of the same library.

DHLx1, ICGx2 and SDFHx1 are written with `dont_use : true` and a comment that names each check not
measured yet, and the pending list holds a row for each. DFFASRHQNx1 is written for use, with every
arc and check that discovery finds for it.

The constraint gate ran on the full grids of DFFHQNx2, DFFLQNx1 and DFFASRHQNx1 in the same
`make lib`. All 88 of its points passed the 3 ps bound, the worst at 1.66 ps (min_pulse_width of
SETN at 250 ps); `reports/constraint-gate.full.md` gives the worst point of each table.
