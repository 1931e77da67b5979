User guide
==========

Anark characterises an ASAP7 sequential cell from the kit's extracted netlist. You name the cell,
as the kit spells it, and each stage writes its result under ``build/`` so that you can rerun any
stage alone. Every number in the written Liberty comes from Anark's own ngspice runs on
``build/netlists/CELL.sp``. Signoff writes its own netlist from the kit's ``.sp`` for its runs.

Stages
------

.. list-table::
   :header-rows: 1

   * - Command
     - Reads
     - Writes
   * - ``anark netlist CELL``
     - the kit's ``asap7sc7p5t_28_F.sp`` of the cell's flavour F
     - ``build/netlists/CELL.sp``
   * - ``anark discover CELL``
     - the simulated netlist
     - ``build/cells/CELL/discovery.json``
   * - ``anark arcs CELL``
     - discovery
     - ``build/cells/CELL/arcs.json`` with the confirmation runs
   * - ``anark timing CELL``
     - arcs, the kit's header and index
     - ``build/cells/CELL/tables.json``
   * - ``anark constraints CELL --profile P``
     - discovery
     - ``build/cells/CELL/constraints.P.json``
   * - ``anark gate CELL --profile P``
     - constraints
     - ``build/cells/CELL/gate.P.json``
   * - ``anark liberty CELL --profile P``
     - all of the above
     - ``build/lib/P/cells/CELL.lib``

``make sample`` and ``make lib`` run the stages of every cell of the profile and merge the cells
into ``build/lib/P/asap7sc7p5t_anark_SEQ_RVT_TT.lib``.

The flavour is read from the end of the cell name: ``_R`` for RVT, ``_L`` for LVT and ``_SL`` for
SLVT. Each stage reads that flavour's netlist, SEQ Liberty and LEF, and a command that names cells
of two flavours is refused. The written libraries hold R cells only, since L and SL are not
characterised yet.

Discovery and confirmation
--------------------------

Discovery evaluates the transistors at switch level over every input vector from every reachable
stored state. It gives the clock, the edge, the next state, each output's function and output
stage, and a list of events: each toggle of each input from each state, with the path of vectors
that sets that state from power-up and what every output does. Of the paths to a state, discovery
keeps the one with the fewest vectors that assert a clear or preset pin, and the shortest of
those, so a stored value is loaded by the clock wherever the clock can load it, as it is in use.

Discovery names the storage by Liberty's own groups and the pins by their roles.

.. list-table::
   :header-rows: 1

   * - Storage
     - Found as
     - Written as
   * - flip-flop
     - the stored value takes the earlier data only at one clock change
     - ``ff`` with ``clocked_on`` and ``next_state``
   * - latch
     - the stored value follows the data while the clock is at one level
     - ``latch`` with ``enable`` and ``data_in``
   * - clock gate
     - a latch whose stored value gates the clock at the output
     - ``latch``, ``clock_gating_integrated_cell`` and the ``clock_gate_*_pin`` flags
   * - asynchronous pins
     - inputs that force the stored value whatever the clock does
     - ``clear``, ``preset`` and, where both can be active, ``clear_preset_var1`` and ``var2``
   * - scan mux
     - an input that selects which of two data inputs reaches the loop
     - ``next_state`` such as ``(!SE&D)|(SE&SI)``

The enable and test inputs of a clock gate enter its latch as an OR, so behaviour cannot tell
them apart. There the input named SE, the library's scan-enable name, is taken as the test pin,
and without such a pin discovery refuses the cell.

A port is an output when a path of devices of one type joins it to its supply through stack nets,
which sit on no gate and no port, and the gates along the path can all be on at once. Inverters
are followed back to their inputs for that test, so E and its complement are one net at two
levels. Every other port is an input, which includes an input that reaches only the channels of
pass gates, such as one leg of a transmission-gate mux.

Several inputs can open a storage loop. Where that happens, only an input that can change the
stored value by itself is the clock. An enable that selects between new data and the stored value
opens the master loop of a flip-flop but never moves the stored value, so it is a data pin, and
``next_state`` then reads IQ, as in ``(!E&IQ)|(D&E)``. A latch behind such a mux changes its
stored value from E while it is open, so it is refused (it would need ``enable : "CLK&E"``).

Some loops hold no state. A loop that no net from outside its own devices drives has its stable
states listed at switch level. With exactly one, such as the diode-clamped pairs of the kit's
ICG*DC cells, its nets are held at those values from power-up, as a tie cell's would be. A loop
that stays unknown under every input sequence and reaches no output is set aside. Both kinds are
named under ``set_aside`` in ``discovery.json`` with their nets and devices, and the constant
values where there are some. A loop that stays unknown and reaches an output is refused. An output
driven by several parallel sections whose inputs are equal in every state, as in the ICG*DC cells,
has one stage whose other inputs are listed as ``parallel_nets``.

``anark compare CELL`` replays every discovered event through the kit's Liberty model of the same
cell and compares the outputs, and compares the arc sets by pin, related pin, timing type, sense and
``when``. Each difference is one line, and ``make findings`` gathers them into
``reports/findings.txt``. Because both sides are compared by behaviour, a kit cell that stores IQN
with next state "!D" matches a discovery that stores IQ with "D". In a state with one asynchronous
pin active, the discovered level comes from that pin's role (IQ is 0 under a clear and 1 under a
preset), so a clear and preset swapped in discovery shows as a difference.

Survey of the kit
-----------------

``make survey`` takes every cell of each flavour's kit SEQ Liberty through the netlist stage,
discovery and arc derivation, with no ngspice, and compares each cell with that Liberty. It writes
``reports/survey.md``, one row a cell and a summary of each flavour. CI runs the R flavour alone
(``make survey-r``, into ``build/survey.R.md``). The comparison covers:

.. list-table::
   :header-rows: 1

   * - Part
     - Compared
     - Miss kind
   * - events
     - every vector with each stored value it allows has an event for every pin, except a move into
       a state with clear and preset both active
     - ``events``
   * - behaviour
     - every event replayed through the kit's ``ff``, ``latch`` or ``statetable`` model, as
       ``anark compare`` does
     - ``behaviour``
   * - storage
     - group, clock pin and edge or level, or the kind of clock gate
     - ``storage``
   * - pins
     - clock pins, ``clock_gate_*_pin`` flags, and the asynchronous pins with their active levels
     - ``pins``
   * - arcs
     - delay arcs and checks by pin, related pin, ``timing_type`` and ``timing_sense``
     - ``arcs``

A difference in ``when`` alone is a finding, and so is a kit ``combinational_rise`` or
``combinational_fall`` group that splits one edge of an arc that Anark derives as
``combinational``. Every other difference is a miss, and a cell that discovery refuses is a miss of
kind ``refused``. Each miss must stand on ``signoff/pending`` as ``discovery:CELL:KIND``, and the
survey exits 1 on a miss without its row and on a row whose miss is gone.

``anark arcs`` turns the events into arcs and rejected pairs. A clear or preset pin has one arc
for each output edge that it causes, named by that edge: ``preset`` where the output rises and
``clear`` where it falls, whichever way the pin's role is named. On DFFASRHQNx1, RESETN falling
gives a ``preset`` arc to QN (negative_unate), SETN falling a ``clear`` arc and SETN rising, while
RESETN is low, a ``preset`` arc (both positive_unate). Each arc is confirmed by one
transient in which the output crosses 50% after the discovered edge. Each rejected pair is toggled
in both directions under every side vector and stored state in one deck, and any movement beyond
10% of the swing contradicts it. A contradiction is printed as a ``CONTRADICTED:`` line and the
command exits 1. ``anark confirm CELL --arc CLK:QN`` repeats the runs of one pair.

Delay and slew
--------------

Each point of the kit's index (input slew by load) is one deck that drives both output edges from
a set state. Where an arc responds in more than one side state, such as CLK to QN of a scan
flip-flop with SE at either level, each side state has its own deck and the slowest value is kept
at every point. Inputs are straight ramps whose 10% to 90% time is the slew, and delays run from the
input's 50% point to the output's 50% point. Slews run from 10% to 90%. After the grid is measured,
the midpoints of the intervals on three lines of each axis and the centre of every cell are
measured too. A grid gains the midpoint of the worst interval where interpolation misses by more
than half the bound (2.5% or 1 ps), at most three points per axis. A table that still misses the
full bound leaves its cell out of the library.

A clear or preset arc is measured in each of its side states, one deck a state and point, and
the refinement above runs on every state's own tables. The states are then grouped: taken from the
slowest (largest mean delay) down, a state joins the first group with whose every member its delay
and slew agree within half the bound at every measured point, grid and refinement points alike.
Each group is written as one timing group whose tables hold its slowest member at each point, with
a ``when`` and ``sdf_cond`` over the other inputs that hold on the group's side vectors and on no
other vector. With two groups or more, the arc also keeps a group of all its states, the slowest
at each point, whose ``when`` is that of all its states: none where the arc moves the output from
every side vector, and ``!RESETN`` for SETN rising, so that a case analysis of RESETN high leaves
no SETN rising arc standing. A written table is checked at every refinement point against the
full bound, as the delay tables are.

Constraints
-----------

Setup, hold, recovery, removal, the checks between clear and preset, and minimum pulse width are
found by a bracketed search, judged by the intended outcome of each trial.

.. list-table::
   :header-rows: 1

   * - Check
     - Trial
     - The cell works when
   * - setup
     - data moves to the new value before the active clock edge
     - the output reaches the new value, no more than 10% later after the clock edge than at a
       separation of 500 ps
   * - hold
     - data moves after the active clock edge, from both stored values
     - where the output keeps its value, any glitch stays within 10% of the swing; where it takes
       the loaded value, it arrives no more than 10% late and then stays within 10% of its rail.
       The limit is the larger of the two
   * - min_pulse_width
     - a clock pulse loads new data of either value
     - the output reaches the new value, no more than 10% later after the active edge than with a
       wide pulse
   * - recovery
     - a clear or preset pin is released before the active clock edge, with the data at the value
       that the edge loads against the forced one
     - the output reaches the clocked value, no more than 10% later after the clock edge than the
       same capture with the data settled 500 ps before it
   * - removal
     - the same pin released after the active clock edge
     - the output keeps the forced value, and any glitch stays within 10% of the swing
   * - min_pulse_width of a clear or preset pin
     - a pulse asserts the pin while the cell stores the other value, with the data at that value
       too, at each clock level
     - the output reaches the forced value, no more than 10% later after the pulse's leading edge
       than after a 500 ps pulse, and stays within 10% of that rail from the moment it first gets
       there until 300 ps after the pulse ends
   * - non_seq_setup and non_seq_hold
     - clear and preset asserted together at each clock level, then released in the order below
     - as the table below gives

Clear and preset asserted together leave the output where the dominant pin puts it. On
DFFASRHQNx1 SETN dominates, so QN is low. Releasing SETN first hands the cell to RESETN, and QN
rises; releasing RESETN first leaves QN low. A non-sequential setup of P against R releases P
before R, and a hold releases P after R. Each check's outcome is read from discovery, as the move,
or none, of releasing the first pin alone while the other is still asserted, and discovery must
also show that releasing the second pin after it moves nothing, or the stage fails. A move is
timed from the first pin's release and compared with that pin released while the other stays
asserted for 500 ps.

.. list-table::
   :header-rows: 1

   * - Check (P against R)
     - Released first
     - The cell works when
   * - non_seq_setup of RESETN against SETN
     - RESETN
     - QN keeps its low value, any glitch within 10% of the swing
   * - non_seq_hold of RESETN against SETN
     - SETN
     - QN rises, no more than 10% later after SETN's release than with RESETN held 500 ps longer
   * - non_seq_setup of SETN against RESETN
     - SETN
     - the same as the hold of RESETN against SETN, with the axes swapped
   * - non_seq_hold of SETN against RESETN
     - RESETN
     - the same as the setup of RESETN against SETN, with the axes swapped

Index 1 of each table is the slew of the constrained pin P, and index 2 that of the related pin R.
Recovery, removal and the non-sequential checks are written as ``rise_constraint``, the releasing
edge of an active-low pin, and the pulse widths of RESETN and SETN as ``fall_constraint``, the
edge that starts a low pulse. In these trials all other inputs are held: a clear or preset pin
that the check does not name is released, and D stands at the value given above. Recovery and
removal have one clock level, low before its rising edge. Pulse widths and the non-sequential
checks are searched with the clock low and settled with it high, as a hold is settled with its
second stored value, so each written limit is the larger of the two levels. The clock moves these
limits by up to about 20 ps (the non-sequential window at 20 ps slews in the design review of this
work, finding H7), and D by about 1 ps.

Three pairs of tables must agree, and the constraint stage fails where they do not. A non_seq_setup
of P against R and a non_seq_hold of R against P judge one trial with the axes swapped, so at each
pair of slews their limits agree within 0.5 ps, the resolution of two searches. Recovery and
removal of one pin cannot both work at one release time, so their sum is never negative. The
setup and hold of one edge in one side state cannot both work at one data time either, so their
sum is never below -0.4 ps.

The arrival of a trial that changes the output is compared with the clock-to-output arrival of
the same capture (the same loaded value and clock slew) with the data settled 500 ps before the
clock edge. A data edge that far from the clock edge does not reach the output, so this reference
is run once for each loaded value and clock slew and serves setup, hold and pulse width alike. On
DFFHQNx2 at a 20 ps clock slew, the shared reference lies within 0.05 ps of the same capture's
own deck at a 320 ps data slew and of a wide pulse of either level (the test of shared references
in ``make test``).

Each trial also gives a figure where the output's shape allows one: the pushout over its 10%
bound where the output changes, and the largest excursion over its 10% bound where it keeps its
value. A trial works at a figure of 1 or less. An output that never switches, or ends at the wrong
rail, gives no figure.

Both ends of the bracket are simulated first. Where both ends agree, the bracket moves past the
agreeing end, twice as wide each time and at the third move to the end of the full bracket
(-250 ps to 450 ps, and for a pulse 1 ps to the larger of 500 ps, the width of the reference
pulse, and 2.5 times the slew plus the delay that a wide pulse launches, the clock-to-output delay
for the clock's pulses and the larger of the two clock levels' delays to the forced value for a
clear or preset pulse). The 500 ps reaches the open pulse of a latch or clock gate, which must
carry its data into the latch and so can outlast the clock's own delay to the output.
The search fails when both ends of the full bracket agree, and when a lower value works and a
higher one does not. Each step then places its trial as follows.

.. list-table::
   :header-rows: 1

   * - Figures known
     - Trial
   * - both ends and a third point
     - a pair 0.096 ps either side of the inverse quadratic estimate of figure 1, on the logarithm
       of the figure
   * - both ends
     - the regula falsi estimate on the same scale, with an end kept twice in a row counted at
       half its weight (the Illinois rule)
   * - two passing values, none on the failing side
     - the secant through them, where both figures exceed 0.1 and it falls inside the bracket
   * - otherwise
     - the midpoint

An estimate within 0.19 ps of an end is tried 0.19 ps from that end, so that a right estimate
closes the bracket. The step halves instead where two model steps in a row did not halve the
bracket, and where the steps left are just enough for halving to reach 0.2 ps. A search stops at
0.2 ps, and one that is still wider after 12 steps fails.

The first point of a two-axis table starts from -30 ps to 50 ps, and the first pulse point from a
quarter of that delay to all of it. Every other point starts from a bracket
around the limit that its measured neighbours predict. Inside the grid, the three neighbours give
a parallelogram, corrected by the twist of the neighbouring cells, scaled to this cell's step in
the square root of the slew. Along an edge, the limits before it are extended straight in the
square root of the slew. The half-widths were set from the limits of the sample build at commit
3561149 and from deck counts of trial runs on the two sample flip-flops: 0.5 ps plus 0.4% of the
slew step inside the grid, and 0 to 3 ps plus 1% to 15% of the slew step along an edge and for
pulses, widest at the second step of an edge.

A hold is searched with the clock loading the other value. The trial in which the output keeps its
value is run once at that limit, and searched upward only where it fails there. A pulse width is
searched on the data value that bound at the slew before (D=1 at the first slew), and the other
value is run once at that limit and searched upward only where it fails there. A clear or preset
pulse width and a non-sequential check are searched the same way over the two clock levels,
starting with the clock low and then at the level that bound at the point before. Both orders give the
larger of the two limits to within 0.2 ps, as long as each trial's outcome changes once with the
separation, which is the search's own premise.

Latches, clock gates and scan flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A latch or clock gate captures on its closing edge, so its setup and hold are written against
that edge: ``setup_falling`` and ``hold_falling`` for DHLx1, which is open while CLK is high, and
``setup_rising`` and ``hold_rising`` for ICGx2, whose latch is open while CLK is low. Every trial
starts at the clock level before the capture edge, with the storage open, so the stored value is
the data. A latch or gate hold therefore has one trial, not the two stored values of a
flip-flop's hold.

.. list-table::
   :header-rows: 1

   * - Check
     - Trial
     - The cell works when
   * - setup of a latch
     - D moves while the latch is open, separation before the closing edge
     - Q reaches the new value, no more than 10% later after D's edge than with D 500 ps ahead,
       which is the D to Q delay while open at the point's D slew
   * - hold of a latch
     - D moves after the closing edge
     - Q keeps the stored value, any glitch within 10% of the swing
   * - setup and hold of a clock gate, where the edge enables the gate (ENA rising before CLK,
       ENA falling after it)
     - one CLK pulse, high for 200 ps beyond its ramp
     - GCLK crosses 50% no more than 10% later after CLK's rise than with ENA 500 ps away, and
       stays above 90% of the supply from its own 90% crossing until CLK starts to fall
   * - setup and hold of a clock gate, where the edge disables the gate
     - the same pulse
     - GCLK stays within 10% of its low rail for the whole trial
   * - min_pulse_width of a latch
     - CLK opens the latch for the pulse's width, with D at the other value than stored
     - Q reaches D, no more than 10% later after the opening edge than with a 500 ps pulse
   * - min_pulse_width of a clock gate, low pulse
     - CLK low opens the latch for the width, with ENA at the other value than stored
     - GCLK rises at the trailing edge in time (ENA 1), or falls at the leading edge and does not
       rise again (ENA 0)
   * - min_pulse_width of a clock gate, high pulse
     - CLK high for the width with the gate enabled
     - GCLK reaches 90% of the supply, and crosses 50% no more than 10% later after CLK's rise
       than with a 500 ps pulse

The droop of a passed GCLK pulse is counted from its peak and gives the trial's figure with the
pushout, so that the search can steer where ENA cuts the pulse short. A trial that blocks the
pulse gives either a whole pulse or none, so its figure is the glitch and its search mostly
halves.

Each constrained pin is measured in the side states that let it decide the stored value: where the
capture edge moves the output differently for its two levels, or where its own edge moves the
output while the storage is open. The state is the level of every other constrained pin.

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - Side states
   * - SDFHx1 D
     - SE=0 with SI=0 and with SI=1
   * - SDFHx1 SI
     - SE=1 with D=0 and with D=1
   * - SDFHx1 SE
     - D=1 with SI=0, and D=0 with SI=1
   * - ICGx2 ENA and SE
     - the other pin at 0
   * - DHLx1 D
     - the one state

A flip-flop's trial starts storing the value that the clock edge would load before the pin's edge,
so SE rising with D=1 and SI=0 starts at IQ=1 and must bring QN up. Each state is searched as a
table of its own. The states of a pin and check are then grouped from the largest down, and a
state joins a group only where it lies within 1.5 ps, half the gate's bound, of every member at
every grid point. Each group is written as one timing group holding its largest member, under a
``when`` and ``sdf_cond`` minimised over the other constrained pins, such as ``!SE`` for D where
both SI states agree. Unlike a split delay arc, a split check has no group of all its states,
because STA applies every conditional check that a case analysis leaves, and such a group would
claim the slowest state's limit in the faster ones.

Each trial reaches its state by the discovered path, so a flip-flop's stored value is loaded by
a capture edge wherever the clock can load it, and set by a clear or preset pin only in a trial
that starts with that pin asserted. Each trial stops 300 ps after its last input edge. Every
output is loaded with the first load of the cell's clock-to-output index in the kit's Liberty, and
the written constraints apply at that load. A pulse narrower than its own ramps is drawn as a
clipped triangle. The sample profile uses 5, 20, 80, 200 and 320 ps on both axes. The point at
200 ps is the midpoint of the last interval, because hold bends most there. The full profile uses
the kit's constraint index. Limits are written to 0.01 ps, since the search resolves 0.2 ps.

The constraint gate interpolates each setup, hold, recovery, removal and non-sequential table at
the slew pairs (12, 30), (60, 120), (140, 260) and (250, 250) ps, and each pulse width table of a
clear or preset pin at 12, 60, 140 and 250 ps, and searches each of them directly by the same
criterion and at the same clock levels, from a 10 ps bracket around the table's value that widens
as above where its ends agree. A check written in groups of side states is judged group by group,
each point searched in every state of its group and the largest limit kept. A difference over 3 ps
fails the gate, which leaves the cell out of the library and fails ``make``. The clock's pulse
width is not gated.

DFFASRHQNx1, ICGx2 and SDFHx1 are not sample cells, so ``make check`` runs ``make fixed``:
``anark fixed CELL --library lib/asap7sc7p5t_anark_SEQ_RVT_TT.lib`` reads fixed points of the
committed full library (the list is ``FIXED_POINTS`` in ``anark/timing/fixed.py``), searches
each directly as the gate does, and exits 1 when one lies more than 3 ps from its table.
DFFASRHQNx1 has one point of each check of each pin at the gate's own slew pairs, and one more of
D's falling setup on the grid's last pair (320, 320) ps, where the way the stored 1 is reached
moves the limit most. ICGx2 and SDFHx1 have one point of each written group and constraint edge,
also at the gate's pairs. A point of a check written in groups names its group's ``when``, and its
search covers that group's side states.

Liberty
-------

``anark liberty`` writes the cell from its discovery, not from the tables. It derives the cell's
delay arcs and the checks that its storage asks for, and looks up each one's tables.

.. list-table::
   :header-rows: 1

   * - Written item
     - Derived from discovery
     - Table looked up by
   * - delay and slew
     - every arc, with its timing_type and timing_sense
     - related pin, pin, timing_type and output edge (``cell_rise`` and ``rise_transition`` for a
       rising output); a clear or preset arc gives one timing group for each of its ``when``
       groups
   * - setup and hold
     - every input but the clock and the asynchronous pins, against the capture edge (a latch's
       closing edge)
     - pin, related pin, timing_type and constraint edge; a pin measured in several side states
       gives one timing group for each group of states, with its ``when``
   * - recovery, removal and min_pulse_width of an asynchronous pin
     - every clear and preset pin, on its releasing edge and its active pulse
     - the same
   * - non_seq_setup and non_seq_hold
     - each pair of clear and preset pins
     - the same
   * - min_pulse_width of the clock
     - a latch's open pulse, both pulses of a flip-flop and of a clock gate
     - the same

A derived arc or check with no table is written as missing. The cell then carries
``dont_use : true`` and one comment line per missing item, and the stage still exits 0, because
the planted discovery faults rebuild the Liberty over the built tables and must build. A table
that no derived arc asks for is not written, and a line names it. The timing stage itself refuses
an ``arcs.json`` that differs from what discovery derives, or that holds a claim ngspice
contradicted.

Each input pin's ``max_transition`` is the largest input slew of any table measured for it, as the
constrained or related pin. A pin with no such table was driven only by the 40 ps ramp of the
capacitance run, and gets 40 ps. The library's ``default_max_transition`` is the largest of the
cell's limits in a cell's own file, and the least of the cells' values in the merged library.

A cell stays out of the library when a delay table still misses its bound after refinement, and
the stage prints each miss. A constraint gate miss fails the gate stage, so make stops there.

Timed paths
-----------

``make paths`` checks that the written library works in a flow. It maps the small design of
``tests/cases/paths.v`` with Yosys, writes the design's SPEF, times it with OpenSTA and writes
SDF, and simulates the whole design at transistor level in ngspice. ``anark paths`` does the work,
with ``synth/map.tcl`` for Yosys and the Tcl in ``sta/`` for OpenSTA.

The design holds flip-flops on both clock edges, a latch, a register behind a clock gate and a
register with an asynchronous reset, with a little logic on its inputs and outputs.
``tests/cases/paths.toml`` states the cell kinds that the mapping must use, each net's length,
the paths to time and the inputs of the transistor-level run, and ``tests/cases/paths.sdc``
states the clock, the input transition and the output load. A path is named by two nets of the
RTL: the register that drives the first launches, and the register that drives the second
captures at its pin on the first. A path may instead end at an output port, and such a path,
through the kit's cells, is reported and not gated.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Fails on
   * - clock gates, flip-flops and latches (``clockgate``, ``dfflibmap``) onto Anark's library,
       logic (``abc``) onto the kit's SIMPLE and INVBUF libraries
     - Yosys
     - a Yosys error or warning (ABC's warnings on the kit's libraries aside), a Yosys cell left
       unmapped, a kind of ``paths.toml`` with no instance
   * - SPEF, one RC ladder a net
     - Anark
     - a net with no stated length, or a stated net that the mapping lacks
   * - timing with the SPEF, SDF written
     - OpenSTA
     - any warning or error
   * - SDF read back in a second session
     - OpenSTA
     - any warning or error, or a path arrival that differs from the first session's by more
       than 0.01 ps
   * - one cell delay of the SDF against its Liberty table, one wire delay against Elmore
     - Anark
     - more than 2% apart
   * - each gated path against ngspice, both endpoint edges
     - ngspice
     - more than 10% apart

Each net is a line from its driver through its sinks in name order, with the length shared
equally between the spans and cut into segments of at most 2 um. Resistance and capacitance per
micrometre are the flow's ``set_wire_rc`` values in the platform's ``setRC.tcl``: ``-clock`` for
the nets of ``[clock]`` and ``-signal`` for the others. The SPEF leaves out pin capacitance.

The hand checks take the first gated path's launching flip-flop. Its clock to output delay in the
SDF must match the library's ``cell_rise`` and ``cell_fall``, interpolated at the input slew and
load at which OpenSTA looked them up (``report_dcalc``). Its output net's delay in the SDF must
match R (C / 2 + Cpin), the Elmore delay of a distributed line, where R and C are the flow's values
times the stated length and Cpin is the sink's capacitance in the library. Because every segment
carries half its capacitance at each end, the ladder has that Elmore delay for any count of
segments. A wrong SPEF resistance therefore fails this check, whichever way the SPEF got it.

The transistor-level run includes the kit's netlist of every cell of the mapped design, the SPEF's
ladders as resistors and capacitors, and the SDC's clock. The other inputs are held high or low or
toggled at each falling clock edge, so that every register toggles once a cycle. A path's arrival
runs from the launching clock edge at the clock port to the endpoint's 50% crossing, in OpenSTA
(with propagated clocks) and in ngspice alike. The last two launches before the final cycle are
measured, one for each endpoint edge. Where the launching clock passes through a cell, as through
the clock gate, its arrival at the register's clock pin is held to 10% as well, because the gate's
delay is too small a share of the whole path to be judged by it. OpenSTA times the clear and preset
arcs (``sta_preset_clear_arcs_enabled``), so that the SDF holds their delays, but no path runs
through them. The clock gate's falling GCLK launches nothing in the design and is not timed.

In CI the sample has no clock gate and no flip-flop with a reset, so ``make paths`` maps onto the
sample just built together with the committed full library's cells that the sample lacks, and
prints which cells came from where. ``make paths-full`` maps onto the full library alone, under
``build/full/``. Each writes ``report.md`` beside its SPEF and SDF under ``paths/``.

Three details of the tools shape the files. Yosys's SCL cache is off (``libcache -scl
-disable``), so that no merged library is kept in the user's temp folder, and abc then refuses the
kit's libraries with INVBUF first, so SIMPLE is read first. OpenSTA reads back an SDF ``COND``
only when the condition does not begin with a parenthesis, so Anark writes ``sdf_cond`` with none
(``~CLK & SETN``, since ``&`` binds before ``|``). The kit's SIMPLE library makes OpenSTA warn of
timing groups related to output pins (message 1212). The flow's ``liberty_suppressions.tcl``
suppresses that message too, and the sessions suppress it only while they read the kit's
libraries.

Planted faults
--------------

Signoff plants each fault of ``signoff/anark.toml`` in a copy of the project. The patches in
``tests/faults/`` damage discovery, and their builds (``make relib`` or ``make rediscover``)
rerun discovery and the Liberty writer over the copy's built tables without a new
characterisation.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - polarity
     - clock edges named by the level they leave
     - signoff's logic check on DFFLQNx1's QN
   * - polarity_confirm
     - the same
     - ``make confirm CELL=DFFLQNx1_ASAP7_75t_R ARC=CLK:QN``, which prints ``CONTRADICTED``
   * - qn_sense
     - the output function read before the output inverter
     - signoff's logic check on DFFHQNx2's QN
   * - latch_edge
     - a transparent latch marked as a flip-flop on its opening edge
     - signoff's logic check on DHLx1's Q

Capacitance
-----------

An input's capacitance is the charge that its source delivers over a 40 ps ramp and the 150 ps
after it, divided by the swing. It is measured at every discovered toggle of the pin, with the
outputs moving or not, and rise and fall capacitance are the largest over those states.
``capacitance`` is the larger of the two.

Budget
------

``make bench`` writes ``reports/bench.md``: decks, cache hits and core-seconds of each table kind
of each sample cell, as the stages counted them, and the speed-up of the workers over one worker
on a fixed set of delay decks.
