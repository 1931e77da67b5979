# Sign-off of the full library

This is the result of `signoff run signoff/anark.full.toml`, run on 2026-12-21 in the project's own
folder on the tree of commit bead183. The run judged `build/lib/full/asap7sc7p5t_anark_SEQ_RVT_TT.lib`,
and `lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib` is a copy of it. In that library DFFASRHQNx1 was
characterised afresh by `make build/lib/full/cells/DFFASRHQNx1_ASAP7_75t_R.lib` with an empty run
cache, and a rerun of that target from its run cache gave the same Liberty. The other five cells are
those of the library committed at f93a640, which came from `make lib` on the tree of commit e2143bb,
run on 2026-12-20 from the run cache of earlier builds. They were merged in by Anark's Liberty reader
and writer, which reproduced the committed library byte for byte when given its own DFFASRHQNx1.
Signoff simulated its own netlist of each cell from the kit's `.sp`. The last line was SIGNOFF PASS.

| Check | Result |
| --- | --- |
| lock | 2 of 2 items passed |
| liberty | 22 of 22 items passed, and OpenSTA made no complaint |
| reference | median error of delays and slews 3.53% against the kit's tables, at most 10% |
| logic | 6 of 6 passed |
| arcs | 163 of 163 items passed: 52 on DFFASRHQNx1, 36 on SDFHx1, 23 on DHLx1, 20 on ICGx2 and 16 each on DFFHQNx2 and DFFLQNx1 |
| spec, rebuilt, goals, faults | not applicable to this configuration |

Every cell is written for use, with no `dont_use`, and holds every arc and check that discovery
finds for it. On DHLx1, ICGx2 and SDFHx1 signoff ran one grid point of each setup and hold table,
each `when` group of ICGx2 and SDFHx1 on its own, and the clock's pulse widths, and found the cell
working at each limit and disturbed 30% short of it.

Signoff's notes name what it did not simulate. The high pulse of ICGx2's CLK (its `rise_constraint`
of min_pulse_width) has no input sequence that signoff allows, and it is held to a deck written by
hand in `tests/test_storage_points.py`, as every other kind of latch, clock gate and scan check is
at one point there. The non-sequential checks of DFFASRHQNx1 are a kind signoff does not simulate,
and its SETN to QN groups whose `when` needs RESETN low need both pins low, which signoff allows in
no sequence. Those are held to the decks written by hand in `tests/test_asynchronous_points.py`.

Signoff printed that the constraints of this library sit 14% from the kit's at the median, a figure
it does not judge. `reports/kit-comparison.md` gives the histograms of this run.

The constraint gate ran on the full grids of all six cells in the builds that made them. All 224 of
its points passed the 3 ps bound, the worst at 1.85 ps (setup_rising of ICGx2's SE when !ENA,
rise_constraint, at 250/250 ps), and DFFASRHQNx1's worst at 1.66 ps (min_pulse_width of SETN at
250 ps). `reports/constraint-gate.full.md` gives the worst point of each table.
