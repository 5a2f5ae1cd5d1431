======================
faceff characterisation
======================

1. Flow
=======

faceff reads each kit's Liberty header and cell functions, writes the cell's transistor
netlist as an ngspice subcircuit, runs the sweeps below in ngspice and writes one Liberty
file per library and corner. Every table number in that file comes from these runs. The
kit's tables are read only by signoff's reference check.

The kit inputs are listed in the table below.

========================  ===========================================  ===========================
input                     hd                                           hdll
========================  ===========================================  ===========================
transistor netlist        kit SPICE, as shipped                        kit CDL, converted
Liberty header, function  ``sky130_fd_sc_hd__CORNER.lib``               ``sky130_fd_sc_hdll__CORNER.lib.gz``
cell area                 ``sky130_fd_sc_hd.lef``                      ``sky130_fd_sc_hdll_merged.lef``
device models             ``libs.tech/combined/sky130.lib.spice``, section of the corner (tt)
========================  ===========================================  ===========================

The hdll CDL is converted by turning each ``M`` device into an ``X`` instance of the
``sky130_fd_pr__`` model and dropping topography, area and perim. The stress parameters sa,
sb and sd are kept, because signoff simulates the CDL with them. The hd SPICE form has no
stress parameters, so an hd cell converted from the hd CDL is about 7% slower than the
shipped form (listed on ``signoff/pending`` as ``faceff:netlist:hd_cdl_stress``).

2. Decks and runs
=================

Decks are templates under ``decks/`` with ``{{field}}`` placeholders. A deck holds many points
of one cell, related pin, side state and output edge. Each point is a ``tran`` in the control
block followed by its measures and an ``echo`` of a ``FACEFF`` tag with every value, and the
block ends with ``quit``. A run fails on a non-zero exit, an error line, a failed measure, a
tag without all of its values, a tag printed twice or a tag that was not expected. The failure
reaches the caller as an exception and never as a value.

Every run is one ngspice process with one thread in its worker's own folder under
``build/runs/``, which also holds the ``.spiceinit`` (``ngbehavior=hsa``, which the sky130
models are written for). The ``.lib`` section of the model file is expanded into its include
lines, because ngspice read the ``.lib`` call in 9.4 s and the includes in 0.46 s (design
review table, section 2). The result of a deck is cached under the SHA-256 of the deck text, the included netlists, the
model file and section, the ``.spiceinit`` and the ngspice version.

Each point sets its own stop time and step from an estimate of its output edge (the
transition per unit load found by the max_capacitance search). The step is a fortieth of the
estimated edge time, between 0.05 ps and 5 ps. When the output has not settled within 5% of
the rail at the stop time, the deck runs the point again with four times the stop time, at
most four times in all. A point that still has not settled fails.

The options are ``method=gear reltol=1e-4``. At five hd inv_1 points per edge, from 10 ps to
1.5 ns table slews and 0.5 fF to 50 fF, these options with the step rule above stay within
0.5% or 0.1 ps of a run with a 0.05 ps step and ``reltol=1e-6``. The largest difference is
0.70 ps (0.18%), in the delay at a 10 ps input into 50 fF
(``tests/test_measurements.py::test_step_rule_agrees_with_a_fine_run``).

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

After the last round the worst midpoint miss of each state and edge is kept, and for hd also
that of each written slowest-state table. A state that misses 5% or 2 ps is left out of the
written Liberty (hdll), or takes its whole merged group with it (hd), and so does an hd table
that misses. Each must stand on ``signoff/pending`` under ``CELL/CORNER/STATE`` with its error.
``faceff pending`` fails when such a state has no row.

3.3 max_capacitance
-------------------

max_capacitance is the load at which the output transition reaches default_max_transition
with the slowest input (default_max_transition), taken over every state and both edges. The
search for every state and edge of a cell runs inside one deck. It measures the transition at
10 fF and 100 fF and then steps by the secant until the transition is within 0.1% of the
limit, with a count limit of 20 steps. A search that does not converge fails.

3.4 Input pin capacitance
-------------------------

Capacitance is the charge drawn from the input source divided by the supply voltage. The
input ramps with a 100 ps table slew into a 0.5 fF output load, and the charge is integrated
until the output has settled, so it includes the Miller charge. It is measured for rising and
falling inputs under every side state of the pin. rise_capacitance and fall_capacitance are
the largest over the states, and capacitance is the larger of the two.

4. Liberty
==========

Each file repeats its kit's header values (units, thresholds, derate, default_max_transition,
nominal and operating conditions, voltage_map), and its first line names the command and
commit that wrote it. Input pins carry capacitance, rise_capacitance, fall_capacitance and
max_transition. The output pin carries its function, max_capacitance, max_transition and the
timing groups, written in each kit's style.

====  ======================================================================================
kit   timing groups
====  ======================================================================================
hd    one group per related_pin and timing_sense, holding at each entry the slowest state's
      delay and that state's transition
hdll  one group per side state, with ``when`` and ``sdf_cond`` (none for a one-input cell)
====  ======================================================================================

5. Checks
=========

signoff judges the written libraries (``signoff/hd.toml`` and ``signoff/hdll.toml``), and
only SIGNOFF PASS is signed off. Its bounds come from the locked limits files. No
configuration carries a wider bound or a ``[limits]`` table of its own. faceff's own tests
cover what signoff does not simulate again. The table below lists them.

==================================  ==========================================================
figure                              second check
==================================  ==========================================================
max_capacitance                     plain arc points at the slowest input: the worst state and
                                    edge reach default_max_transition within 1% at
                                    max_capacitance, and every state stays below 75% of it at
                                    half the load (nand2_1, hd and hdll)
input capacitance                   the pin charged from a step through 20 kohm reaches 50%
                                    after R C ln 2 with C within 25% of the written value
                                    (hd a21oi_1 B1, both edges)
written header                      read back with liberty-parser and compared field by field
                                    with the kit header
Yosys mapping                       a small combinational design maps to every written library
==================================  ==========================================================

6. Parts not built yet
======================

The driver and sink timing (cases 1 and 2 of the plan) and the full-set report are not built
yet. When they are built they must follow the rules that the second review of the plan
established, which "Second review cases" (sections 1, 3 and 4) gives with their tests. Path
delay and sink slew come from a ramp source with a series resistance fitted to the NLDM tables.
The sink slew under a ramp comes from the convolved lognormal step response, never from a sum
in quadrature. ``make report`` applies the driver, path and far-end slew bounds to every
written cell, arc, edge and corner.
