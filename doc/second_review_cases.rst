Second review cases
===================

faceff times a sink as the driver delay at the driver pin plus a ramp-input delay through the
net, with the driver-pin transition taken as the ramp (faceff architecture, sections 5.7 and
5.8). A second review raised four cases against this method and against the gates of section 6.
Cases 1 and 3 concern linear circuits, so they were checked by exact solution, and case 1 also by
a linear ngspice 45 deck, which agrees with the exact solution to 0.001 ps. Cases 2 and 4 were
checked against the text of the plan. Delays are taken at 50% and slews between 20% and 80%
throughout. Every figure below is printed by ``tests/cases/review/second_review.py``, which runs
in a few seconds with the project's Python.

The verdicts are summarised in the table below.

====  ===========================================  =========
case  subject                                      verdict
====  ===========================================  =========
1     driver-pin ramp on resistive nets            holds
2     wider bounds in section 6                    holds
3     ramp and net slew added in quadrature        holds
4     gates never applied to the full set          holds
====  ===========================================  =========


1. Driver-pin ramp on resistive nets
------------------------------------

The circuit is an ideal step through 1 kohm into C1 = 20 fF, then R = 1 kohm to C2 = 80 fF, with
the sink at C2. The NLDM table of a linear 1 kohm driver with a step input is assumed to be its
response into a lumped load, a delay of ln 2 R C and a transition of ln 4 R C, so a lookup at
the total 100 fF gives 138.6 ps. The net slew is that of the single pole R C2 (80 ps), where LnS
gives 110.9 ps. The figures below compare the case with the exact solution.

===========================================  ======  ========  =======
quantity                                     quoted  computed  error
===========================================  ======  ========  =======
sink delay, exact                            128     127.9 ps
sink slew, exact                             236     236.6 ps
pin delay, exact                             28      27.8 ps
pin transition, lookup at 100 fF             139     138.6 ps
net slew, LnS                                111     110.9 ps
sink slew, lookup and net in quadrature      177     177.5 ps  -25.0%
path delay, exact pin delay plus Elmore      108     107.8 ps  -15.7%
R = 200 ohm, sink slew in quadrature         -10%    140.4 ps  -10.5%
===========================================  ======  ========  =======

Every quoted figure is confirmed, and the case holds. The Elmore delay bounds LnD(T) for any
blend factor between 0 and 1, so no ramp-input delay formula can close the 16% gap. The loss lies
in replacing the pin waveform by a ramp. The exact pin waveform has a 20/80 transition of
171.2 ps and a long tail. Even a ramp with the exact pin 50% time and 20/80 transition, propagated
exactly through the net, gives 102.5 ps (-19.8%) and 191.1 ps (-19.2%). The plan as written does
worse than the case states. With Ceff taken as the charge up to the threshold divided by the
threshold voltage, Ceff is 38.7 fF at 50% and 54.5 fF at 80%, so the pin transition is 75.6 ps
and the sink slew 134.2 ps (-43.3%). Note also that at R = 200 ohm this Ceff gives a pin delay of
60.5 ps against an exact 64.1 ps (-5.5%, 3.5 ps), which is outside the driver-pin gate for this
linear driver. The suggested fix works here. With the 1 kohm driver resistance placed in the tree
and a step source, LnD errs by +2.1% and LnS by +0.2% at the sink (+2.1% and +0.04% at 200 ohm).

When section 5.8 is built, path delay and sink slew must come from a source fitted to the arc's
NLDM tables as a saturated ramp behind a series resistance. The resistance is placed between the
source and the driver pin before the sink moments are computed. The path time is the ramp's 50%
time plus LnD(T) of that network, and the sink slew follows the rule of case 3. Ceff stays the
method for the driver-pin delay. ``tests/test_path_accuracy.py`` must contain this hand case with
tables generated from the linear driver. The fit must return 1 kohm within 1% and a ramp length
under 1 ps. The sink must be within 10% of 127.9 ps and within 5% of
236.6 ps, and within the same bounds of 81.3 ps and 156.9 ps at 200 ohm. The transistor-driver
comparisons with ngspice on the resistive far-end net stay as planned.


2. Wider bounds in section 6
----------------------------

Section 6 lets a class of arcs be judged against a bound of up to twice the table's when a
measured reason is given. The plan does not require the wider bound to be fixed before the result
is known or kept where signoff reads its limits, and a measured error is itself a measured
reason. The case-3 error of 7.1% in far-end slew would therefore pass against 10% once the class
"ramps near 3 tau" is named. The sentence also contradicts the one after it, which leaves a
missing model out of the library. The planted faults are placed on a net that moves each figure
outside tolerance, so a doubled tolerance can hide them. The case holds. The sentence must
be deleted, and the bounds of the table are then the only ones. They are kept in the locked
limits, and the ``wider`` key of the sign-off tool's models section is never used. An item that
misses is left out of the written Liberty and listed on ``signoff/pending`` by name with its
measured error. A test must read every configuration under ``signoff/`` and fail on a ``wider``
key, and each accuracy test must take its bound from one constant equal to the table.


3. Ramp and net slew added in quadrature
----------------------------------------

A full ramp of length T drives one RC pole (r = 1, skewness 2), and the exact output is compared
with the planned LnS(T), the step slew added in quadrature to the ramp's own 20/80 transition of
0.6 T. The LnS23 fit was derived again from variance and skewness. Its 20/80 step slew is
1.3860 tau against ln 4 = 1.3863 tau (its 10/90 constant is 2.2104). At T = 3 tau the exact
output crosses 20% at 1.3375 tau and 80% at 3.4598 tau, a slew of 2.1223 tau, and the quadrature
gives 2.2720 tau. The last column of the table below is the fix the case suggests, the crossings
of the LnS23 lognormal step response convolved with the ramp.

=====  ===========  ==========  ==========  ==========
T/tau  exact slew   quadrature  quoted      convolved
=====  ===========  ==========  ==========  ==========
0      1.386 tau    0.0%        0%          0.0%
1      1.444 tau    +4.6%       4.6%        +1.3%
2      1.721 tau    +6.6%       above 5%    +0.6%
3      2.122 tau    +7.1%       7.1%        +0.6%
4      2.607 tau    +6.3%       above 5%    +0.4%
5      3.152 tau    +4.9%       --          0.0%
10     6.052 tau    +1.7%       1.8%        -0.1%
100    60.00 tau    +0.03%      0%          0.0%
=====  ===========  ==========  ==========  ==========

The case holds. The crossing of 1.3375 tau is printed as 1.338, and the error at T = 10 tau is
1.7% rather than 1.8%, both within rounding. A sweep at 0.05 tau steps puts the quadrature above
5% from T = 1.15 tau to 4.90 tau, with a worst of 7.07% at 2.85 tau, while the convolved form
stays within 1.6% (worst at 0.7 tau). The suggested test at T = 5 tau does not separate the two
forms, because the quadrature error there is 4.85%. When section 5.8 is built, the sink slew
under a ramp must be the time between the 20% and 80% crossings of the fitted lognormal step
response convolved with the full ramp. This can be written in closed form through the
lognormal's partial expectation. The LnS23 fit serves r of 1 or more, and below that the blend on
r is applied to the two convolved slews. The quadrature form may be reported beside it but never
gated. The tests against the exact single pole must run at T/tau of 0, 1, 2, 3, 4, 10 and 100
with the 5% bound, and the ngspice comparison must include T = 3 tau.


4. Gates never applied to the full set
--------------------------------------

CI builds inv_1, nand2_1, a21oi_1 and clkbuf_8 at tt, and the driver, path and far-end slew
tests run only there. o21ai_4, xor2_2, mux2i_2 and ebufn_2 (the only three-state enable arcs)
and the ss and ff corners never meet these gates. ``make report`` runs cases 1 to 5 on the full
set, but judges it only through signoff, whose models checks are liberty, arcs and reference,
with no bar on Ceff or sink timing. Section 6 says a cell, arc or
corner whose model misses is left out, but no step applies that rule to Ceff or sink timing in
the full set. A 9% driver-pin delay error at ss would therefore be reported and written, and the
case holds. When cases 1 and 2 are built, ``make report`` must apply the driver-pin, path and
far-end slew bounds of section 6 to every written cell, arc, edge and corner of both libraries,
using the same gate function as the pytest gates. A miss that is not on ``signoff/pending`` must
end ``make report`` with a non-zero exit. The item must then be left out of the written Liberty
and listed by name with its measured error. A unit test must feed that function a result table
holding a 9% driver-pin delay error for o21ai_4 at ss, check that it fails, and check that it
passes once the arc is left out and listed. The report must also give the count of cells, arcs
and corners judged, which must equal the full set of section 2.
