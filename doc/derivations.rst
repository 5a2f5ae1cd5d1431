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

with m0 = 1 and m_k = 0 (k of 1 or more) at the driver itself. ``faceff/nets/moments.py`` builds G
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

5. Iterative Ceff with a ramp at the pin
========================================

The library gives the output transition S as a table value, and S times slew_derate_from_library
is the time between the slew thresholds. The thresholds are taken as fractions of the swing
completed, so a falling output's lower fraction is 1 minus its upper voltage threshold. For a
linear ramp between fractions l and h,

.. math::

   T = \frac{S \cdot \mathrm{derate}}{h - l} .

With the ramp at the pin, the iteration starts at C1 + C2, looks up the transition at the
current Ceff, forms the ramp and sets Ceff to C_eff(x). A larger Ceff gives a longer transition
and a longer ramp shields less of C2, so the map is increasing and the sequence falls
monotonically from C1 + C2 to its fixed point. This is the iteration of section 8 with the
source resistance held at 0 (``resistance=0`` in ``ceff.driver_timing``). faceff no longer
times nets this way, but the case is kept as the limit that section 8 must reach.

The linear driver of the second review's case 1 ("Second review cases", section 1) is a check
on the whole chain. Its table is ln 2 R_d C for delay and ln 4 R_d C for the 20/80 transition,
with R_d = 1 kohm. The fixed points with the ramp at the pin for C1 = 20 fF and C2 = 80 fF are
given in the table below, and ``tests/test_ceff.py`` holds them. The 0.1% stop lands within
0.1% of each Ceff (9 and 8 steps at 1 kohm, 4 and 3 at 200 ohm).

=========  =============  =============  ===============  ==================
R          Ceff at 50%    Ceff at 80%    pin delay        pin transition
=========  =============  =============  ===============  ==================
1 kohm     38.72 fF       54.51 fF       26.84 ps         75.56 ps
200 ohm    87.34 fF       92.51 fF       60.54 ps         128.25 ps
=========  =============  =============  ===============  ==================


6. Thevenin driver
==================

The driver is a voltage source behind a resistance Rd. The source rises from 0 to the full
swing along a ramp that starts at t0 and lasts dt, and then holds. Times are counted from the
input threshold crossing, as the table delay is, and voltages are fractions of the swing.

A saturated ramp is the difference of two unit ramps dt apart, divided by dt. One pole of time
constant tau answers a unit ramp with t - tau (1 - e^{-t/tau}), so a source that starts at 0
gives

.. math::

   v_\tau(t) =
   \begin{cases}
   \dfrac{t - \tau \left( 1 - e^{-t/\tau} \right)}{\Delta t}, & 0 \le t \le \Delta t, \\[2ex]
   1 - \dfrac{\tau}{\Delta t} \left( 1 - e^{-\Delta t/\tau} \right) e^{-(t - \Delta t)/\tau},
   & t \ge \Delta t,
   \end{cases}

which is 1 - e^{-t/tau} for a step (dt = 0) and the ramp itself for tau = 0. On the ramp the
numerator is taken as t times the bracket of section 4 with u = t/tau, for the same reason of
cancellation. Into a lumped capacitance C the source gives v_tau with tau = Rd C.

The resistance is taken from the table. A step through Rd into C crosses the fraction f at
Rd C ln(1/(1 - f)), so its table transition is

.. math::

   S = \frac{R_d\, C}{\mathrm{derate}} \ln \frac{1 - l}{1 - h},
   \qquad
   R_d = \mathrm{derate}\, \frac{\partial S}{\partial C} \Big/ \ln \frac{1 - l}{1 - h} .

``ceff.drive_resistance`` forms the slope as a central difference over 5% of the load either
side of the current Ceff. A slope of zero gives Rd = 0, and a slope below zero is an error,
because a transition that falls with load has no drive resistance. Note that a ramp longer
than tau gives a transition that grows more slowly with C than a step does, so this Rd is the
smallest resistance that matches the slope.

``ceff.fit_source`` then fits the ramp at the current Ceff. The time between the slew
thresholds of v_tau grows with dt from tau ln((1 - l)/(1 - h)) at a step towards (h - l) dt,
and dt is the root at which it equals S times the derate. The start t0 is the table delay less
the time at which v_tau reaches the delay threshold, so the source into Ceff gives back the
table's delay and transition exactly. With Rd = 0 this is the ramp of section 5,
dt = S derate / (h - l) and t0 = D - x dt.

Two cases need care. A table transition no longer than the step value cannot be met by any ramp
behind Rd, and it is met instead by a step behind the resistance S derate / (C ln((1 - l)/(1 -
h))). While the lower threshold is crossed after the ramp has ended, every threshold sees a
delayed step response, and the transition stays at the step value until dt reaches 0.464 tau
for l = 0.2. A transition just above the step value therefore fits a ramp of about half a time
constant, and one exactly at it fits a step. A transition within 1e-9 of the step value is
taken as the step, so that rounding in a linear table cannot make the fit alternate between the
two.

The same source drives the sink paths, and against the transistor runs on the development nets
its far-end slew misses 5% at 36 of 179 hd and 97 of 326 hdll sinks, with faceff slow (design
review, P1). Because a transistor's resistance falls along the edge, other resistances and fits
were tried, with R_t the resistance from the transition slope and R_d that from the delay slope.
They were run on 2026-12-20 with a script kept outside the repository, on the cached ngspice runs
of ``faceff drive --set development``, and their far-end sinks past 5% are listed below.

=================================================  ========================  ========================
source                                             hd                        hdll
=================================================  ========================  ========================
fitted at the transition Ceff, at Ctotal, or with  worse                     worse
R_d
R_t at Ctotal                                      29 of 179, worst +14.27%  106 of 324
R_t^2 / R_d                                        37 of 174, worst -10.93%  80 of 314, worst -16.89%
R_t (R_t / R_d)^0.5                                1 of 174, worst +7.33%    40 of 315, worst +13.61%
resistance meeting the transition at Ctotal,       50 of 180, worst +25.19%  153 of 327, worst +26.60%
ramp fitted at the delay Ceff
=================================================  ========================  ========================

The exponent 0.5 is a fit to these nets and has no derivation, so that source was not taken, and
every other one does worse in at least one library.

7. Pin response into the pi model
=================================

The source drives the pin through Rd, C1 sits at the pin, and R leads to C2. With
p = Rd C1, q = Rd C2 and r = R C2, the transfer from the source to the pin is

.. math::

   H(s) = \frac{1}{1 + R_d Y_\pi(s)}
        = \frac{1 + s r}{1 + s (p + q + r) + s^2 p r}
        = \frac{1 + s r}{(1 + s \tau_1)(1 + s \tau_2)} .

The time constants are the roots of tau^2 - (p + q + r) tau + p r = 0,

.. math::

   \tau_{1,2} = \frac{p + q + r \pm d}{2}, \qquad
   d^2 = (p + q + r)^2 - 4 p r = (p - r)^2 + q^2 + 2 q (p + r),

so they are real and distinct whenever Rd C2 is positive. tau2 is taken as p r / tau1, which
does not cancel. In partial fractions,

.. math::

   H(s) = \frac{k_1}{1 + s \tau_1} + \frac{k_2}{1 + s \tau_2}, \qquad
   k_1 = \frac{\tau_1 - r}{d}, \quad k_2 = \frac{r - \tau_2}{d},

since k1 + k2 = 1 and k1 tau2 + k2 tau1 = r. The product (tau1 - r)(r - tau2) equals q r, and
the two factors add up to d, so both shares are at least 0 and tau2 <= r <= tau1. The factor that
does not cancel is formed from its sum, tau1 - r = (p + q - r + d)/2 when p + q >= r and
r - tau2 = (r - p - q + d)/2 otherwise, and the other factor is q r divided by it.

The pin voltage is therefore a weighted sum of the single-pole responses of section 6, and the
voltage on C2 follows from V2/Vs = H(s)/(1 + s r):

.. math::

   v(t) = k_1 v_{\tau_1}(t - t_0) + k_2 v_{\tau_2}(t - t_0), \qquad
   v_2(t) = \frac{\tau_1 v_{\tau_1}(t - t_0) - \tau_2 v_{\tau_2}(t - t_0)}{d} .

The charge drawn from the source per volt of swing is Q(t) = C1 v(t) + C2 v2(t). Both weights of
v are at least 0 and each v_tau rises, so the pin rises monotonically and crosses each threshold
once. The crossing lies before dt + tau1 ln(1/(1 - x)), which bounds the search (Brent's
method, relative tolerance 1e-12).

The limits are those expected. With Rd = 0, tau1 = r, tau2 = 0 and k2 = 1, so the pin follows
the ramp and C2 sees the ramp through R C2, as in section 4. With C1 = 0, tau2 = 0 and the share
r/(q + r) appears at the pin at once, the divider of Rd and R. With R near zero the pin sees
C1 + C2 behind Rd. ``tests/test_ceff.py`` compares v, v2 and Q with a Radau integration of the
same circuit for four loads and sources, one of them a step and one a 25 kohm wire, and they
agree to 1e-7 of the swing.

8. Ceff behind the Thevenin driver
==================================

The source is fitted at the current Ceff as in section 6. Its pin into the pi model reaches the
fraction x at t_x, and the new Ceff is

.. math::

   C_\mathrm{eff}(x) = \frac{Q(t_x)}{x} = C_1 + C_2 \frac{v_2(t_x)}{x} .

A lumped capacitance C fed by the same source holds C x V when its own pin reaches x. Ceff is
therefore the lumped capacitance that draws the same charge from the source as the pi model up
to the time the pin reaches the threshold. Because v2 never exceeds v, Ceff lies between C1 and
C1 + C2. It tends to C1 + C2 as R goes to 0 and to C1 as R grows without bound. With Rd = 0 both
pins follow the ramp, t_x = t0 + x dt, and Ceff is C_eff(x) of section 4. Equating the charges
of the two loads at one instant (the crossing of either load) was also run on the development
set. It missed the driver-pin gate at more points than the ramp at the pin did, so it is not
used.

``ceff.match_ceff`` starts at C1 + C2. Each step looks up the delay and transition at the
current Ceff, takes Rd from the transition slope there, fits the source and computes the update
g(C) = C_eff(x). Rd and dt both change with Ceff, so plain steps C <- g(C) can circle the fixed
point without settling (hd inv_1 A rise on the development net n9 at 1.1431 ns moved between
21.73 and 21.80 fF for 30 steps around a fixed point at 21.76 fF). Once two steps lie on either
side of the fixed point (g(C) - C of both signs), the next C is taken by false position between
them, with the Illinois halving of the end kept twice. Both kinds of step count against the
limit of 30, and the iteration stops when g(C) differs from C by less than 0.1%. The sweeps
of the case 1 review (design review, section 11), run again at 7a6784f with scripts kept
outside the repository, settled every Ceff: 11,200 points on li1 lines of 10 to 344 um with 2
to 40 fF at the far end (every arc of the sample, 7 slews), and 12,800 points on pi models with
C1 of 0 to 2 fF, the longest in 26 steps. The errors are listed in the table below, and each
message names the net.

=============================================  ==========================================
condition                                      result
=============================================  ==========================================
count of steps used up                         error
lookup transition of 0 or less                 error, no ramp to fit (design review, R8)
lookup not a finite delay and transition       error
transition falling with load                   error, no drive resistance
no source found below the bracket limit        error
purely capacitive net                          C1 + C2 at once, no source (review, F2)
=============================================  ==========================================

The driver-pin delay is the table delay at Ceff matched at the delay threshold (x of 0.5 in both
kits), and the driver-pin transition is the table transition at a second Ceff matched at the
upper slew threshold (x of 0.8). A tool that reads the Liberty at these loads therefore sees
the figures that are gated.

The linear driver of section 5 checks the chain again. Its transition slope gives back
Rd = 1 kohm, and its transition equals the step value at every load, so the fitted source is a
step behind 1 kohm, the driver itself. The fixed points are given in the table below beside
the exact pin figures of that step into the pi model, which agree with the second review
(27.8 ps, 64.1 ps and 171.2 ps). Each iteration settles in 2 steps.

=========  ===========  ===========  ==========  ==============  ===========  ================
R          Ceff at 50%  Ceff at 80%  pin delay   pin transition  exact delay  exact transition
=========  ===========  ===========  ==========  ==============  ===========  ================
1 kohm     36.65 fF     82.34 fF     25.40 ps    114.15 ps       27.82 ps     171.20 ps
200 ohm    86.83 fF     96.71 fF     60.18 ps    134.06 ps       64.06 ps     156.57 ps
=========  ===========  ===========  ==========  ==============  ===========  ================

Note that with the exact driver the charge match still puts the pin delay 8.7% early at 1 kohm
and 6.1% early at 200 ohm, more than the ramp at the pin does (3.5% and 5.5%). The charge match
gives the exact delay for a driver of constant current, whose charge grows in proportion to
time, and this driver is a resistance. The transition comes closer to the exact one than with
the ramp. Over the wire resistance of the same pi model, the delay misses 5% or 2 ps for every R
from 163 to 1086 ohm, worst -11.8% at 638 ohm (design review, B2). Taking the delay from the
fitted source's own crossing into the pi model cut the development misses from 7 to 4 (hd) and 11
to 4 (hdll), but the driver-pin delay is kept as the table's delay at Ceff, so that a tool reading
the Liberty sees the figure that is gated.


9. Impulse response as a distribution
=====================================

The impulse response h_j(t) of a node of an RC tree is not negative and has unit area, so it can
be read as a probability density of time. Its time moments M_k are the integrals of t^k h_j(t).
Expanding e^(-st) in the Laplace transform and comparing with section 1 gives the circuit
convention

.. math::

   m_k = \frac{(-1)^k}{k!} M_k, \qquad M_1 = -m_1, \quad M_2 = 2 m_2, \quad M_3 = -6 m_3 .

The code of section 1 holds this convention, because a single R and C gives m1 = -RC and
m2 = R^2 C^2 there, and the exponential density of mean RC has M1 = RC and M2 = 2 R^2 C^2. The
mean, variance, third central moment and skewness are therefore

.. math::

   \mu = -m_1, \qquad
   \sigma^2 = M_2 - M_1^2 = 2 m_2 - m_1^2, \qquad
   \mu_3 = M_3 - 3 M_1 M_2 + 2 M_1^3 = -6 m_3 + 6 m_1 m_2 - 2 m_1^3, \qquad
   \gamma = \mu_3 / \sigma^3 .

A single pole (m_k = (-tau)^k) has sigma = tau and skewness 2. The ratio used by the slew blend
is

.. math::

   r = \frac{|m_1|}{\sqrt{m_2}} = \frac{\sqrt{2}\, \mu}{\sqrt{\mu^2 + \sigma^2}},

so r lies below sqrt(2), and r is 1 or more exactly when sigma is at most mu.

A lognormal time t = e^(M + S N), with N a standard normal variable, has E[t^n] =
e^(nM + n^2 S^2 / 2). With w = e^(S^2),

.. math::

   E[t] = e^M w^{1/2}, \qquad
   \mathrm{Var}[t] = e^{2M} w (w - 1), \qquad
   \gamma = (w + 2) \sqrt{w - 1} .

Its CDF is Phi((ln t - M) / S), so it reaches the fraction p at e^(M + S z_p) with
z_p = Phi^-1(p). The lognormal step response is this CDF. Its variance and skewness are both
positive, so a moment set whose variance or skewness is not positive has no lognormal fit and is
refused with an error that names the sink (``lognormal.LognormalError``). A sink on the driver
node has every moment zero, its impulse response is a unit impulse at t = 0, and its delay and
step slew are zero.

10. Lognormal delay
===================

LnD matches the mean and the second time moment, E[t] = -m1 and E[t^2] = 2 m2. Their quotient
gives w, and the mean then gives e^M:

.. math::

   w = e^{S^2} = \frac{2 m_2}{m_1^2}, \qquad
   e^M = \frac{-m_1}{\sqrt{w}} = \frac{m_1^2}{\sqrt{2 m_2}} .

The 50% delay is the median e^M,

.. math::

   \mathrm{LnD} = \frac{m_1^2}{\sqrt{2 m_2}}, \qquad
   \mathrm{D2M} = \frac{m_1^2 \ln 2}{\sqrt{m_2}} = \sqrt{2} \ln 2 \cdot \mathrm{LnD} .

The ratio sqrt(2) ln 2 is 0.98026, which the paper prints as 0.9802 (cut, not rounded, at four
places). Because w is at least 1, LnD never exceeds the Elmore delay. For another delay
threshold x the crossing is e^(M + S z_x), and S^2 is taken as log1p(sigma^2 / m1^2). On a single
pole LnD is tau / sqrt(2), 2.01% above the exact ln 2 tau, and D2M is exact.

11. Lognormal slew
==================

The slew thresholds l and h are fractions of the swing, 0.2 and 0.8 in both libraries. The slew
is the raw time between the two crossings of the fitted step response, with no derate:

.. math::

   \mathrm{LnS} = e^M \left( e^{S z_h} - e^{S z_l} \right) .

It is formed as e^(M + S z_l) expm1(S (z_h - z_l)) to keep its digits when S is small. For 10/90,
z_h = -z_l = sqrt(2) k with erf(k) = 0.8, so k = 0.90619 (printed 0.9062).

LnS12 takes M and S from section 10. LnS23 matches the variance and the skewness. Squaring the
lognormal skewness gives a cubic in w,

.. math::

   (w + 2)^2 (w - 1) = \gamma^2
   \quad\Longleftrightarrow\quad
   u^3 - 3u - (2 + \gamma^2) = 0, \qquad u = w + 1 .

Its discriminant (2 + gamma^2)^2 / 4 - 1 = gamma^2 (gamma^2 + 4) / 4 is positive, so the cubic
has one real root. By Cardano's formula, and because the two cube roots multiply to 1,

.. math::

   w = y + \frac{1}{y} - 1 = 1 + \frac{(y - 1)^2}{y}, \qquad
   y = \left( \frac{\gamma + \sqrt{\gamma^2 + 4}}{2} \right)^{2/3}
     = \exp\left( \tfrac{2}{3} \operatorname{asinh} \tfrac{\gamma}{2} \right) .

The code forms y - 1 with expm1 and w - 1 as (y - 1)^2 / y, so a small skewness keeps its
digits. The variance then sets the scale:

.. math::

   e^{2M} = \frac{\sigma^2}{w (w - 1)}, \qquad
   \mathrm{LnS}_{23} = \sigma\, \frac{e^{S z_h} - e^{S z_l}}{\sqrt{w (w - 1)}},

which is sigma times a factor of the skewness alone. As the skewness tends to 0, w - 1 tends to
gamma^2 / 9 and LnS23 tends to the normal slew sigma (z_h - z_l).

The constants recomputed by ``tests/test_lognormal.py`` are listed in the table below beside the
printed ones. The printed 2.206 is not met at skewness 2. The same formula gives 2.2056 at
skewness 2.02, and it rounds to 2.206 for skewness between 2.016 and 2.020, so the test of the
printed digits is kept as an expected failure.

===================================  ===========  =======  ===============================
quantity                             derived      printed  exact single pole
===================================  ===========  =======  ===============================
k with erf(k) = 0.8                  0.90619      0.9062
D2M / LnD                            0.98026      0.9802
root w at skewness 2                 1.35530
LnS23 factor, skewness 2, 10/90      2.2104       2.206    ln 9 = 2.1972 (+0.60%)
LnS23 factor, skewness 2, 20/80      1.3860                ln 4 = 1.3863 (-0.02%)
LnS23 factor, skewness 2.02, 10/90   2.2056
===================================  ===========  =======  ===============================

12. Slew blend
==============

LnS12 holds near the driver and LnS23 at the far end. The blend on r of section 9 is

.. math::

   \mathrm{LnS} =
   \begin{cases}
   \mathrm{LnS}_{23}, & r \ge 1, \\
   r\, \mathrm{LnS}_{23} + (1 - r)\, \mathrm{LnS}_{12}, & r < 1,
   \end{cases}

which is continuous at r = 1. The far end of an open uniform line of total R and C is the hand
case. Its transfer 1 / cosh(sqrt(sRC)) expands as 1 - x/2 + 5x^2/24 - 61x^3/720 with x = sRC, so

.. math::

   m_1 = -\frac{RC}{2}, \quad m_2 = \frac{5 (RC)^2}{24}, \quad m_3 = -\frac{61 (RC)^3}{720},
   \qquad r = \sqrt{6/5} = 1.0954, \quad \gamma = 0.8 \sqrt{6} = 1.9596 .

The exact step response is 1 - sum of 4 (-1)^(n+1) / ((2n - 1) pi) exp(-(2n - 1)^2 pi^2 t /
(4 RC)), taken to 4000 terms. Its errors are listed in the table below, where the inverted blend
swaps LnS12 and LnS23 and so gives LnS12 at this sink.

===============  ===============  ==============  ===============
quantity         exact            lognormal       inverted blend
===============  ===============  ==============  ===============
50% delay        0.378748 RC      LnD +2.26%
20/80 slew       0.565376 RC      LnS +0.65%      -12.53%
10/90 slew       0.900946 RC      LnS +0.60%      -9.77%
===============  ===============  ==============  ===============

13. Ramp input
==============

A saturated ramp of full length T (0 to 100%) is a step smoothed by the uniform density on
[0, T]. The response to it is the step response smoothed by the same density, and the
density of that response is h convolved with the uniform density. The uniform density has mean
T/2, variance T^2 / 12 and no third central moment, so the response to the ramp has

.. math::

   \mu_T = \mu + \tfrac{T}{2}, \qquad \sigma_T^2 = \sigma^2 + \tfrac{T^2}{12}, \qquad
   \mu_{3,T} = \mu_3, \qquad \gamma_T = \gamma \left( \frac{\sigma}{\sigma_T} \right)^3 .

Delays are taken from the time the ramp crosses the delay threshold x (T/2 at 50%), so the mean
stays mu on that scale and the offset of the median from the mean carries the delay.

LnD(T) follows the paper's section 5, which derives its weight from the assumption that the
Pearson skewness coefficient of the step response matches that of the ramp response. Taken
literally, an equal coefficient 3 (mu - median) / sigma would make the offset grow with sigma_T,
away from the Elmore limit. It is therefore read as a relation between that coefficient and the
moment skewness that both responses share. To first order a moderately skewed density has
mu - median = gamma sigma / 6, the first term of the Cornish-Fisher expansion at the median.
The offset is taken to scale with gamma sigma, and with gamma_T sigma_T = mu_3 / sigma_T^2 this
gives

.. math::

   \mu - \mathrm{LnD}(T) = \alpha\, (\mu - \mathrm{LnD}), \qquad
   \alpha = \frac{\sigma^2}{\sigma_T^2} = \frac{2 m_2 - m_1^2}{2 m_2 - m_1^2 + T^2 / 12},

.. math::

   \mathrm{LnD}(T) = \alpha\, \mathrm{LnD} - (1 - \alpha)\, m_1 .

It is LnD at T = 0 and tends to the Elmore delay as T grows. The same weight is applied to the
crossing of any other delay threshold. The paper's printed weight is damaged, and its exponent
reads as 5/2. That exponent does not follow from the stated assumption and is not used, although
it errs by less (at most +3.5% on the single pole).

Beside LnD(T), ``ramp_delay_convolved`` takes the threshold crossing of the mean-variance
lognormal step response convolved with the ramp, less xT. It is LnD at T = 0 and tends to the
lognormal's mean, the Elmore delay, as T grows, with no further assumption.

The response of a lognormal step response F to the ramp is, through the lognormal's partial
expectation,

.. math::

   y(t) = \frac{G(t) - G(t - T)}{T}, \qquad
   G(x) = \int_0^x F = x\, \Phi(a) - e^{M + S^2/2}\, \Phi(a - S), \qquad
   a = \frac{\ln x - M}{S},

with G = 0 for x of 0 or below. Because F(t - T) <= y(t) <= F(t), the crossing of p lies between
the step crossing e^(M + S z_p) and that time plus T. ``_ramp_crossing`` solves it for every sink
at once by Newton steps, with a bisection step wherever Newton leaves the bracket, to a relative
1e-10. Where T is below 1e-5 of the step crossing, the difference of G loses digits, and the
crossing is taken as the step crossing plus T/2, whose error is of the order of the square of
that ratio. A crossing that has not settled within 200 steps is an error naming the sink.
``tests/test_lognormal.py`` checks the closed form against an independent quadrature of F over
the ramp to 1e-9 for ramps from 3e-5 to 1e4 times the time scale and shapes of 0.05 to 1.8.

The slew under the ramp is the time between the crossings of l and h by a lognormal step
response convolved with the ramp. That lognormal keeps the shape S of the LnS23 fit, and its
time scale is set so that its own step slew equals the blended LnS:

.. math::

   e^{M} = \frac{\mathrm{LnS}}{e^{S z_h} - e^{S z_l}} .

For r of 1 or more this is the LnS23 fit itself, and below it the blend still sets the ramp
slew, so an inverted blend shows under every ramp. On the far sink of a 1 kohm driver into
20 fF, 1 kohm and 80 fF (r = 1.026), the step slew is 237.1 ps and the inverted blend gives
189.8 ps. Under a 200 ps ramp the slew is 255.8 ps and the inverted blend gives 214.2 ps
(-16.3%). Keeping the LnS23 time scale and adjusting S instead was also run, with a script kept
outside the repository, on a 40-section line with a branch. It differed from the chosen form by
less than 2% of the exact slew at every node tried (r of 0.37 to 1.10) and ramp tried (0.3 to
10 Elmore delays). At T = 0 the ramp slew is the blended LnS, and for long ramps it
tends to (h - l) T.

The errors of the ramp forms against the exact single pole are given in the table below, in
percent, at each ramp length T over tau. The exact response is that of section 6.

=====  ==========  ===============  ===========  ===========
T/tau  LnD(T)      convolved delay  20/80 slew   10/90 slew
=====  ==========  ===============  ===========  ===========
0      +2.014      +2.014           -0.022       +0.598
1      -0.658      +3.690           +1.348       -0.546
2      -7.259      +1.825           +0.613       -1.008
3      -8.522      -0.180           +0.610       -0.685
4      -7.710      -0.998           +0.449       -0.302
10     -2.897      -0.824           -0.068       +0.015
100    -0.035      -0.000           +0.000       +0.000
=====  ==========  ===============  ===========  ===========

Every slew and every convolved delay meets the 5% bound of the far-end slew gate. LnD(T) misses
it at T of 2, 3 and 4 tau. There its weight (0.750, 0.571 and 0.429) falls more slowly than the
share of LnD's offset from the Elmore delay that the exact delay keeps (0.541, 0.307 and 0.179).
These three points are kept in the tests as strict expected failures. On the far end of the
uniform line of section 12, with T over the Elmore delay of 1, 3 and 10, the 20/80 ramp slew errs
by +1.13%, +0.44% and -0.02%, LnD(T) by -0.83%, -5.88% and -1.61%, and the convolved delay by
+2.12%, -0.39% and -0.26%.

14. Cost
========

``lognormal.throughput`` times the metrics on 200,000 made-up sinks, half chains of one to
four poles (r of 1 or more) and half mixtures of two poles (r below 1). numpy runs the
element-wise work on one thread. In the runs of 2026-12-20 at the commit that added the module,
each the best of three passes, the process was held to one core with ``taskset`` on a shared
machine (load about 2.6), and its processor time equalled its wall time. The step set (LnD and the blended LnS) ran at 1.9 to
2.4 million sinks per second. The ramp set, which adds LnD(T) and the ramp slew with a ramp of
one Elmore delay, ran at 0.26 to 0.33 million sinks per second, and 0.43 million with a ramp of
0.1 Elmore delay. Each ramp crossing of that set settled within four steps.
