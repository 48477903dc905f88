import math
from dataclasses import dataclass, replace

import control
import numpy as np
from scipy import signal
from scipy.linalg import expm

from . import equations, settling

NS = 1e-9
BAND = 0.8e-3
T_FINAL = 10e-6     # final value read 10 us after the step, as the settle bench does
T_P2 = 19e-9        # p2 at 25 MS/s


@dataclass(frozen=True)
class Amplifier:
    """The BPFF amplifier as fitted: rates in rad/s, umax in volts at the amplifier input."""
    a0: float
    wp1: float
    wp2: float
    wz: float
    wp3: float
    h0: float
    w0: float
    q: float
    wff: float
    umax: float = math.inf

    def open_loop(self):
        return equations.compensated(self.a0, self.wp1, self.h0, self.w0, self.q,
                                     self.wp2, self.wz, self.wp3, self.wff)

    def moved(self, name, factor):
        return replace(self, **{name: getattr(self, name) * factor})


def loop_margins(amp, beta):
    """Crossover (Hz) and phase margin (deg) of beta A_c."""
    _, pm, _, wc = control.margin(beta * amp.open_loop())
    if not (math.isfinite(pm) and math.isfinite(wc)):
        raise settling.WaveformError("model loop has no crossover")
    return wc / (2 * math.pi), pm


# STATE SPACE
# Time in ns and rates in rad/ns keep the coefficients near 1. The loop is
#   e = beta (r - vout)              error at the amplifier input
#   g = e + F(s) e                   fold-node drive, F = H (1 + s/wp1)/A0 the FF share
#   u = umax tanh(g/umax)            slewing: the pairs steer their tails and the fold node's
#                                    current runs out, gradually
#   x = A0/(1 + s/wp1) u             X, integrated on Cc
#   vout = P2(s) x                   output stage, Miller zero and pole

def _blocks(amp):
    wp1 = amp.wp1 * NS
    w0 = amp.w0 * NS
    bw = w0 / amp.q
    ff_num = (amp.h0 / amp.a0) * bw * np.array([1 / wp1, 1.0, 0.0])
    ff_den = np.polymul([1.0, bw, w0**2], [1 / (amp.wff * NS), 1.0])
    out_num = [1 / (amp.wz * NS), 1.0]
    out_den = np.polymul([1 / (amp.wp2 * NS), 1.0], [1 / (amp.wp3 * NS), 1.0])
    return signal.tf2ss(ff_num, ff_den), signal.tf2ss(out_num, out_den), wp1


def _system(amp, beta):
    (af, bf, cf, df), (ap, bp, cp, dp), wp1 = _blocks(amp)
    if np.any(dp != 0):
        raise ValueError("output path must be strictly proper")
    nf, npp = af.shape[0], ap.shape[0]
    n = nf + 1 + npp
    cy = np.zeros(n)
    cy[nf + 1:] = cp[0]
    m = np.zeros((n, n))
    m[:nf, :nf] = af
    m[:nf, :] -= beta * np.outer(bf[:, 0], cy)
    m[nf, nf] = -wp1
    m[nf + 1:, nf + 1:] = ap
    m[nf + 1:, nf] = bp[:, 0]
    bu = np.zeros(n)
    bu[nf] = amp.a0 * wp1
    br = np.zeros(n)
    br[:nf] = beta * bf[:, 0]
    # g = cg x + dg r
    cg = np.zeros(n)
    cg[:nf] = cf[0]
    cg -= (1 + df[0, 0]) * beta * cy
    dg = (1 + df[0, 0]) * beta
    return m, bu, br, cg, dg, cy


def _discrete(m, inputs, h):
    n = m.shape[0]
    k = inputs.shape[1]
    big = np.zeros((n + k, n + k))
    big[:n, :n] = m
    big[:n, n:] = inputs
    e = expm(big * h)
    return e[:n, :n], e[:n, n:]


def step_response(amp, beta, vstep, t_stop=T_FINAL + 50e-9, h_ns=0.002, clear_ns=20.0,
                  t_nonlinear_ns=None):
    """Differential output after a step of vstep, from zero: (time in s, vout in V).

    The loop runs with the clip on the fold-node drive until the drive has stayed inside it
    for clear_ns, then on as the linear loop, exactly, to t_stop. With t_nonlinear_ns the
    run stops there instead.
    """
    m, bu, br, cg, dg, cy = _system(amp, beta)
    phi, gamma = _discrete(m, np.column_stack([bu, br]), h_ns)
    gu, gr = gamma[:, 0], gamma[:, 1]
    x = np.zeros(m.shape[0])
    times = [0.0]
    values = [0.0]
    last_clip = 0.0
    t = 0.0
    limit = amp.umax
    stop_ns = t_nonlinear_ns if t_nonlinear_ns is not None else 2000.0
    while t < stop_ns:
        g = cg @ x + dg * vstep
        if math.isinf(limit):
            u = g
        else:
            u = limit * math.tanh(g / limit)
            if abs(g) > 0.02 * limit:
                last_clip = t
        x = phi @ x + gu * u + gr * vstep
        t += h_ns
        times.append(t)
        values.append(cy @ x)
        if t_nonlinear_ns is None and t - last_clip > clear_ns and t > 2 * clear_ns:
            break
    else:
        if t_nonlinear_ns is None:
            raise settling.WaveformError("model still slewing after 2 us")
    if t_nonlinear_ns is not None:
        return np.array(times) * NS, np.array(values)

    # LINEAR LOOP
    mcl = m + np.outer(bu, cg)
    bcl = br + bu * dg
    for step_ns, end_ns in ((0.01, 200.0), (1.0, 2000.0), (10.0, t_stop / NS)):
        if t >= end_ns:
            continue
        phi, gamma = _discrete(mcl, bcl[:, None], step_ns)
        count = int(math.ceil((end_ns - t) / step_ns))
        for _ in range(count):
            x = phi @ x + gamma[:, 0] * vstep
            t += step_ns
            times.append(t)
            values.append(cy @ x)
    return np.array(times) * NS, np.array(values)


# PREDICTIONS

def settling_time(amp, beta, vstep):
    t, v = step_response(amp, beta, vstep)
    return settling.settling_time(t, v, 0.0, BAND, t_final=T_FINAL)


def model_slew(amp, beta, vstep):
    t, v = step_response(amp, beta, vstep, t_nonlinear_ns=40.0)
    return settling.slew_rate(t, v, 0.0, 0.0, v[-1])


def fit_slew(amp, beta, vstep, slew_target):
    """umax that gives the model the transistors' 10-60 % slope; inf if the linear loop is slower."""
    linear = model_slew(amp, beta, vstep)
    if linear <= slew_target:
        return math.inf
    low, high = 1e-4, beta * vstep * 10
    if model_slew(replace(amp, umax=high), beta, vstep) < slew_target:
        return math.inf
    for _ in range(30):
        mid = math.sqrt(low * high)
        if model_slew(replace(amp, umax=mid), beta, vstep) < slew_target:
            low = mid
        else:
            high = mid
        if high / low < 1.002:
            break
    return math.sqrt(low * high)


PARAMETERS = ("h0", "w0", "q")


def robustness(amp, beta, vstep, factor=0.1):
    """0.1 % settling with each of H0, w0 and Q moved by +-10 % alone: {case: seconds}."""
    cases = {}
    for name in PARAMETERS:
        for sign, label in ((1, "+"), (-1, "-")):
            moved = amp.moved(name, 1 + sign * factor)
            cases[f"{name}{label}"] = settling_time(moved, beta, vstep)
    return cases


def memory(amp, beta, vstep, t_p2=T_P2):
    """Part of the step left at the end of p2 against the final value, as a fraction.

    The fast modes are gone by then, so this is the doublet's slow state that the next sample
    inherits if p1 does not clear it: an upper bound on the stage's memory.
    """
    t, v = step_response(amp, beta, vstep)
    return abs(settling.value_at(t, v, t_p2) - settling.value_at(t, v, T_FINAL)) / abs(vstep)
