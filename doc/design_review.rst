Design review
=============

Three reviewers who took no part in the design received the specification and the architecture,
and each hunted one kind of failure: ordinary operation, limits and errors, and budgets. Their
findings are R1 to R12. A second review of the architecture, by reading alone, gave the cases C1 to
C5. A third reviewer received the work items for constraints and for the whole working set, with the
changes that the team made to the design while building them (hold judged from both stored values,
narrow search brackets, the slowest side state, capacitance states, the clock gate's test pin), and
broke them with simulations on the built netlists. Those findings are D1 to D7. Their figures come
from the reviewer's ngspice runs of 2026-12-19 on the sample build of that day, which still had a
constraint grid of four points, and D3's 20.4 ps from the team's signoff run of 2026-12-19 on the
first constraint tables, whose holds were judged by the glitch rule alone. A fourth reviewer received
the work item of review repairs (safe stage outputs, one-line errors, signoff on the kit's own
netlist, dont_use and max_transition in the Liberty, one package a stage, the kit comparison report)
with the team's plan for it, and broke that plan by reading the code, signoff's help and a copy of the
sample library, with short runs of OpenSTA, Yosys and SQLite. Those findings are E1 to E18. A fifth
reviewer received the work item of the discovery survey (every sequential kit cell in three
flavours, loops that hold no state, enable muxes and pass-gate inputs) with the team's plan, and
broke it with netlists of its own, switch-level runs of the plan's rules on all 99 kit cells, short
ngspice transients of three of its cells, and edited discovery records fed to the survey's
comparison. Those findings are F1 to F6. A sixth reviewer received the work item of the cheaper
constraint search (six decks a point for setup and hold, eight for pulse width, the same limits)
with the team's plan, and broke the plan with ngspice runs of its step rules on DFFHQNx2's setup
table and low pulses, about 390 decks, and replays of measured pushout curves. Those findings are
G1 to G9. A seventh reviewer received the work item of the asynchronous flip-flop whole (clear and
preset arcs split by ``when``, recovery, removal, pulse widths of RESETN and SETN, the checks between
them, fixed gate points in CI) with the team's plan, and broke the plan with 139 ngspice decks of
its own on DFFASRHQNx1's simulated netlist and by reading OpenSTA's source and the Liberty
documentation. Those findings are H1 to H10, and their figures come from those decks, at 0.7 V,
25 C and 1.44 fF on QN. An eighth reviewer received the work item of the latch, clock gate and
scan flip-flop constraints with the team's plan (checks against the closing edge, side states
that sensitise each pin, the gated pulse's criterion, ``when`` groups), and broke the plan with
71 ngspice decks of its own on the built netlists of DHLx1, ICGx2 and SDFHx1, at 0.7 V and 25 C,
and by reading the code, the discovery records, the kit's Liberty and signoff's help. Those
findings are I1 to I8, and their figures come from those decks. A ninth reviewer received the work
item of the timed paths (a small design mapped by Yosys, SPEF and SDF read by OpenSTA, whole paths
against ngspice) after it was built, at commit b5e1ec3, and broke the built stage with three
ngspice runs of the whole design, copies of the library with scaled tables whose runs came from the
run cache, and OpenSTA sessions of its own. Those findings are J1 to J11, and their figures come
from those runs. The table keeps each finding with its fix and the test or run that covers it. Where the part is not
built yet, the covering test is named as pending, with its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI characterising DFFHQNx2 and DHLx1 on the kit's 7 by 7 constraint grids with 12-step
       bisection needs about 5,600 decks, about 140 minutes on two cores.
     - high
     - Sample profile with a 5 by 5 constraint grid (5, 20, 80, 200 and 320 ps), searches started from the neighbouring point,
       short trials from a set state, and ``make bench``.
     - ``make bench`` and ``reports/bench.md``; ``tests/test_constraint.py`` (step count)
   * - R2
     - DHLx1 setup with a wide bracket returns about 363 ps, and hold, removal and a clock gate's
       falling enable have no output edge to time.
     - high
     - Constraints judged by intended outcome: arrival for a change, final value and a 10% glitch
       bound for a hold. A hold is the larger of the limits from both stored values, one where
       the output keeps its value and one where it takes the loaded value and must then stay.
     - ``tests/test_constraint.py`` (limits just past 10%), ``tests/test_constraint_points.py``;
       the latch's and the clock gate's criteria in ``tests/test_storage_points.py``
   * - R3
     - A bracket that passes or fails at both ends returns its end with no error.
     - high
     - Both ends are simulated first, and the search fails if they agree. A search started from
       its neighbour's limit may extend once to the full bracket.
     - ``tests/test_constraint.py`` (bracket whose ends agree)
   * - R4
     - The polarity fault rebuilds from a cache that a clean clone lacks, and a failing measure
       then raises, which signoff counts as no catch.
     - high
     - Discovery faults rerun discovery and the writer over built tables. A contradicted claim is
       reported and the command exits 1, without a traceback.
     - ``[[fault]]`` entries ``polarity``, ``polarity_confirm`` and ``qn_sense`` in
       ``signoff/anark.toml``, run by ``.ci/run``; ``tests/test_arcs.py``
   * - R5
     - ``remcirc`` keeps every plot, so a long session exhausts memory.
     - high
     - ``destroy all`` after each deck, ``.save`` of measured nodes only, and a 200-deck memory test.
     - ``tests/test_spice.py`` (memory test)
   * - R6
     - Signoff of the whole library and an output-stage fault judged on every table take up to
       40 minutes on two cores.
     - high
     - CI signs off the sample it has just built. ``make signoff-full`` signs off the full library.
     - ``.ci/run`` (``signoff run signoff/anark.toml``)
   * - R7
     - A pulse narrower than its ramps gives a non-increasing PWL, which ngspice accepts with a
       warning and replaces.
     - medium
     - Source times are checked strictly increasing before a deck is sent, and an unlisted
       ngspice warning fails the deck.
     - ``tests/test_spice.py``, ``tests/test_stimulus.py``, ``tests/test_constraint.py`` (clipped
       triangle)
   * - R8
     - A deck that includes an edited netlist by path hits the cache entry of the unedited one.
     - medium
     - The cache key hashes every file a deck reads, and only the parent writes the cache.
     - ``tests/test_spice.py`` (cache miss after an edit)
   * - R9
     - An asynchronous arc measured in one side state misses the slowest state that its ``when``
       allows.
     - medium
     - Every allowed side state is measured and the slowest kept, with a split by ``when``.
     - Delay tables keep the slowest side state at every point (``anark.arcs.side_sets``), and a
       clear or preset arc is measured in each side state and split by ``when``
       (``tests/test_kinds.py``, the state groups and ``when``)
   * - R10
     - A flip-flop stored as IQ with "D" differs by truth table from the kit's IQN with "!D".
     - medium
     - Kit comparison by behaviour, and asynchronous timing types from the output's edge.
     - ``tests/test_compare.py``, ``reports/findings.txt``,
       ``tests/test_survey.py::test_preset_and_clear_match_by_timing_type``
   * - R11
     - Grid refinement has no count limit.
     - medium
     - At most three added points per axis, and a table that still misses leaves its cell out.
     - ``tests/test_refine.py``
   * - R12
     - Scaling assumed minutes per job, where a flip-flop takes about 2.4 core-hours.
     - medium
     - Costs per table kind from ``make bench`` size the cluster.
     - ``make bench`` and ``reports/bench.md``
   * - C1
     - Setup's 10% arrival limit measured from the later edge passes a latch whose Q is 50% late
       and a flip-flop with negative setup whose CLK to QN is 25% late.
     - high
     - Arrival is measured from the edge that launches the arc, D for a transparent latch and the
       active clock edge for flip-flop setup and recovery, and the reference uses the same edge.
     - ``anark.timing.constraint`` measures flip-flop setup and pulse width from the active clock
       edge, ``tests/test_constraint.py``; the latch's setup from D,
       ``tests/test_storage_points.py::test_latch_setup_against_separate_decks``
   * - C2
     - A wider bound, up to twice the listed one, lets a cell that misses ship.
     - high
     - No bound is widened. A cell, arc or corner whose model misses is left out of the library
       and listed with its measured error. The signoff configuration sets no ``wider`` key.
     - ``signoff/anark.toml``; ``anark liberty`` leaves out a cell whose table misses
   * - C3
     - No run in CI gates recovery, removal, scan or clock-gate constraints.
     - high
     - Anark's constraint gate runs on fixed points of DFFASRHQNx1, SDFHx1 and ICGx2 in CI.
     - ``make fixed`` (``FIXED_POINTS`` in ``anark/timing/fixed.py``)
   * - C4
     - One run in one state confirms a false rejection, such as D to Q of a latch held closed.
     - high
     - A rejected pair is toggled in both directions under every side-input vector and every
       reachable stored state that discovery found, all in one deck, and any movement contradicts it.
     - ``anark arcs`` confirmation runs; ``tests/test_arcs.py``
   * - C5
     - Power, leakage, capacitance and pulse width are written with no accuracy check, and
       internal power subtracts the load's charge on a falling output.
     - medium
     - Each such figure is compared at one point with a hand calculation or a second simulation.
       The load's charge is subtracted only where the output rises.
     - ``tests/test_capacitance.py`` (capacitance against a hand calculation),
       ``tests/test_constraint_points.py`` (setup, hold and pulse width against separate decks 1 ps either side); signoff
       re-simulates pulse width; power is pending (``build:power``)
   * - D1
     - Hold is convex in slew, so the sample's 80 to 320 ps interval understated DFFLQNx1's
       hold_falling rise limit by 3.6 ps at 200/200 ps and DFFHQNx2's hold_rising fall limit by
       4.1 ps at 320/200 ps, against direct bisection, while the gate point at 250/250 ps passed
       at 2.8 ps.
     - high
     - The sample grid gains the midpoint of its last interval (5, 20, 80, 200 and 320 ps), and the
       gate gains a point at 140/260 ps. Each gate row is reported with its error.
     - ``reports/constraint-gate.md``, ``tests/test_constraint_points.py``
   * - D2
     - The sample's constraints cost about 1,100 decks a flip-flop, about 9 trials a search with two
       decks a hold trial, which puts ``.ci/run`` near its 60 minutes on two cores.
     - high
     - A hold is searched with the clock loading the other value, and the trial that keeps the
       value is run once at that limit and searched only where it binds. Trials stop 300 ps after
       their last edge, the time step is 5 ps, and brackets start from the neighbours' prediction.
       Setting the state with ``.ic`` is not built.
     - ``make bench``, ``reports/bench.md``; ``tests/test_constraint.py`` (larger of two limits in
       both orders)
   * - D3
     - Judging hold from both stored values makes hold 5 to 28 ps longer than the glitch rule alone.
     - medium
     - Kept. With the glitch rule alone, signoff's re-simulation found DFFHQNx2's hold_rising fall
       with CLK at 80 ps and D at 5 ps still failing 2 ps above the table (20.4 ps) from the state where the clock loads
       the other value. A hold must hold in both states, and the rule for a changing output is the
       specification's 10% arrival rule, measured from the clock edge as C1 asks.
     - signoff's arcs check in ``.ci/run``
   * - D4
     - Pin capacitance measured only where the pin moves no output understated DHLx1's D by 9%
       (0.505 against 0.553 fF while transparent) and ICGx2's CLK by 23%.
     - medium
     - Capacitance is the largest over every discovered toggle of the pin, outputs moving or not.
     - ``tests/test_capacitance.py``
   * - D5
     - A planted discovery patch that renames the edge in one place only crashes discovery, and a
       crashed build is no catch.
     - medium
     - The polarity patch renames the edge where it is found and where it is checked, and the latch
       patch also skips the capture check, so each build exits 0 and writes a damaged Liberty.
     - signoff's faults check in ``.ci/run`` (``polarity``, ``polarity_confirm``, ``qn_sense``,
       ``latch_edge``)
   * - D6
     - A bracket whose low end works and high end fails was moved down as if both worked, and
       wrote a limit from the wrong side.
     - medium
     - Such a bracket fails the search.
     - ``tests/test_constraint.py`` (ends in the wrong order)
   * - D7
     - Keeping the slowest side state with no ``when`` leaves a fast state up to 28% faster than
       written, as on DFFASRHQNx1 RESETN to QN in the kit.
     - low
     - Clear and preset arcs are split by ``when`` where their side states differ by more than half
       the bound.
     - ``tests/test_kinds.py`` (state groups); DFFASRHQNx1 in ``lib/``
   * - E1
     - The project's copy of the locked limits still held the median against the kit to 25%, so
       signoff's lock check would fail every run.
     - high
     - The locked ``anark.limits.toml`` is copied over the project's, which holds the median to 10%.
     - signoff's lock check in ``.ci/run``
   * - E2
     - Both signoff configurations pointed signoff at Anark's own netlist, so a fault in Anark's
       rewrite of the kit's netlist could never show.
     - high
     - The ``netlist`` key is removed, and signoff writes its own netlist from the kit's ``.sp``.
     - ``tests/test_signoff_config.py``
   * - E3
     - The team's plan for the repairs left out the weak tests, the stale document references and
       the surviving mutants.
     - medium
     - Each is mended with its own test, or listed as ``mutant:FILE:LINE`` in ``signoff/pending``.
     - ``tests/test_spice.py``, ``tests/test_capacitance.py``, ``tests/test_liberty.py``,
       ``tests/test_compare.py``, ``tests/test_discover.py``, ``tests/test_delay.py``
   * - E4
     - The committed sample library lacks ``dont_use`` and ``max_transition``, so signoff's rebuilt
       check fails on the new writer's output.
     - low
     - The sample and full libraries are rebuilt and committed from named runs.
     - signoff's rebuilt check in ``.ci/run``
   * - E5
     - The comment naming a cell's missing checks was lost in the merge, because the Liberty reader
       dropped every comment.
     - high
     - The reader keeps each comment with the innermost group that holds it, and the writer writes
       it back.
     - ``tests/test_liberty_stage.py`` (the latch's comment in the merged library)
   * - E6
     - ``default_max_transition`` of each cell's file was dropped by the merge, or would have made
       the merge refuse unequal headers.
     - medium
     - The merge writes the least of the cells' values.
     - ``tests/test_liberty_stage.py`` (both orders of two unequal cells)
   * - E7
     - A pin with no written table (D of DFFLQNx1 under the polarity fault, ENA and SE of ICGx2)
       gave no slew, so ``max()`` of nothing would crash the fault's build.
     - high
     - Slews come from every measured table of the pin, written or not, and a pin with none gets
       the 40 ps ramp of its capacitance run.
     - ``tests/test_liberty_stage.py`` (pin measured for capacitance alone); signoff's faults check
   * - E8
     - Comparing arcs by pins, type, sense and edges passed an ``arcs.json`` whose reach path or
       side states had been edited, which changes what is simulated.
     - medium
     - The timing stage compares every field of each arc record with what discovery derives.
     - ``tests/test_arcs.py`` (edited reach path)
   * - E9
     - ``anark arcs`` writes ``arcs.json`` and then exits 1 on a contradicted claim, and make took
       the file as up to date on the next run.
     - medium
     - The Makefile deletes the target of a failed recipe, and the timing stage refuses an
       ``arcs.json`` that holds a contradicted claim.
     - ``tests/test_arcs.py`` (contradicted and missing confirmation)
   * - E10
     - A digest checked after parsing would let a damaged measure or vector raise before the row
       is dropped.
     - medium
     - The digest covers the raw stored columns and is checked before they are parsed.
     - ``tests/test_cache.py`` (one edit per column)
   * - E11
     - A full or read-only disk and a locked file are SQLite errors too, for which "delete the
       cache" is the wrong advice.
     - medium
     - A damaged file is named with the advice to delete it, and other SQLite errors with the
       advice to check that the folder can be written and has space.
     - ``tests/test_cache.py``, ``tests/test_cli.py`` (torn cache)
   * - E12
     - The simulated netlist and the findings files were written in place.
     - medium
     - Every stage output, Liberty file and report goes through one write to a scratch file and a
       rename.
     - ``tests/test_files.py``
   * - E13
     - A percentage error against a kit constraint of exactly 0 ps is meaningless, and fixed bins
       drop what falls outside them.
     - medium
     - The kit comparison gives constraints in ps, delays and slews in percent, with an underflow
       and an overflow bin, and counts rows that carry no value.
     - ``tests/test_kit_comparison.py``
   * - E14
     - The sample's and the full library's signoff runs share one output folder, so one report
       file would be overwritten by the other run.
     - low
     - Each make target writes its report right after its own run, to its own file.
     - ``make signoff`` and ``make signoff-full``
   * - E15
     - A rule of "data, scan and enable pins" misses the clock gate's test pin SE.
     - low
     - Setup and hold are derived for every input but the clock and the asynchronous pins.
     - ``tests/test_arcs.py`` (derived checks equal the kit's kinds on all six cells)
   * - E16
     - A death signal set up inside each deck's run would act in executors that the tests inject.
     - low
     - The signal is armed by the initializer of the executor that the pool itself creates.
     - ``tests/test_pool.py``
   * - E17
     - The layering left ``errors``, ``csm`` and ``mc`` without a rank.
     - low
     - ``errors`` is the lowest layer, ``csm`` and ``mc`` stand between timing and Liberty, and a
       package with no rank fails the test.
     - ``tests/test_layers.py``
   * - E18
     - The team's plan said a constraint gate miss leaves the cell out, while the gate stage fails and make
       stops before the merge.
     - low
     - The guide states that a gate miss stops make, and that a delay table miss leaves the cell out.
     - ``doc/guide.rst``
   * - F1
     - A rule that makes a port an output when a same-type path reaches its supply through nets on no
       gate reads D as an output where a two-gate enable mux feeds the master pass gate directly
       (D to the E pass gate to the mux node to the stored-value pass gate to an inverter), and
       likewise in a flip-flop with a synchronous reset.
     - high
     - The path search carries the level each gate needs, follows inverters back to their inputs, and
       drops a path that needs one net at both levels.
     - ``tests/test_discover.py`` (pass-gate inputs of four cells, the stacked output, a path that
       never conducts); ``tests/test_case_cells.py`` (both cells in ngspice)
   * - F2
     - With clear and preset swapped in DFFASRHQNx1's discovery, the survey found no miss: the
       replay skipped every state with one asynchronous pin active, and the pin comparison read only
       active levels.
     - high
     - The replay takes IQ from the active pin's role (0 under a clear, 1 under a preset).
     - ``tests/test_survey.py::test_swapped_clear_and_preset_miss``; ``tests/test_compare.py``
   * - F3
     - One pending row a cell covers every later miss of that cell, and never goes stale while any
       miss remains.
     - medium
     - Rows are keyed ``discovery:CELL:KIND``, and the survey fails on a miss whose kind has no row
       and on a row whose kind no longer misses.
     - ``tests/test_survey.py::test_pending_rows_by_kind``
   * - F4
     - Dropping every SE event of SDFHx1, every ENA event of ICGx1 or every D event of DFFHQNx1 from
       the discovery record left the survey with no miss, because the replay checks only the events
       that the record holds.
     - medium
     - The survey checks that every vector, with each stored value it allows, has an event for every
       pin, apart from moves into a clear and preset fight.
     - ``tests/test_survey.py::test_dropped_events_miss``
   * - F5
     - A latch whose output reads the tie-high of a diode-clamped pair, like those of the ICG*DC
       cells, is refused, although the pair has one stable state and ngspice holds it there.
     - medium
     - A loop that nothing outside it drives has its stable states listed; with exactly one, its
       nets are held there from power-up and the loop is set aside as a constant.
     - ``tests/test_discover.py::test_loops_set_aside``, ``test_stable_states_of_a_closed_ring``;
       ``tests/test_case_cells.py`` (DLT_TIE in ngspice)
   * - F6
     - A latch behind an enable mux is refused, since E changes the stored value while the latch is
       open, and a scan flip-flop with an enable gets no scan roles.
     - low
     - The latch stays refused and is a listed miss (it would need ``enable : "CLK&E"``); the scan
       finder reads IQ as a free column and names no scan pins there.
     - ``tests/test_discover.py::test_latch_with_enable`` (expected to fail),
       ``test_scan_mux_with_the_stored_value``
   * - G1
     - A one-sided secant whose estimate falls where the output never switches is clamped just
       inside the failing end step after step: setup rise at (5, 80) ps took six steps from
       -1.178 ps to -0.928 ps and 14 decks, where halving from the same bracket takes 9.
     - high
     - A one-sided estimate is used only inside the bracket and is never clamped; otherwise the
       step halves. The step also halves after two model steps in a row that did not halve the
       bracket, and wherever the steps left are just enough for halving to close.
     - ``tests/test_constraint.py::test_misleading_figures_still_close``,
       ``test_trial_whose_output_never_switches_is_halved``
   * - G2
     - Passing pushouts are often negative (setup down to -0.059, low pulses down to -0.27), so two
       floored figures give a zero slope, and plateaus give a slope of the wrong sign.
     - high
     - The one-sided secant needs both figures above 0.1 and rising toward the failing side.
     - ``tests/test_constraint.py::test_misleading_figures_still_close`` (floored, wrong slope,
       flat, plateau)
   * - G3
     - The step alone does not reach the figures: the plan's rules took 7.4 decks a setup point and
       15.8 a low pulse point on DFFHQNx2, with the origin at 14 decks and edge points at 9.25.
     - high
     - Brackets are predicted more closely: the twist of the neighbouring cells inside the grid,
       edges extended in the square root of the slew, narrower half-widths, a -30 to 50 ps origin
       bracket, and a first pulse bracket from the clock-to-output delay. References are shared.
       Three figures place a straddling pair by inverse quadratic interpolation.
     - ``reports/bench.md`` from the two-core CI run; ``tests/test_constraint.py`` (brackets in
       both orders of unequal neighbours, the twist, the edge extension)
   * - G4
     - The first pulse value is wrong for DFFHQNx2's low pulse, where D=0 binds at every slew; the
       D=0 search then ran over the whole bracket up to 73.17 ps, 23 decks for one point.
     - medium
     - Each level starts on the value that bound at the slew before. The second value's search
       keeps its failing deck and starts from a local bracket above the first limit, widened as
       needed.
     - ``tests/test_constraint.py::test_second_trial_keeps_the_larger_limit_in_both_orders``,
       ``tests/test_constraint_points.py::test_pulse_limit_against_separate_runs``
   * - G5
     - At 320 ps a second-value search over the whole pulse bracket (823 ps) cannot reach 0.2 ps in
       12 halvings, and now fails where it used to return a loose bracket silently.
     - medium
     - The second search starts from a local bracket, so it reaches the whole bracket only after
       three widenings. A search still wider than 0.2 ps after 12 steps fails.
     - ``tests/test_constraint.py::test_search_that_cannot_close_fails``
   * - G6
     - References do not depend on the data slew (0.031 ps spread), and high and low pulse
       references equal the setup reference of the same capture (within 0.055 ps).
     - low
     - References are keyed by data pin, loaded value and clock slew, and serve setup, hold and
       pulse width alike.
     - ``tests/test_constraint_points.py::test_shared_reference_against_its_own_decks``
   * - G7
     - The plan gives no CI projection for the next four issues.
     - medium
     - ``make bench`` writes the plan's CI table from the run's step times and search costs, with
       the parts not built yet at the plan's budget.
     - ``reports/bench.md``; ``tests/test_search_report.py::test_projection_by_hand``
   * - G8
     - Hand-written decks 1 ps either side of a limit do not show a 0.2 ps agreement, and the pulse
       test does not run the ordered search.
     - low
     - The hand-written decks run at the limit and 0.2 ps below it, and the pulse test runs D=1
       first and settles D=0.
     - ``tests/test_constraint_points.py``
   * - G9
     - The ordered pulse search gives the larger limit only to within the 0.2 ps resolution, not
       exactly.
     - low
     - The guide says so.
     - the guide's section on constraints
   * - H1
     - The plan has no hand-written deck for each new kind, and the gate and the CI points rebuild
       each trial with the same code, so a swapped index, edge or sign passes both. A swapped
       index of non_seq_setup of RESETN against SETN at the clock high moves it by about 28 ps
       (about -2 ps at RESETN 10 ps and SETN 160 ps, 26 ps the other way round).
     - high
     - Each new kind is compared at one asymmetric point with a deck written out by hand. The
       constraint stage fails where non_seq_setup of P against R and non_seq_hold of R against P,
       one trial with the axes swapped, differ by more than 0.5 ps, and where recovery plus removal
       of one pin is negative.
     - ``tests/test_asynchronous_points.py``; ``tests/test_kinds.py`` (transpose and overlap, just
       past each limit and both ways)
   * - H2
     - The rule "release P alone" fits only the setup checks. For a hold R goes first, so R's
       release decides the outcome and launches the move: timed from RESETN instead of SETN, the
       hold of RESETN against SETN came out 2 ps short (12 to 13 ps against 14 to 15 ps at 20 ps
       slews, the clock low).
     - medium
     - The outcome and the launching edge come from the pin released first, P for a setup and R
       for a hold, and the guide gives the table of the four checks.
     - ``tests/test_asynchronous_points.py`` (non_seq_hold of RESETN against SETN); the guide's
       section on constraints
   * - H3
     - A pulse width whose "stays at the new rail" window starts at the trailing edge doubles the
       limit of RESETN, 59 to 64 ps against 29 to 31 ps.
     - medium
     - The window starts when the output first gets within 10% of its new rail, as for every
       trial that changes the output, and the guide says so.
     - ``tests/test_asynchronous_points.py`` (pulse width of RESETN)
   * - H4
     - The plan does not name the constraint group of each new check. A ``fall_constraint`` for
       recovery or removal would make OpenSTA check RESETN's asserting edge, and the gate would not
       see it.
     - medium
     - Recovery, removal and the non-sequential checks are ``rise_constraint`` and the pulse widths
       of RESETN and SETN ``fall_constraint``, and every searched kind must be a table that the
       writer asks for.
     - ``tests/test_kinds.py::test_asynchronous_checks_take_their_edges``
   * - H5
     - OpenSTA leaves clear and preset arcs out of its search unless
       ``sta_preset_clear_arcs_enabled`` is set, so a probe in its default set-up cannot judge the
       new arcs.
     - medium
     - A test reads the committed library with that variable set and lists the edges of RESETN
       and SETN to QN.
     - ``tests/test_liberty.py::test_opensta_sees_clear_and_preset_arcs``
   * - H6
     - A group with no ``when`` beside conditional ones keeps SETN rising to QN under a case
       analysis of RESETN high, although that arc exists only while RESETN is low.
     - low
     - The group of all states of a split arc carries the ``when`` of all its states (``!RESETN``
       for SETN rising, ``SETN`` for RESETN falling), and none only where the arc moves the output
       from every side vector.
     - ``tests/test_kinds.py::test_when_names_the_levels_the_arc_needs``,
       ``tests/test_liberty.py::test_opensta_sees_clear_and_preset_arcs``
   * - H7
     - The non-sequential window moves about 20 ps between the clock levels, so a point
       re-measured at one level misses the larger limit by 17 ps or more.
     - medium
     - Tables, gate points and CI points are all searched at the clock low and settled at the
       clock high, so each compares the larger of the two levels.
     - ``anark.timing.kinds`` (the second trial of each kind); ``make fixed``
   * - H8
     - Pulse widths move with the clock level (SETN 36 to 37 ps low, 39 to 40 ps high, at 20 ps)
       and not with D, and at a 320 ps slew the RESETN limit is a clipped pulse that reaches about
       61% of the swing.
     - low
     - Both clock levels are searched. A pulse narrower than its ramps is drawn as a clipped
       triangle, as for the clock; the floor of the least legal pulse is not built
       (``build:pulse-legal-width``).
     - pending (``build:pulse-legal-width``)
   * - H9
     - Recovery is negative at small slews (RESETN about -25 ps and removal 27 to 30 ps at 20 ps
       slews), so a sign flip is easy to make and the overlap check does not catch a flipped
       recovery.
     - low
     - Limits are written as searched, with no clamp, and the hand-written recovery deck fixes the
       sign.
     - ``tests/test_asynchronous_points.py`` (recovery of RESETN)
   * - H10
     - The plan leaves out the guide's criterion for the non-sequential checks and the closing
       figures of decks, core-seconds and gate error per kind.
     - low
     - The guide states the criterion; the closing note gives the figures.
     - the guide's section on constraints
   * - I1
     - SDFHx1's SE rising with D=1 and SI=0 started from IQ equal to SE's old level (0) would
       judge a capture as a glitch and give about 12 ps, where the capture of SI needs 31.25 to
       31.88 ps at 20 ps slews; at 20 ps the cell still stores D.
     - high
     - Every trial starts from the value that the capture edge would store before the pin's edge
       (``Constraints.held``), reads its expected move at that value, and keys its reference by
       pin, level, clock slew and side state; a setup whose edge moves no output fails.
     - ``tests/test_storage_kinds.py::test_scan_enable_is_judged_from_the_clock``,
       ``tests/test_storage_points.py``
   * - I2
     - The gate and the CI points use the trial maker of the tables, so they would agree with a
       wrong criterion, and the kit's rise and fall tables of ICGx2's ENA lie 1.71 to 2.95 ps
       apart at small slews, too close for the 3 ps bound to see a swapped edge.
     - medium
     - Each kind of trial is compared with a hand-written deck at 20 ps slews, where rise and
       fall differ by about 10 ps, SE of SDFHx1 in the state of I1 included. The CI points cover
       each written group of ICGx2 and SDFHx1.
     - ``tests/test_storage_points.py``; ``make fixed``
   * - I3
     - ICGx2's discovery holds the clock events only with IQ equal to ENA|SE, so reading both
       levels of ENA at one fixed IQ finds no event, and the pin would have no side state.
     - medium
     - Where the storage is open before the capture edge, each level is read at the value it
       stores, and a pin that decides the stored value in no state fails.
     - ``tests/test_storage_kinds.py::test_side_states_of_each_pin``
   * - I4
     - A group of all side states of SE's setup would carry about 31.6 ps, where the state D=0,
       SI=1 still works at 20 ps, so a judge that runs the group in that state would find it not
       disturbed 30% short.
     - medium
     - A split check has no group of all its states; the split groups carry their own ``when``,
       and STA applies each conditional check that a case analysis leaves.
     - ``tests/test_storage_kinds.py::test_states_split_just_past_half_the_bound``; signoff on
       the full library
   * - I5
     - Setup and hold of one edge judge the same data edge with opposite demands, and nothing
       checks that their sum is not negative.
     - low
     - The constraint stage fails where the setup and hold of one edge in one side state add to
       less than -0.4 ps.
     - ``tests/test_storage_kinds.py::test_setup_and_hold_just_past_the_window``
   * - I6
     - A trial where the gate must block the pulse gives a whole pulse or none, so its search has
       no figure to steer by and halves.
     - low
     - Not changed. Blocked trials are searched from the predicted bracket as every kind is, and
       the constraint stage records their decks and core-seconds with the other setup and hold
       tables.
     - the ``trials`` and ``kinds`` records of ``constraints.full.json``
   * - I7
     - The passed pulse is held above 90% only until CLK starts to fall, so a pulse that
       collapses between that moment and GCLK's own fall is not seen. No such collapse showed in
       the reviewer's runs, where the pushout set each hold limit.
     - low
     - Not changed. Past the start of CLK's fall, GCLK follows the clock, so the window stops
       where the clock's own edge begins.
     - ``tests/test_storage_kinds.py::test_pulse_droop_after_the_clock_falls_is_not_counted``
   * - I8
     - The plan leaves out the closing steps: the pending rows, ``dont_use`` and the closing
       figures.
     - low
     - The rows go and the cells lose ``dont_use`` once signoff passes on the full library;
       the closing note gives the figures.
     - ``signoff/pending``; ``make signoff-full``
   * - J1
     - The Elmore hand check took R and C from the same ladder that the SPEF and the deck are
       written from, so a ladder with twice the flow's resistance passed every check (hand check
       -1.34%, worst path +3.35%).
     - high
     - The hand value takes R and C from the flow's ``set_wire_rc`` values times the stated
       length alone.
     - ``anark paths`` (hand checks); the guide's section on timed paths
   * - J2
     - ICGx2's CLK to GCLK ``cell_rise`` at 0.6 times its value left the gated path at -9.37%,
       within the bound, because the gate's delay is about a quarter of that path.
     - medium
     - Where the launching clock passes through a cell, its arrival at the register's clock pin
       is held to 10% as well; the same copy then fails at -34.49%. GCLK's fall launches nothing
       in the design and is listed in the report as not timed.
     - ``anark paths`` (the clock row of the gated path)
   * - J3
     - DFFASRHQNx1 entered the gated paths only as a capturing register, so its CLK to QN at
       twice its value passed.
     - medium
     - A fifth gated path is launched by it and captured by a falling-edge flip-flop.
     - ``tests/cases/paths.toml``; ``anark paths``
   * - J4
     - Every clear and preset IOPATH of the written SDF was 0, because OpenSTA leaves those arcs
       out by default.
     - medium
     - Both sessions set ``sta_preset_clear_arcs_enabled``, so the SDF holds their delays and the
       second session reads them back.
     - ``sta/read_design.tcl``
   * - J5
     - OpenSTA's JSON path report prints times to four significant digits whatever ``-digits``
       says, so an arrival past 100 ps was rounded to 0.1 ps, ten times the 0.01 ps of the
       read-back check.
     - medium
     - The paths are read from the text report at four decimals of a ps.
     - ``tests/test_paths.py`` (path reports)
   * - J6
     - The stated paths named instances by the names that Yosys's autoname gives, which hold the
       cell names, so adding a cell to the library broke the case file.
     - medium
     - A path is named by the RTL's nets. Only the gated clock, which the RTL does not name,
       keeps its autoname name in the lengths.
     - ``tests/test_paths.py`` (path pins)
   * - J7
     - With no latch in the library the stage stopped in the netlist reader ("net with no public
       name") before the mapping check could name the missing kind. Yosys had built the latch
       from DFFASRHQNx1's clear and preset.
     - medium
     - The mapping check reads the instances' cells alone, before the nets.
     - ``tests/test_paths_flow.py::test_mapping_without_a_latch_is_a_miss``
   * - J8
     - The report named no run and said ngspice ran when the result came from the run cache.
     - low
     - ``make paths`` passes the commit, and the report says whether the run came from ngspice
       or the cache, and what it does not time.
     - ``reports/paths.md``
   * - J9
     - Any line starting with "ABC: " was allowed, so an ABC error line would have passed.
     - low
     - Only ABC's warning lines are allowed.
     - ``anark/paths/stage.py`` (``ABC_WARNINGS``)
   * - J10
     - The general Elmore function was used by the tests alone.
     - low
     - It moved into the tests.
     - ``tests/test_paths.py``
   * - J11
     - Step comments of the stage began with numbers.
     - low
     - They begin with verbs.
     - ``anark/paths/stage.py``
   * - K1
     - DFFASRHQNx1's trials stored 1 by a SETN pulse, so D's falling setup missed ``anark fixed``
       at bead183 by -4.04 ps (320/320 ps, library of f93a640).
     - high
     - Discovery loads stored values by the clock where it can.
     - ``make fixed``; ``tests/test_discover.py``
