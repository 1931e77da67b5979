# Sign-off of the full library

This is the result of `make lib` followed by `signoff run signoff/anark.full.toml -v`. Both ran on
2026-12-20 at 00:06 UTC, on this machine with six worker processes. The run judged
`build/lib/full/asap7sc7p5t_anark_SEQ_RVT_TT.lib`, and `lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib` is a copy
of that file. The last line was SIGNOFF PASS.

| Check | Result |
| --- | --- |
| liberty | 22 of 22 items passed, and OpenSTA made no complaint |
| reference | median error 3.93% over 1,372 entries, at most 25%; the furthest cell is DFFASRHQNx1 at 4.46% |
| logic | 6 of 6 passed: DFFHQNx2 QN 23 steps, DFFLQNx1 QN 23, DHLx1 Q 21, ICGx2 GCLK 49, SDFHx1 QN 162, DFFASRHQNx1 QN 85 |
| arcs | 85 of 85 items passed |
| spec, rebuilt, goals, faults | not applicable to this configuration |

The constraints of this library sit 14.7% from the kit's at the median. Signoff printed that
figure but does not judge it.

Signoff's note on arcs left out of the library read: DHLx1_ASAP7_75t_R (setup of D, hold of D),
ICGx2_ASAP7_75t_R (setup of ENA, hold of ENA and 2 more), SDFHx1_ASAP7_75t_R (setup of SE, hold of
SE and 4 more), DFFASRHQNx1_ASAP7_75t_R (SETN fall to QN fall, RESETN fall to QN rise and 2 more).
The pending list holds a row for each of these cells.

The constraint gate ran on the full grid of DFFHQNx2 and DFFLQNx1 in the same `make lib`. All 32
of its points passed the 3 ps bound.
