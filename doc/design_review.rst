Design review
=============

Three reviewers who took no part in the plan received the request and the plan, and each hunted one
kind of failure: ordinary operation, limits and errors, and budgets. Their findings are R1 to R12.
A second review of the plan, by reading alone, gave the cases C1 to C5. A third reviewer received
the requests for constraints and for the whole working set, with the changes that the team made
to the plan while building them (hold judged from both stored values, narrow search brackets,
the slowest side state, capacitance states, the clock gate's test pin), and broke them with
simulations on the built netlists. Those findings are D1 to D7. Their figures come from the reviewer's
ngspice runs of 2026-12-19 on the sample build of that day, which still had the four-point
constraint grid, and D3's 20.4 ps from the team's signoff run of 2026-12-19 on the first constraint tables,
whose holds were judged by the glitch rule alone. The table keeps each finding with
its fix and the test or run that covers it. Where the part is not built yet, the
covering test is named as pending, with its row in ``signoff/pending``.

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
     - Sample profile with a 4 by 4 constraint grid, searches started from the neighbouring point,
       short trials from a set state, and ``make bench``.
     - ``make bench`` and ``reports/bench.md``; ``tests/test_constraint.py`` (step count)
   * - R2
     - DHLx1 setup with a wide bracket returns about 363 ps, and hold, removal and a clock gate's
       falling enable have no output edge to time.
     - high
     - Constraints judged by intended outcome: arrival for a change, final value and a 10% glitch
       bound for a hold. A hold is the larger of the limits from both stored values, one where
       the output keeps its value and one where it takes the loaded value and must then stay.
     - ``tests/test_constraint.py`` (limits just past 10%), ``tests/test_hold_point.py``; the
       latch's criterion is pending (``build:constraints``)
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
     - Delay tables keep the slowest side state at every point (``anark.arcs.side_sets``);
       asynchronous arcs and the split by ``when`` are pending (``build:when-arcs``)
   * - R10
     - A flip-flop stored as IQ with "D" differs by truth table from the kit's IQN with "!D".
     - medium
     - Kit comparison by behaviour, and asynchronous timing types from the output's edge.
     - ``tests/test_compare.py``, ``reports/findings.txt``; asynchronous timing types are pending
       (``build:when-arcs``)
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
       edge, ``tests/test_constraint.py``; the latch is pending (``build:constraints``)
   * - C2
     - A wider bound, up to twice the listed one, lets a cell that misses ship.
     - high
     - No bound is widened. A cell, arc or corner whose model misses is left out of the library
       and listed with its measured error. The signoff configuration sets no ``wider`` key.
     - ``signoff/anark.toml``; ``anark liberty`` leaves out a cell whose table misses
   * - C3
     - No run in CI gates recovery, removal, scan or clock-gate constraints.
     - high
     - Anark's constraint gate is to run on fixed points of DFFASRHQNx1, SDFHx1 and ICGx2 in CI.
     - pending (``build:constraints``, and the rows of those cells)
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
       ``tests/test_hold_point.py`` (a hold limit against a separate deck 1 ps either side); signoff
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
       request's 10% arrival rule, measured from the clock edge as C1 asks.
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
     - The split by ``when`` is not built. The asynchronous arcs where the kit shows the spread are
       not written yet.
     - pending (``build:when-arcs``)
