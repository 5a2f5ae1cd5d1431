# =============================================================================
# tests/cases/review/second_review.py  figures for the second review cases
# =============================================================================
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

LOW, MID, HIGH = 0.2, 0.5, 0.8
RAMP_SHARE = HIGH - LOW

DRIVER_R = 1e3
NEAR_C = 20e-15
FAR_C = 80e-15
NET_R = (1e3, 200.0)
RATIOS = (0, 1, 2, 3, 4, 5, 10, 100)
PS = 1e12


# -----------------------------------------------------------------------------
# Lognormal metrics
# -----------------------------------------------------------------------------
def single_pole_moments(tau):
    return np.array([(-tau) ** k for k in (1, 2, 3)])


def spread(moments):
    m1, m2, m3 = moments
    variance = 2 * m2 - m1 ** 2
    skewness = (-6 * m3 + 6 * m1 * m2 - 2 * m1 ** 3) / variance ** 1.5
    return variance, skewness


def fit_mean_variance(moments):
    m1, m2, _ = moments
    width = 2 * m2 / m1 ** 2
    return np.log(m1 ** 2 / np.sqrt(2 * m2)), np.sqrt(np.log(width))


def fit_variance_skewness(moments):
    # lognormal skewness is x^3 + 3x with x^2 = e^(S^2) - 1, so take the real root
    variance, skewness = spread(moments)
    root = np.sqrt(skewness ** 2 / 4 + 1)
    x = np.cbrt(skewness / 2 + root) + np.cbrt(skewness / 2 - root)
    width = 1 + x ** 2
    scale = 0.5 * np.log(variance / (width * (width - 1)))
    return scale, np.sqrt(np.log(width))


def lognormal_slew(scale, shape, low=LOW, high=HIGH):
    return np.exp(scale) * (np.exp(shape * ndtri(high)) - np.exp(shape * ndtri(low)))


def lnd(moments):
    return np.exp(fit_mean_variance(moments)[0])


def lns(moments):
    m1, m2, _ = moments
    ratio = abs(m1) / np.sqrt(m2)
    slew23 = lognormal_slew(*fit_variance_skewness(moments))
    if ratio >= 1:
        return slew23
    return ratio * slew23 + (1 - ratio) * lognormal_slew(*fit_mean_variance(moments))


def lognormal_ramp_response(scale, shape, length):
    def integral(t):
        t = np.maximum(t, 1e-300)
        a = (np.log(t) - scale) / shape
        return t * ndtr(a) - np.exp(scale + shape ** 2 / 2) * ndtr(a - shape)

    if length == 0:
        return lambda t: ndtr((np.log(max(t, 1e-300)) - scale) / shape)
    return lambda t: (integral(t) - integral(t - length)) / length


# -----------------------------------------------------------------------------
# Exact linear responses
# -----------------------------------------------------------------------------
def crossing(wave, level, stop):
    return brentq(lambda t: wave(t) - level, 0.0, stop, xtol=1e-22, rtol=1e-14)


def slew_of(wave, stop):
    return crossing(wave, HIGH, stop) - crossing(wave, LOW, stop)


def driven_pi(driver_r, near_c, net_r, far_c):
    conductance = np.array([[1 / driver_r + 1 / net_r, -1 / net_r],
                            [-1 / net_r, 1 / net_r]])
    capacitance = np.diag([near_c, far_c])
    rates, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
    weights = np.linalg.solve(vectors, -np.ones(2))

    def node(index):
        return lambda t: 1 + float(np.real(vectors[index] @ (weights * np.exp(rates * t))))

    return node(0), node(1)


def tree_moments(driver_r, near_c, net_r, far_c):
    conductance = np.array([[1 / driver_r + 1 / net_r, -1 / net_r],
                            [-1 / net_r, 1 / net_r]])
    capacitance = np.diag([near_c, far_c])
    moment = np.linalg.solve(conductance, np.array([1 / driver_r, 0.0]))
    moments = []
    for _ in range(3):
        moment = -np.linalg.solve(conductance, capacitance @ moment)
        moments.append(moment[1])
    return np.array(moments)


def ramp_through_pole(tau, length):
    # full ramp from 0 to 1 over [0, length] into one pole, exact
    if length == 0:
        return lambda t: 1 - np.exp(-t / tau) if t > 0 else 0.0

    def wave(t):
        if t <= 0:
            return 0.0
        if t <= length:
            return (t - tau * (1 - np.exp(-t / tau))) / length
        return 1 - tau / length * np.expm1(length / tau) * np.exp(-t / tau)

    return wave


# -----------------------------------------------------------------------------
# Iterative Ceff for a linear driver
# -----------------------------------------------------------------------------
# The table of a resistor driven by a step is its lumped RC response.
def nldm(capacitance):
    return np.log(2) * DRIVER_R * capacitance, np.log(4) * DRIVER_R * capacitance


def matched_ceff(net_r, level):
    tau = net_r * FAR_C
    ceff = NEAR_C + FAR_C
    for _ in range(30):
        length = nldm(ceff)[1] / RAMP_SHARE
        charge = NEAR_C * level + FAR_C * ramp_through_pole(tau, length)(level * length)
        # charge up to the threshold over the threshold voltage, not the full swing
        update = charge / level
        if abs(update - ceff) < 1e-3 * ceff:
            return update
        ceff = update
    raise RuntimeError("Ceff did not settle")


# -----------------------------------------------------------------------------
# ngspice check of case 1
# -----------------------------------------------------------------------------
DECK = """* second review case 1, linear driver into pi nets
vstep src 0 pwl(0 0 1f 1)
rd1 src pin1 1k
c11 pin1 0 20f
rn1 pin1 sink1 1k
c21 sink1 0 80f
rd2 src pin2 1k
c12 pin2 0 20f
rn2 pin2 sink2 200
c22 sink2 0 80f
rd3 src lump 1k
c3 lump 0 100f
.option reltol=1e-6 abstol=1e-15
.tran 0.01p 3n 0 0.01p
.meas tran pin1_mid   when v(pin1)=0.5
.meas tran pin1_low   when v(pin1)=0.2
.meas tran pin1_high  when v(pin1)=0.8
.meas tran sink1_mid  when v(sink1)=0.5
.meas tran sink1_low  when v(sink1)=0.2
.meas tran sink1_high when v(sink1)=0.8
.meas tran pin2_mid   when v(pin2)=0.5
.meas tran sink2_low  when v(sink2)=0.2
.meas tran sink2_high when v(sink2)=0.8
.meas tran lump_low   when v(lump)=0.2
.meas tran lump_high  when v(lump)=0.8
.end
"""


def run_ngspice():
    if shutil.which("ngspice") is None:
        return None
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "case1.sp"
        deck.write_text(DECK)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                                text=True, cwd=folder, timeout=60)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    names = re.findall(r"^\.meas tran (\w+)", DECK, re.M)
    missing = [name for name in names if name not in found]
    if result.returncode or missing:
        raise RuntimeError(f"ngspice failed, missing {missing}")
    return {name: float(found[name]) for name in names}


# -----------------------------------------------------------------------------
# Case 1, linear driver into a pi net
# -----------------------------------------------------------------------------
def error(model, exact):
    return 100 * (model / exact - 1)


def case_one(row):
    exact = {}
    for net_r in NET_R:
        pin, sink = driven_pi(DRIVER_R, NEAR_C, net_r, FAR_C)
        exact[net_r] = dict(
            pin_mid=crossing(pin, MID, 1e-8), pin_slew=slew_of(pin, 1e-8),
            sink_mid=crossing(sink, MID, 1e-8), sink_slew=slew_of(sink, 1e-8))

    # quoted figures, R 1 kohm
    one = exact[1e3]
    lump_slew = nldm(NEAR_C + FAR_C)[1]
    net = single_pole_moments(1e3 * FAR_C)
    quadrature = np.hypot(lump_slew, lns(net))
    bound = one["pin_mid"] - net[0]
    row("sink delay, exact",                       "128",  one["sink_mid"] * PS)
    row("sink slew, exact",                        "236",  one["sink_slew"] * PS)
    row("pin delay, exact",                        "28",   one["pin_mid"] * PS)
    row("pin slew, exact",                         "",     one["pin_slew"] * PS)
    row("pin slew, lookup at 100 fF",              "139",  lump_slew * PS)
    row("net slew, ln4 R C2",                      "111",  np.log(4) * 1e3 * FAR_C * PS)
    row("net slew, LnS",                           "",     lns(net) * PS)
    row("sink slew, lookup and LnS in quadrature", "177",  quadrature * PS)
    row("  error",                                 "-25",  error(quadrature, one["sink_slew"]), "%")
    row("net Elmore delay",                        "80",   -net[0] * PS)
    row("path delay bound, exact pin + Elmore",    "108",  bound * PS)
    row("  error",                                 "-16",  error(bound, one["sink_mid"]), "%")

    # exact pin 50% and slew as a ramp, propagated exactly
    length = one["pin_slew"] / RAMP_SHARE
    wave = ramp_through_pole(1e3 * FAR_C, length)
    ramp_delay = one["pin_mid"] + crossing(wave, MID, 1e-8) - length / 2
    ramp_slew = slew_of(wave, 1e-8)
    row("exact pin as ramp, exact net, delay",     "",     ramp_delay * PS)
    row("  error",                                 "",     error(ramp_delay, one["sink_mid"]), "%")
    row("exact pin as ramp, exact net, slew",      "",     ramp_slew * PS)
    row("  error",                                 "",     error(ramp_slew, one["sink_slew"]), "%")

    # R 200 ohm
    two = exact[200.0]
    net = single_pole_moments(200.0 * FAR_C)
    quadrature = np.hypot(lump_slew, lns(net))
    bound = two["pin_mid"] - net[0]
    row("R 200 sink delay, exact",                 "",     two["sink_mid"] * PS)
    row("R 200 sink slew, exact",                  "",     two["sink_slew"] * PS)
    row("R 200 sink slew, lookup and LnS",         "",     quadrature * PS)
    row("  error",                                 "-10",  error(quadrature, two["sink_slew"]), "%")
    row("R 200 path delay bound, exact pin",       "",     bound * PS)
    row("  error",                                 "",     error(bound, two["sink_mid"]), "%")

    # iterative Ceff as planned
    for net_r in NET_R:
        tag = f"R {net_r:.0f}"
        delay_ceff = matched_ceff(net_r, MID)
        slew_ceff = matched_ceff(net_r, HIGH)
        pin_delay = nldm(delay_ceff)[0]
        pin_slew = nldm(slew_ceff)[1]
        net = single_pole_moments(net_r * FAR_C)
        sink_slew = np.hypot(pin_slew, lns(net))
        bound = pin_delay - net[0]
        row(f"{tag} Ceff matched to 50%",          "",     delay_ceff * 1e15, "fF")
        row(f"{tag} Ceff matched to 80%",          "",     slew_ceff * 1e15, "fF")
        row(f"{tag} pin delay at Ceff",            "",     pin_delay * PS)
        row("  error",                             "",     error(pin_delay, exact[net_r]["pin_mid"]), "%")
        row(f"{tag} pin slew at Ceff",             "",     pin_slew * PS)
        row(f"{tag} sink slew, Ceff and LnS",      "",     sink_slew * PS)
        row("  error",                             "",     error(sink_slew, exact[net_r]["sink_slew"]), "%")
        row(f"{tag} path delay bound, Ceff",       "",     bound * PS)
        row("  error",                             "",     error(bound, exact[net_r]["sink_mid"]), "%")

    # driver resistance inside the tree, step source
    for net_r in NET_R:
        tag = f"R {net_r:.0f}"
        moments = tree_moments(DRIVER_R, NEAR_C, net_r, FAR_C)
        row(f"{tag} sink r with driver R",         "",     abs(moments[0]) / np.sqrt(moments[1]), "")
        row(f"{tag} LnD with driver R, error",     "",     error(lnd(moments), exact[net_r]["sink_mid"]), "%")
        row(f"{tag} LnS with driver R, error",     "",     error(lns(moments), exact[net_r]["sink_slew"]), "%")

    # ngspice
    spice = run_ngspice()
    if spice is None:
        row("ngspice not on PATH, check skipped",  "",     float("nan"), "")
        return
    row("ngspice pin delay",                       "28",   spice["pin1_mid"] * PS)
    row("ngspice pin slew",                        "",     (spice["pin1_high"] - spice["pin1_low"]) * PS)
    row("ngspice sink delay",                      "128",  spice["sink1_mid"] * PS)
    row("ngspice sink slew",                       "236",  (spice["sink1_high"] - spice["sink1_low"]) * PS)
    row("ngspice 100 fF slew",                     "139",  (spice["lump_high"] - spice["lump_low"]) * PS)
    row("ngspice R 200 pin delay",                 "",     spice["pin2_mid"] * PS)
    row("ngspice R 200 sink slew",                 "",     (spice["sink2_high"] - spice["sink2_low"]) * PS)


# -----------------------------------------------------------------------------
# Case 3, full ramp into one pole, tau = 1
# -----------------------------------------------------------------------------
def case_three(row):
    pole = single_pole_moments(1.0)
    fitted = fit_variance_skewness(pole)
    step_slew = np.log(4)
    wave = ramp_through_pole(1.0, 3.0)
    row("skewness of one pole",                    "",      spread(pole)[1], "")
    row("LnS23 step slew 20/80",                   "",      lognormal_slew(*fitted), "tau")
    row("LnS23 step slew 10/90",                   "",      lognormal_slew(*fitted, 0.1, 0.9), "tau")
    row("T 3, exact 20% crossing",                 "1.338", crossing(wave, LOW, 50), "tau")
    row("T 3, exact 80% crossing",                 "3.460", crossing(wave, HIGH, 50), "tau")
    row("T 3, exact slew",                         "2.122", slew_of(wave, 50), "tau")
    row("T 3, ln4 and 0.6 T in quadrature",        "2.272", np.hypot(step_slew, 0.6 * 3), "tau")

    def errors(length):
        stop = length + 60.0
        exact_slew = slew_of(ramp_through_pole(1.0, length), stop)
        convolved = slew_of(lognormal_ramp_response(*fitted, length), stop)
        return (exact_slew,
                error(np.hypot(step_slew, RAMP_SHARE * length), exact_slew),
                error(np.hypot(lns(pole), RAMP_SHARE * length), exact_slew),
                error(convolved, exact_slew))

    quoted = {0: "0", 1: "4.6", 2: ">5", 3: "7.1", 4: ">5", 10: "1.8", 100: "0"}
    for ratio in RATIOS:
        exact_slew, plain, metric, convolved = errors(float(ratio))
        row(f"T/tau {ratio:<3} exact slew",        "",      exact_slew, "tau")
        row("  ln4 in quadrature, error",          quoted.get(ratio, ""), plain, "%")
        row("  LnS in quadrature, error",          "",      metric, "%")
        row("  LnS23 convolved, error",            "0.6" if ratio == 3 else "", convolved, "%")

    # sweep at 0.05 tau
    sweep = np.linspace(0.0, 10.0, 201)
    table = np.array([errors(length)[1:] for length in sweep])
    plain, convolved = table[:, 0], np.abs(table[:, 2])
    above = sweep[plain > 5.0]
    row("sweep worst quadrature error",            "",      plain.max(), "%")
    row("  at T/tau",                              "",      sweep[plain.argmax()], "")
    row("  above 5% from T/tau",                   "",      above.min(), "")
    row("  above 5% up to T/tau",                  "",      above.max(), "")
    row("sweep worst convolved |error|",           "",      convolved.max(), "%")
    row("  at T/tau",                              "",      sweep[convolved.argmax()], "")


def main():
    print(f"{'case':<5}{'quantity':<42}{'quoted':>8}{'computed':>12}  unit")
    for case, compute in ((1, case_one), (3, case_three)):
        def row(quantity, quote, value, unit="ps", case=case):
            print(f"{case:<5}{quantity:<42}{quote:>8}{value:>12.4f}  {unit}")
        compute(row)


if __name__ == "__main__":
    main()
