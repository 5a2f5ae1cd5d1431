==================
faceff derivations
==================

faceff times RC nets from the moments of the net's linear response. The formulas below are
derived again from their matching conditions, because the printed formulas of the reference
paper are damaged in places. Every quantity is in SI units, and the moments follow
the circuit convention of the paper, in which the transfer to a node is expanded in powers of
``s`` and the Elmore delay is -m1.

1. Node voltage moments
=======================

The driver node d is held by a unit source, and every capacitor goes to ground. The transfer
to node j is expanded about s = 0 as

.. math::

   H_j(s) = \frac{V_j(s)}{V_d(s)} = \sum_{k \ge 0} m_k(j)\, s^k .

Kirchhoff's current law at the nodes other than the driver gives
``(G + sC) H = b``, where G is the conductance matrix of those nodes, C the diagonal of their
capacitance and b the conductance from each node to the driver. Equal powers of s give

.. math::

   m_0 = G^{-1} b, \qquad m_k = -G^{-1} C\, m_{k-1} \quad (k \ge 1),

with m0 = 1 and m_k = 0 (k of 1 or more) at the driver itself. ``faceff/moments.py`` builds G
from the resistor stamps, factors it once per net with a sparse LU (SuperLU through scipy) and
solves for each moment in turn. m0 is 1 at every node because no resistor reaches ground.

On a tree the current in the branch above node e is the charge current of every capacitor below
it, so the drop along the path to node j gives

.. math::

   H_j(s) = 1 - \sum_{e \in P(j)} R_e \sum_{i \in S(e)} s\, C_i H_i(s),
   \qquad
   m_k(j) = -\sum_{e \in P(j)} R_e \sum_{i \in S(e)} C_i\, m_{k-1}(i),

where P(j) holds the branches from the driver to j, and S(e) holds the lower node of branch e
and every node below it. For k = 1 this is the Elmore delay with its sign. The nodes are put in depth-first
order from the driver, so the nodes below each branch fill one span of the order. Each span is
expanded into (node, branch) pairs, and the two sums become two weighted bin counts over the
pairs, with no loop over the nodes. Every term of one sum has the same sign, so the result
keeps full precision when a small subtree sits beside a large one. The number of pairs is the
sum of the node depths, so a net that is one long chain of n nodes costs n^2/2 pairs. A tree of
more than 2,000,000 pairs is therefore given to the LU form, which also takes every net that is
not a tree (a loop or parallel resistors).

On random trees of 60 nodes the two forms agree to 1e-10 of each moment's largest value. On a
tree whose resistors span seven decades, the LU form holds only about 1e-8 relative to
node-by-node tracing because of the conditioning of G, and the test allows 1e-6 there, while
path tracing is held to 1e-12.

2. Driving-point admittance
===========================

No resistor reaches ground, so the whole source current charges the capacitors:

.. math::

   Y(s) = \frac{I(s)}{V_d(s)} = s \sum_j C_j H_j(s)
        = \sum_{k \ge 0} s^{k+1} \sum_j C_j\, m_k(j) .

With Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., the coefficient is taken with a plus sign,
y(k+1) = sum of C_j m_k(j) over every node, the driver included. Then y1 is the total
capacitance, y2 = -sum of C_j times the Elmore delay at j is negative, and y3 is positive. For a
single R and C, m1 = -RC and m2 = R^2 C^2 at the capacitor, so y1 = C, y2 = -R C^2 and
y3 = R^2 C^3.

3. Pi model
===========

The pi model places C1 at the driver and R in series with C2 beyond it. Its admittance is

.. math::

   Y_\pi(s) = s C_1 + \frac{s C_2}{1 + s R C_2}
            = s (C_1 + C_2) - s^2 R C_2^2 + s^3 R^2 C_2^3 - \dots

Matching y1, y2 and y3 gives the O'Brien and Savarino reduction:

.. math::

   C_2 = \frac{y_2^2}{y_3}, \qquad R = -\frac{y_3^2}{y_2^3}, \qquad C_1 = y_1 - C_2 .

The admittance of any RC one-port with grounded capacitors is a sum of terms
s a_i / (1 + s tau_i) with a_i and tau_i not negative, plus s times a capacitance at the port.
Then y2^2 = (sum of a_i tau_i)^2 is at most (sum of a_i)(sum of a_i tau_i^2), which is at most
y1 y3, so C1 is never negative. A C1 below zero by less than 1e-9 of y1 is taken as rounding and
set to 0, and a larger one is an error.

When every capacitor sits on a node reached from the driver through no resistance, for
example after zero-ohm nodes are merged, y2 = y3 = 0 and the formulas give 0/0. Such a net is
taken as its total capacitance alone (design review table, F2). Any other set of moments with
y2 not negative or y3 not positive is refused.

The hand checks of ``tests/test_moments.py`` are listed in the table below. The uniform line has
total resistance R and capacitance C and an open far end, so Y(s) = sqrt(sC/R) tanh(sqrt(sRC)).

=============  ===============  ==================  ==================  ==========================
net            y1               y2                  y3                  pi model (C1, R, C2)
=============  ===============  ==================  ==================  ==========================
single R, C    C                -R C^2              R^2 C^3             0, R, C
uniform line   C                -R C^2 / 3          2 R^2 C^3 / 15      C/6, 12R/25, 5C/6
=============  ===============  ==================  ==================  ==========================

The test cuts the line into 400 pi sections of R/400 with C/800 at either end, which meets
every entry of the table to 1e-4.

4. Ramp charge and effective capacitance
========================================

The driver output is a linear ramp of swing V over a full time T. Up to T, the near capacitor
draws C1 v(t) = C1 V t / T. The far branch obeys

.. math::

   \tau \frac{dv_2}{dt} + v_2 = \frac{V t}{T}, \qquad \tau = R C_2, \qquad v_2(0) = 0,

whose solution is

.. math::

   v_2(t) = \frac{V}{T} \left( t - \tau + \tau e^{-t/\tau} \right) .

The charge drawn from the ramp by time t is therefore

.. math::

   Q(t) = \frac{V}{T} \left[ (C_1 + C_2)\, t - C_2 \tau \left( 1 - e^{-t/\tau} \right) \right],
   \qquad 0 \le t \le T .

A lumped capacitor that draws the same charge while the ramp reaches the fraction x of the
swing (t = xT, voltage xV) is

.. math::

   C_\mathrm{eff}(x) = \frac{Q(xT)}{x V}
   = C_1 + C_2 \left[ 1 - \frac{1 - e^{-u}}{u} \right], \qquad u = \frac{x T}{\tau} .

It tends to C1 + C2 as R goes to 0 and to C1 as R grows without bound. For u below 1e-3 the
bracket is taken from its series u/2 - u^2/6 + u^3/24 - u^4/120, because the closed form
subtracts two nearly equal numbers there. ``ceff.ramp_charge`` is checked against an ODE
integration of the same circuit to 1e-7 at R of 50 ohm, 2 kohm and 40 kohm.

5. Iterative Ceff
=================

The library gives the output transition S as a table value, and S times slew_derate_from_library
is the time between the slew thresholds. The thresholds are taken as fractions of the swing
completed, so a falling output's lower fraction is 1 minus its upper voltage threshold. For a
linear ramp between fractions l and h,

.. math::

   T = \frac{S \cdot \mathrm{derate}}{h - l} .

``ceff.match_ceff`` starts at C1 + C2, looks up the transition at the current Ceff, forms the
ramp and sets Ceff to C_eff(x). It stops when Ceff moves by less than 0.1% and allows 30 steps.
A lookup that gives a transition of zero or less is an error, because there is no ramp to match
(design review table, R8). So is a count exhausted, and the message names the net. A larger
Ceff gives a longer transition and a longer ramp shields less of C2, so the map is increasing
and the sequence falls monotonically from C1 + C2 to its fixed point. Only a lookup that is not
monotonic can make it oscillate.

The driver-pin delay is the table delay at Ceff matched at the delay threshold (x of 0.5 in both
kits), and the driver-pin transition is the table transition at a second Ceff matched at the
upper slew threshold (x of 0.8). A purely capacitive net takes its total capacitance for both
and needs no iteration.

The linear driver of the second review's case 1 ("Second review cases", section 1) is a check
on the whole chain. Its table is ln 2 R_d C for delay and ln 4 R_d C for the 20/80 transition,
with R_d = 1 kohm. The fixed points for C1 = 20 fF and C2 = 80 fF are given in the table below,
and ``tests/test_ceff.py`` holds them. The 0.1% stop lands within 0.1% of each Ceff (9 and 8
steps at 1 kohm, 4 and 3 at 200 ohm).

=========  =============  =============  ===============  ==================
R          Ceff at 50%    Ceff at 80%    pin delay        pin transition
=========  =============  =============  ===============  ==================
1 kohm     38.72 fF       54.51 fF       26.84 ps         75.56 ps
200 ohm    87.34 fF       92.51 fF       60.54 ps         128.25 ps
=========  =============  =============  ===============  ==================
