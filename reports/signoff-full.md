# Sign-off of the full library

This is the result of `make lib` followed by `signoff run signoff/anark.full.toml`. Both ran on
2026-12-20, in a clean clone of commit 9ec59ed on this machine with five worker processes, and
`make lib` took 29 minutes 52 seconds. The run judged `build/lib/full/asap7sc7p5t_anark_SEQ_RVT_TT.lib`,
and `lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib` is a copy of that file. Signoff simulated its own netlist
of each cell from the kit's `.sp`. The last line was SIGNOFF PASS.

| Check | Result |
| --- | --- |
| liberty | 22 of 22 items passed, and OpenSTA made no complaint |
| reference | median error 3.93% over 1,372 entries, at most 10%; the furthest cell is DFFASRHQNx1 at 4.46% |
| logic | 6 of 6 passed: DFFHQNx2 QN 23 steps, DFFLQNx1 QN 23, DHLx1 Q 21, ICGx2 GCLK 49, SDFHx1 QN 162, DFFASRHQNx1 QN 85 |
| arcs | 85 of 85 items passed |
| lock, spec, rebuilt, goals, faults | not applicable to this configuration in that clone |

The constraints of this library sit 14.7% from the kit's at the median. Signoff printed that
figure but does not judge it. `reports/kit-comparison.md` gives the histograms of the same run.

DHLx1, ICGx2, SDFHx1 and DFFASRHQNx1 are written with `dont_use : true` and a comment that names
each arc and check not measured yet. Signoff's note on arcs left out of the library read:
DHLx1_ASAP7_75t_R (setup of D, hold of D), ICGx2_ASAP7_75t_R (setup of ENA, hold of ENA and 2
more), SDFHx1_ASAP7_75t_R (setup of SE, hold of SE and 4 more), DFFASRHQNx1_ASAP7_75t_R (SETN fall
to QN fall, RESETN fall to QN rise and 2 more). The pending list holds a row for each of these
cells.

The constraint gate ran on the full grids of DFFHQNx2 and DFFLQNx1 in the same `make lib`. All 32
of its points passed the 3 ps bound, the worst at 1.25 ps.
