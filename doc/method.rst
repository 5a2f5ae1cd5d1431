=======================
faceff characterisation
=======================

1. Flow
=======

faceff reads each kit's Liberty header and cell functions, converts the cell's kit CDL into
an ngspice subcircuit, runs the sweeps below in ngspice and writes one Liberty file per
library and corner. Every table number in that file comes from these runs. The kit's tables
are read only by signoff's reference check.

The kit inputs are listed in the table below.

========================  ==========================================  ==========================================
input                     hd                                          hdll
========================  ==========================================  ==========================================
transistor netlist        ``sky130_fd_sc_hd.cdl``, converted          ``sky130_fd_sc_hdll.cdl``, converted
Liberty header, function  ``sky130_fd_sc_hd__CORNER.lib``              ``sky130_fd_sc_hdll__CORNER.lib.gz``
cell area                 ``sky130_fd_sc_hd.lef``                     ``sky130_fd_sc_hdll_merged.lef``
device models             ``libs.tech/combined/sky130.lib.spice``,    same
                          section of the corner (tt)
========================  ==========================================  ==========================================

Both libraries are simulated from their kit CDL, converted the same way. Each ``M`` device
becomes an ``X`` instance of its ``sky130_fd_pr__`` model, and the stress parameters sa, sb
and sd are kept with sizes in the kit's microns. The CDL fields topography, area and perim are
dropped, because they are not parameters of the device models, so every device keeps the
models' drain and source area and perimeter of zero (ad, as, pd and ps).
The hd kit also ships a SPICE form, which has no stress parameters. The stress effect is not
a uniform scale: it speeds one output edge of hd inv_1 and slows the other, so a twin
comparison between one library's SPICE form and the other's CDL would carry an artefact of
the netlist form in every arc. The delays are given in the design review table (L1). The hd
SPICE form is read only by one check, which shows that the converted hd CDL with sa, sb and sd
removed gives the SPICE form's delays
(``tests/test_measurements.py::test_hd_cdl_without_stress_parameters_equals_spice_form``).

The form also moves the comparison with the kit's tables. Judged by ``signoff run
signoff/hd.toml`` on 2026-12-20, the hd sample built from the SPICE form (a clone of e66fd8e,
``make sample JOBS=4``) had a reference median of 7.48% of 4684 entries and a worst arcs item of
1.21% (4.87 ps, a21oi_1 slew A1-Y fall). The sample of 2ef73ab, built from the CDL, has 8.63% of
3588 entries and 1.79% (1.35 ps, nand2_1 slew A-Y rise). The worst arcs item is the distance from
the table value to the nearest ngspice value that signoff lists.

signoff simulates the kit SPICE form of a kind-models library unless ``[library] schematic``
names another netlist. Both ``signoff/hd.toml`` and ``signoff/hdll.toml`` name the kit CDL,
so signoff converts and simulates the same form that faceff characterises.

2. Decks and runs
=================

Decks are templates under ``faceff/decks/``, installed as package data, with ``{{field}}``
placeholders. A deck holds many points of one cell, related pin, side state and output edge.
Each point is a ``tran`` in the control block followed by its measures and an ``echo`` of a
``FACEFF`` tag with every value, and the block ends with ``quit``. A run fails on a non-zero
exit, an error line, a failed measure, a tag without all of its values, a value that is not a
finite number (``nan``, ``inf``), a tag printed twice or a tag that was not expected. The
failure reaches the caller as an exception and never as a value.

Every run is one ngspice process with one thread in its worker's own folder under
``build/runs/``, which also holds the ``.spiceinit`` (``ngbehavior=hsa``, which the sky130
models are written for). The ``.lib`` section of the model file is expanded into its include
lines, because ngspice took 9.4 s to read ``.lib sky130.lib.spice tt`` and 0.46 s to read the
same section's include lines (each timed on 2026-12-20 with ``ngspice -b`` on an hd inv_1 deck
that ran no analysis).

The measures of a deck are cached as one JSON entry, named by a SHA-256 of the deck's name
and points, the ``.spiceinit``, the ngspice version and the deck text. In that text every
included file is replaced by a digest of its content and of the files it includes, at any
depth. No path enters the key, so a moved clone or kit keeps its cache, while a model file
edited in place, at whatever depth, does not. Each entry carries a SHA-256 of its own
content. It is answered from only when that checksum, its deck name and key, and its points
and measures (finite numbers) all agree. An entry that fails this check is named, moved to
``build/cache/damaged/``, and its deck is run again.

The first failed run of a batch stops the batch. Decks not yet started are dropped, running
ngspice processes are killed, and the failure is raised at once with the path of the run's
log and its first error lines. Decks that finished stay cached. The deck and log of a failed
run stay in the worker's folder, while those of a run that succeeded are removed once its
measures are cached. A build holds a lock on its build folder, and a second build into the
same folder is refused while the first runs.

Each point sets its own stop time and step from an estimate of its output edge (the
transition per unit load found by the max_capacitance search). The step is a fortieth of the
estimated edge time, between 0.05 ps and 5 ps. When the output has not settled within 5% of
the rail at the stop time, the deck runs the point again with four times the stop time, at
most four times in all. A point that still has not settled prints an error line, and its run
fails naming the point.

Every run is bounded by counts and never by seconds. The last and longest run of a point
may take at most 500,000 steps of its stop time over its step, which is checked when the deck
is written. Over the 408 decks of the sample build (four cells, hd and hdll), written at
d1e0ac7 on 2026-12-20 without running ngspice, the longest such run is 130,688 steps (the last retry of
a clkbuf_8 arc point at 10.21 ns over 5 ps), so the bound leaves about four times that. The
grid takes at most 17 points an axis and 68 refinement rounds, and the max_capacitance search
at most 20 loads a state and edge. Running out of any of these fails by name. ngspice 45
warns that ``itl5``, the transient iteration limit, is unsupported, and no other documented
option bounds its accepted time points, so these bounds are faceff's own.

The options are ``method=gear reltol=1e-4``. At five hd inv_1 points per edge, from 10 ps to
1.5 ns table slews and 0.5 fF to 50 fF, these options with the step rule above stay within
0.5% or 0.1 ps of a run with a 0.05 ps step and ``reltol=1e-6``
(``tests/test_measurements.py::test_step_rule_agrees_with_a_fine_run``). In that test's run
of 2026-12-20 on the CDL form of hd inv_1, the largest difference was 0.584 ps, 0.66 of the
0.5% or 0.1 ps bound.

3. NLDM tables
==============

3.1 Input ramp and measures
---------------------------

The input is a straight ramp whose time between the library's slew thresholds equals the
index value times slew_derate_from_library, so its full swing lasts ``slew x derate / 0.6``
with 20/80 thresholds. It starts at 10 ps. The side inputs are held at the rails of the side
state. Delay runs from the input threshold crossing to the output threshold crossing (50% in
both kits). The written transition is the time between the output's slew thresholds divided
by the derate. The header values that these use are listed below.

=========================  =====  ======
header value               hd     hdll
=========================  =====  ======
slew_derate_from_library   1.0    0.75
slew thresholds            20/80  20/80
delay thresholds           50     50
default_max_transition     1.5    1.5
=========================  =====  ======

3.2 Grid
--------

index_1 starts with 8 points from 10 ps to default_max_transition in geometric steps, and
index_2 with 8 points from 0.5 fF to the cell's max_capacitance, also geometric. Every state
and both edges of one related pin share one grid. Each round simulates the midpoint of every
interval of each axis at every point of the other axis. An interval whose midpoint misses the
linear value of its ends by more than 2% or 0.5 ps, whichever is larger, in delay or
transition of any state and edge gains its midpoint. For hd, the slowest-state surface that is
written is checked as well. An axis stops at 17 points, and when fewer places are left than
intervals that miss, the worst intervals are taken first. Refinement ends when a round adds
no point.

The plan started the slew axis denser toward the slow end. On hd a21oi_1 B1 (three states, two
edges) that start took 130 decks and 260 CPU seconds, against 112 decks and 228 CPU seconds from
the geometric start, because the refinement added most points back at the fast end. Both ended
within 2% or 0.5 ps. The figures come from two builds of that pin alone with eight workers at
f8d6941 on 2026-12-20, which differed only in the start grid.

After the last round the worst midpoint miss of each state and edge is kept, and for hd also
that of each written slowest-state table. A state that misses 5% or 2 ps is left out of the
written Liberty (hdll), or takes its whole merged group with it (hd), and so does an hd table
that misses. Each must stand on ``signoff/pending`` under ``CELL/CORNER/STATE`` with its error.
``faceff pending`` fails when such a state has no row, when a row names an accuracy gate
(an ``arcs`` or ``reference`` check, in any case), when a key is neither signoff's
``NAME:CHECK[:ITEM]`` nor ``CELL/CORNER/STATE``, and when the build folder holds no readable
build report with a ``left_out`` list.

3.3 max_capacitance
-------------------

max_capacitance is the load at which the output transition reaches default_max_transition
with the slowest input (default_max_transition), taken over every state and both edges. The
search for every state and edge of a cell runs inside one deck. It measures the transition at
10 fF and 100 fF and then steps by the secant until the transition is within 0.1% of the
limit, with a count limit of 20 steps. A search that does not converge fails.

3.4 Input pin capacitance
-------------------------

Input capacitance is the charge that the input source delivers into the pin during the input
transition, divided by the supply voltage. The charge is integrated from the start to the end
of the input ramp only. Charge that arrives after the edge, while the output settles, is
Miller charge that a delay calculator does not see on the input net, and integrating to the
end of the settle would make the rise and fall values equal by construction.

The measurement is made for a rising and a falling input under every side state of the pin,
with the output switching. The conditions are listed below.

=========================  ============================================================
condition                  value
=========================  ============================================================
input edge                 straight ramp, 100 ps between the slew thresholds in both
                           libraries (167 ps full swing with 20/80 thresholds)
output load                0.5 fF
integration window         the input ramp, from its first to its last point
=========================  ============================================================

rise_capacitance and fall_capacitance are the largest values over the states of that input
edge, and ``capacitance`` is their mean, as the kits write it. A charge of the wrong sign for
its edge fails the run. The build report beside each Liberty file gives every state's value.

The written values of a21oi_1 B1 in the sample of 2ef73ab are listed below in fF, beside the
kit's. The hd fall values of its three states are 1.971, 1.869 and 1.721 fF, where integration
to the end of the settle gave one value to every state and edge (2.057 fF in the sample of
e66fd8e).

=======  ==================  ==================  ==================
library  rise_capacitance    fall_capacitance    capacitance
=======  ==================  ==================  ==================
hd       2.081 (kit 2.477)   1.971 (kit 2.169)   2.026 (kit 2.323)
hdll     2.253 (kit 2.548)   2.061 (kit 2.177)   2.157 (kit 2.362)
=======  ==================  ==================  ==================

3.5 Three-state arcs
--------------------

A three-state output such as Z of ebufn_2 (``function : "(A)"``, ``three_state : "(TE_B)"``)
is driven from A while TE_B is low and floats while TE_B is high. Its states are derived from
the function and the three_state attribute of the kit cell, and those of ebufn_2 are listed in
the table below.

========================  ========================  ==============  =========  ================
state                     timing_type               timing_sense    TE_B       Z
========================  ========================  ==============  =========  ================
A-Z@TE_B0                 combinational             positive_unate  held low   both edges
TE_B-Z@A1_enable_rise     three_state_enable_rise   negative_unate  falls      0 to 1
TE_B-Z@A0_enable_fall     three_state_enable_fall   negative_unate  falls      1 to 0
TE_B-Z@A0_disable_rise    three_state_disable_rise  positive_unate  rises      0 to floating
TE_B-Z@A1_disable_fall    three_state_disable_fall  positive_unate  rises      1 to floating
========================  ========================  ==============  =========  ================

Each three-state state has one output edge. Its timing_sense ties the edge of TE_B to the
enable or the release, whichever way Z then moves, so TE_B falls in every enable run and rises
in every disable run. The TE_B states share one grid, which is refined by the rule of section
3.2, and only the delay of a disable state is judged there. The max_capacitance search runs on
the combinational states alone, and an enable point sets its window from the slowest
combinational drive of its output edge.

3.5.1 Enable arcs
~~~~~~~~~~~~~~~~~

Z starts at the rail opposite to the level that A drives it to, which is also the start that
signoff's arcs check simulates. The deck holds Z at that rail with ``.ic`` while TE_B is high.
ngspice applies ``.ic`` to the operating point only, so Z floats on its load from the first
time point until the driver turns on. Delay and transition are then measured as for a
combinational arc (section 3.1).

3.5.2 Disable arcs
~~~~~~~~~~~~~~~~~~

When TE_B rises, the driver lets go of Z and a pull resistor moves Z toward the other rail.
The conditions are listed in the table below.

=================  ============================================================================
condition          value
=================  ============================================================================
pull resistor      50 kohm from Z to the supply (disable_rise) or to ground (disable_fall)
driven level       Z at the operating point, with TE_B low and the resistor in place
delay              from TE_B at its input threshold to Z having moved 10% of the supply (0.18 V
                   at tt) from the driven level toward the pull rail
run length         the ramp and three release times, where a release time is 20 ps plus
                   R C ln(1 / 0.9), run again four times longer while Z has not moved by 10%
transition         none, written as a scalar 0
=================  ============================================================================

The pull-up of ebufn_2 is two hvt PMOS devices in series and is the weaker side of the
driver. At tt it holds Z at 1.42 V (hdll) and 1.45 V (hd) against 20 kohm, about 20% below
the supply, and at 1.647 V and 1.659 V against 50 kohm
(``tests/test_measurements.py::test_drivers_hold_z_within_ten_percent_from_fifty_kohm``).
50 kohm is the smallest value of the 1, 2, 5 series at which both drivers keep Z within 10%
of its rail, so a disable run starts from a driven output rather than from a contest between
driver and resistor. A larger resistor would only lengthen the R C part of the delay, which
grows by 5.4 ps (disable_rise) to 5.8 ps (disable_fall) per fF of load at 50 kohm, as
printed by ``tests/test_measurements.py::test_disable_delay_equals_a_hand_written_deck`` in
its runs of 2026-12-20.

The 10% is counted from the driven level, so the drop that the resistor causes there does not
enter the delay. It keeps the R C part near 0.11 R C, a sixth of the 0.69 R C of a 50% point,
so the table follows the release of the cell more than the resistor. A smaller share would be
reached during the TE_B ramp itself, because the pull-up that TE_B gates weakens as TE_B
rises. Even at 10% the disable_fall delay is negative at slow TE_B edges and light loads, since
Z has sagged by 0.18 V before TE_B reaches its threshold. In the full build of the
``make report`` run at 2ca6cd9 (``reports/characterisation.md``) it is -251 ps in hd and
-203 ps in hdll at 1.5 ns and 0.5 fF.

A released output floats, so a disable arc has no output transition. Both kits write that
transition as a scalar table of 0, which OpenSTA and signoff read, and faceff writes the same
(``rise_transition ("scalar") { values ("0.000000"); }``).

3.5.3 Output capacitance
~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance of Z is taken with the driver off (TE_B high) by the charge-over-swing method
of section 3.4. A source drives Z through the ramp of section 3.4 under each level of A, for
a rising and a falling edge, and no load is placed. The rise and fall values are the largest
over the A states. The kits write only ``capacitance`` on a three-state output, and faceff
writes the mean of the two values there. A driver that is on pulls against the source at one
rail or the other, so a run in which the source carries more than 1 uA at its first or its
last point fails. With TE_B low, a run of hd draws between 0.1 and 1 mA there
(``tests/test_measurements.py::test_output_capacitance_run_with_the_driver_on_fails``). With
the driver off, no run of the full build reached the limit.

OpenSTA adds the capacitance of a driving pin to the load of its net, so it looks the Z tables
up about 3 fF heavier than faceff simulated them, because faceff indexes them by the external
load, as signoff's arcs check simulates them. Both kits instead start the Z index_2 at 0.5 fF
plus the Z capacitance. This stays open, as the row ``faceff:cells:ebufn_2_z_load`` of
``signoff/pending``.

TE_B's own input capacitance is measured under the enable states (A = 1 and A = 0). After
either edge of TE_B, Z must end at its enabled level, to which it is driven after a fall and
at which it floats after a rise.

3.5.4 Bad input
~~~~~~~~~~~~~~~

The cases below are errors of their arc and never give a value.

=====================================================  ========================================
case                                                   how it fails
=====================================================  ========================================
enable under a side state that does not switch Z       the point does not settle in 4 runs
disable under a side state that does not drive Z       Z starts short of the slew threshold
                                                       next to its rail (20% or 80%)
three-state output that never releases                 Z does not move by 10% of the supply
                                                       in 4 runs
measure that fails                                     ngspice reports it and the run fails
driver on during an output capacitance run             more than 1 uA at the first or last point
=====================================================  ========================================

3.5.5 Liberty
~~~~~~~~~~~~~

The groups on a three-state output are written in each kit's style, as the table below shows.
Z keeps ``three_state : "(TE_B)"``. An arc that misses 5% or 2 ps between points is left out
and listed as in section 3.2, and in hd it takes its whole group with it.

An hdll group carries the kit's ``sdf_cond`` text where the kit gives one, and the derived
text elsewhere. The two differ once: the kit's A arc of ebufn_2 reads ``TEB==1'b0``, which
names no port, and ``faceff kits`` reports it. OpenSTA pairs the groups of a cell across two
libraries by this text, and with the derived text it printed Warning 1111 for that arc when
faceff's library was read after the kit's, in the first ``make report`` run of the full set
on 2026-12-20 (commit 8803348).

====  ==========================================================================================
kit   groups on Z
====  ==========================================================================================
hd    The A arc is one ``combinational`` positive_unate group. TE_B has one
      ``three_state_enable`` negative_unate group, whose cell_rise and rise_transition come from
      A = 1 and cell_fall and fall_transition from A = 0, and one ``three_state_disable``
      positive_unate group, whose cell_rise comes from A = 0 and cell_fall from A = 1, with
      scalar transitions. No group has a ``when``.
hdll  The A arc is one ``combinational`` positive_unate group with ``when : "(!TE_B)"``. TE_B
      has one group per timing type, each with ``when`` and ``sdf_cond``. These are
      ``three_state_enable_rise`` (cell_rise, rise_transition), ``three_state_enable_fall``
      (cell_fall, fall_transition), ``three_state_disable_rise`` (cell_rise, scalar
      rise_transition) and ``three_state_disable_fall`` (cell_fall, scalar fall_transition).
====  ==========================================================================================

3.5.6 Checks
~~~~~~~~~~~~

signoff simulates the enable arcs, but neither the disable arcs nor the output capacitance.
faceff's own tests check those as listed below.

==================  ===========================================================================
figure              second check
==================  ===========================================================================
disable delay       a hand-written deck (``tests/cases/decks/disable_hand.sp``) gives both edges
                    within 1% at 0.1 ns and 20 fF (hd and hdll), and the delay grows with load
                    by R ln(g / (g - 0.18 V)) within 5%, where g is the distance of the driven
                    level from the pull rail
switched resistor   a cell driven through a resistor that opens at half the supply gives the
                    disable delay R C ln(g / (g - 0.18 V)) within 1% on both edges
output capacitance  a series ammeter (``tests/cases/decks/output_ammeter.sp``) gives each A
                    state and edge within 1% (hd and hdll), and a linear 2 fF capacitor at Z
                    adds 2 fF to each value within 1% (hd)
written groups      OpenSTA reads an ebufn_2 library of each kit style with no warning, and its
                    delay calculation from TE_B finds each three-state delay of made-up tables
                    and a slew of 0 after each disable
==================  ===========================================================================

3.5.7 Later use cases
~~~~~~~~~~~~~~~~~~~~~

Disable arcs are left out of the later use cases 1, 2, 4 and 5 (driver timing with Ceff, sink
metrics, regression and the twin report), because their transition is 0 and a capacitor-only
reference has no pull resistor (design review finding R8).

4. Liberty
==========

Each library is named after its kit library with the prefix ``faceff_`` and written to a file
of the same name, so it can be read beside the kit's library (README section 4). The kit's
library name is kept in the ``kit_library`` attribute. Each file repeats its kit's header values
(units, thresholds, derate, default_max_transition, nominal and operating conditions,
voltage_map), and its first line names the command and commit that wrote it. Input pins carry
capacitance, rise_capacitance, fall_capacitance and max_transition. The output pin carries its
function, max_capacitance, max_transition and the timing groups, written in each kit's style as
the table below shows.

====  ======================================================================================
kit   timing groups
====  ======================================================================================
hd    one group per related_pin and timing_sense, holding at each entry the slowest state's
      delay and that state's transition
hdll  one group per side state, with ``when`` and ``sdf_cond`` (none for a one-input cell)
====  ======================================================================================

Every number is written with seven significant digits, without an exponent, and the columns of
each table are aligned. The largest time in a table is below 10 ns, so the rounding error is
below 0.0005 ps, a thousandth of the 0.5 ps refinement floor. OpenSTA holds table values in
single precision, which carries about seven digits, so more digits would add nothing.

faceff reads its own files back with its own reader rather than liberty-parser, because the
reader accepts only the statements that faceff writes and names the line of every fault.
liberty-parser reads the kit headers and serves the Boolean functions of the kits' cells.

5. Checks
=========

signoff judges the written libraries (``signoff/hd.toml`` and ``signoff/hdll.toml``), and
only SIGNOFF PASS is signed off. Its bounds come from the locked limits files. No
configuration carries a wider bound or a ``[limits]`` table of its own. faceff's own tests
cover what signoff does not simulate again, or simulates only roughly. The table below lists
them.

==================================  ==========================================================
figure                              second check
==================================  ==========================================================
max_capacitance                     plain arc points at the slowest input: the worst state and
                                    edge reach default_max_transition within 1% at
                                    max_capacitance, and every state stays below 75% of it at
                                    half the load (nand2_1, hd and hdll)
input capacitance                   a hand-written deck with an ammeter in series with the pin
                                    gives every state's and edge's value within 1% (a21oi_1,
                                    hd and hdll), a linear 2 fF capacitor placed at the pin
                                    adds 2 fF within 1% to each value, and the pin charged
                                    from a step through 20 kohm reaches 50% after R C ln 2
                                    with C within 25% of the written value
netlist form                        a planted fault (``tests/faults/hd_spice_form.patch``)
                                    builds hd from its SPICE form, and signoff's arcs check
                                    must fail on it
written header                      read back with liberty-parser and compared field by field
                                    with the kit header
Yosys mapping                       a small combinational design maps to every written library
reading beside the kit              OpenSTA reads the kit's library and faceff's with no
                                    warning, and times with the one read last
==================================  ==========================================================

6. RC-net timing
================

A net is timed from the pi model of its driving-point admittance. The driver-pin delay is the
written table's delay at a Ceff matched by charge behind a Thevenin source fitted to the arc's
tables, and each sink takes lognormal metrics of the net's moments with that source's resistance
in the net ("faceff derivations", sections 1 to 13). The parts and their state are listed in the
table below.

==========================  ===============================================  ========================================
part                        where                                            state
==========================  ===============================================  ========================================
SPEF, RC trees, moments,    ``faceff/nets/spef.py``, ``rcnet.py``,           built
pi model                    ``moments.py``
generated nets              ``faceff/nets/generate.py`` ("Generated nets")   built
net set, arcs, pin loads    ``faceff/nets/netset.py``                        built
transistor reference        ``faceff/nets/reference.py``                     built, every side state of an hd group
Ceff and driver-pin delay   ``faceff/timing/ceff.py``                        built, gated
case 1 study and report     ``faceff/cases/drive.py``                        built
sink metrics                ``faceff/timing/lognormal.py``                   built, far-end slew gated
path timing                 ``faceff/timing/paths.py``,                      built, path gate not built
                            ``faceff/cases/paths.py``
SDF                         ``faceff/timing/sdf.py``                         built
OpenSTA peer                ``faceff/cases/sta.py``, ``peer.py``,            built, reported and not gated
                            ``faceff/tcl/dcalc.tcl``
full-build report           ``make report``                                  built, bounds not applied to every cell
survey, regression, twins   cases 3, 4 and 5                                 not built
==========================  ===============================================  ========================================

6.1 Driver timing (case 1)
--------------------------

The driver-pin delay is gated at 5% or 2 ps against ngspice runs of the driver's transistors on
the full net by ``tests/test_drive_accuracy.py``. An hd reference runs every side state of the
group and keeps the slowest. The method was frozen at 4aa7b48, and the unseen set was then
written under seed 2, fixed before, at the off-grid table slews 0.015, 0.12 and 1.3 ns
("Generated nets", section 4). An output edge that misses there is left out of the written
Liberty through its ``faceff:drive:`` row of ``signoff/pending``, and the build writes the
every-arc Liberty under ``all/`` for the gate and the studies. Five edges of inv_1 and a21oi_1
are left out (design review, G1).

The gate does not reach the li1 development nets n7 and n9 or the far-end net, where the pi
model itself misses on fast edges and the single Ceff misses on the a21oi_1 falls of n7. These
misses are listed as ``faceff:case1:development`` and ``faceff:case1:far_end``. The planted
faults (C1 and C2 swapped, Ctotal as Ceff) are caught at a far-end point that passes clean in
both libraries, inv_1 A rise at 0.2 ns (design review, G4).

The speed of the delay calculation is measured and not gated. In ``make report`` at 24c4912,
"Driver-pin delay on the unseen nets" gives 74.4 (hd) and 38.6 (hdll) nets a second on one core,
where a net is timed once at one table slew with every written arc and edge of its driver, beside
8,195 and 5,792 for OpenSTA's dmp_ceff_elmore. A profile puts 78% of faceff's time in
``fit_source`` of ``faceff/timing/ceff.py``, whose nested root finds fit the Thevenin source at
each Ceff step.

6.2 Sink timing (case 2)
------------------------

The sink metrics are gated alone by ``tests/test_sink_accuracy.py``. Each unseen net is driven
in ngspice by linear sources (steps through 0, 100 and 200 ohm, and the ramp behind the
resistance fitted to each arc's tables), and the slew of every far-end sink (r of 1 or more) must
be within 5%. The planted blend fault is caught there under the 100 ohm step.

A path runs from the driver input's threshold crossing through the source fitted to the arc's
tables at its delay Ceff (``fitted_source`` of ``faceff/timing/ceff.py``), whose resistance is
placed in the net before the sink moments are taken (``source_paths`` of
``faceff/timing/paths.py``). It holds the second review's linear case. The fit returns 1 kohm and
a step, and the sink reads 130.54 ps (+2.07%) and 237.13 ps (+0.22%) against 127.9 ps and 236.6
ps, and 83.02 ps (+2.11%) and 156.95 ps (+0.03%) at 200 ohm
(``tests/test_paths.py::test_linear_driver_of_the_second_review``). Against the transistor runs
of case 1 the far-end slew misses 5% on the development nets (design review, P1), so the path
gate ``tests/test_path_accuracy.py`` is not built and stands on ``signoff/pending`` as
``faceff:case2:sinks``. ``faceff sdf`` writes the driver-pin delays at Ceff as IOPATH and the
sink metrics behind the fitted source as INTERCONNECT, and OpenSTA reads the file with no warning
and sums it back to the written entries (``tests/test_sdf.py``).

6.3 Table range
---------------

Every table lookup must lie inside the written grid. A lookup outside it is refused with a
``TableRangeError`` of ``faceff/timing/ceff.py`` that names the arc, the net, the value and
the range, and the command exits 2. An input slew below the first index_1 point or above the
last (10 ps and 1.5 ns in the sample) is refused, because carrying the end interval on
linearly, as OpenSTA does, gives delays that no run supports (an IOPATH of 8437 ps at a 50 ns
input in the review of the third landing). A net whose total capacitance is above the output
pin's max_capacitance is refused, since that limit applies to the whole net load and not to
Ceff, and every load that the Ceff iteration looks up must also lie inside index_2. A load below
the first index_2 point (0.5 fF) is refused for the same reason as a slew, and the load step
that gives the drive resistance is taken one-sided at either end of index_2. Every point of the
committed net sets lies inside, with lookups between 6.3 times the first index_2 point and 0.65
of the last (``tests/test_table_range.py::test_every_committed_point_is_inside_its_tables``).

6.4 Full build and open parts
-----------------------------

``make report`` builds the full set at tt in both libraries, has Yosys and OpenSTA read it, runs
signoff on the full configurations, and writes the characterisation, drive, sink and path
reports of the full build into ``build/report/``, the last three each with a JSON summary. It
changes no tracked file, and each report names the command and the commit taken when that
command started, so a clean clone gives clean stamps. It ends on the closing screen of
``faceff verdict`` (``faceff/cases/verdict.py``), which exits 1 when a signoff verdict is FAIL
or ERROR. ``make reports`` copies the Markdown reports into ``reports/``. It does not yet apply the
driver, path and far-end slew bounds to every written cell, arc, edge and corner and fail on an
unlisted miss, as the second review requires ("Second review cases", section 4). That
requirement (``faceff:review2:report_gates``), the path gate, the ss and ff corners and cases 3
to 5 stand on ``signoff/pending``.
