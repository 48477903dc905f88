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
    """The BPFF amplifier as fitted: rates in rad/s; umax and uinj, the currents that the main
    and the injection pair steer at most, in volts at the main pair's input (current over gm1);
    uff, the FF pair's, in volts at its own input (current over its Gm at balance)."""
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
    uinj: float = math.inf
    uff: float = math.inf
    miller: float = 0.0

    def open_loop(self):
        return equations.compensated(self.a0, self.wp1, self.h0, self.w0, self.q,
                                     self.wp2, self.wz, self.wp3, self.wff)

    def loop_gain(self, beta):
        """beta A_c with the FF pair's Miller share on the sum nodes; beta is the network's
        own feedback factor, with the fd nodes still."""
        return beta * self.open_loop() * equations.miller_factor(self.miller, self.wff)

    def moved(self, name, factor):
        return replace(self, **{name: getattr(self, name) * factor})


def loop_margins(amp, beta):
    """Crossover (Hz) and phase margin (deg) of the loop gain."""
    _, pm, _, wc = control.margin(amp.loop_gain(beta))
    if not (math.isfinite(pm) and math.isfinite(wc)):
        raise settling.WaveformError("model loop has no crossover")
    return wc / (2 * math.pi), pm


# STATE SPACE
# Time in ns and rates in rad/ns keep the coefficients near 1. The loop is
#   e = beta (r - vout) - mu d       error at the amplifier input: the network's divider, less
#                                    the FF pair's Cgd to fd (fd swings against the sum nodes)
#   w = uff tanh(e/uff)              the FF pair's current into fd, at most its tails
#   d = w/(1 + s/wff)                fd, in the FF pair's input volts (fd's own pole wff)
#   f = F(s) w                       the FF path up to the injection gates, F = H (1 + s/wp1)/A0
#                                    (its fd pole wff and the C2-R2 high-pass)
#   u = umax tanh(e/umax)            fold-node drive: each pair steers at most its tail, the
#     + uinj tanh(f/uinj)            main pair at once, the injection pair behind its gates
#   x = A0/(1 + s/wp1) u             X, integrated on Cc
#   vout = P2(s) x                   output stage, Miller zero and pole
# The recovery after the kick: the sum nodes' error drives fd, which C2 carries to the
# injection gates; they pass the injection pair's linear range by far, and come back only at
# the rate of the FF path's high pole, while the main pair has long left its limit. Until
# then the injection pair delivers its whole tail into the fold nodes, and X goes on rising.
# What the injection pair did not deliver in the kick the main pair makes up later, while the
# C2-R2 high-pass keeps what the FF pair put into fd: the difference is the doublet's slow
# tail after a large step, and the FF pair's own limit sets its size.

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
    """States: the FF path, X, the output path, fd. Inputs: u into X, w into the FF path and
    fd."""
    (af, bf, cf, df), (ap, bp, cp, dp), wp1 = _blocks(amp)
    if np.any(dp != 0) or np.any(df != 0):
        raise ValueError("output and FF paths must be strictly proper")
    nf, npp = af.shape[0], ap.shape[0]
    n = nf + 1 + npp + 1
    wd = amp.wff * NS
    cy = np.zeros(n)
    cy[nf + 1:n - 1] = cp[0]
    m = np.zeros((n, n))
    m[:nf, :nf] = af
    m[nf, nf] = -wp1
    m[nf + 1:n - 1, nf + 1:n - 1] = ap
    m[nf + 1:n - 1, nf] = bp[:, 0]
    m[n - 1, n - 1] = -wd
    bu = np.zeros(n)
    bu[nf] = amp.a0 * wp1
    bw = np.zeros(n)
    bw[:nf] = bf[:, 0]
    bw[n - 1] = wd
    # e = ce x + de r, f = cff x
    ce = -beta * cy
    ce[n - 1] = -amp.miller
    de = beta
    cff = np.zeros(n)
    cff[:nf] = cf[0]
    return m, bu, bw, ce, de, cff, cy


def _limit(value, limit):
    return value if math.isinf(limit) else limit * math.tanh(value / limit)


def drive(amp, e, f):
    """Fold-node drive u of the error e and the FF path's signal f (main-pair volts)."""
    return _limit(e, amp.umax) + _limit(f, amp.uinj)


def ff_input(amp, e):
    """The FF pair's current into fd, in volts at its input."""
    return _limit(e, amp.uff)


def _clipping(amp, e, f):
    return abs(e) > 0.02 * min(amp.umax, amp.uff) or abs(f) > 0.02 * amp.uinj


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
    m, bu, bw, ce, de, cff, cy = _system(amp, beta)
    phi, gamma = _discrete(m, np.column_stack([bu, bw]), h_ns)
    gu, gw = gamma[:, 0], gamma[:, 1]
    x = np.zeros(m.shape[0])
    times = [0.0]
    values = [0.0]
    last_clip = 0.0
    t = 0.0
    stop_ns = t_nonlinear_ns if t_nonlinear_ns is not None else 2000.0
    while t < stop_ns:
        e = ce @ x + de * vstep
        f = cff @ x
        u = drive(amp, e, f)
        if _clipping(amp, e, f):
            last_clip = t
        x = phi @ x + gu * u + gw * ff_input(amp, e)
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
    mcl = m + np.outer(bu, ce + cff) + np.outer(bw, ce)
    bcl = (bu + bw) * de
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


def pair_limit(volts, current):
    """The current that a pair steers at most (half the span of its DC transfer), and its
    transconductance at balance, from a sweep of its differential gate voltage: (I, gm)."""
    v = np.asarray(volts, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.size < 5 or np.any(np.diff(v) <= 0) or not (v[0] < 0 < v[-1]):
        raise ValueError("pair sweep must rise through zero")
    span = (i[-1] - i[0]) / 2
    gm = float(np.interp(0.0, v, np.gradient(i, v)))
    if not (span > 0 and gm > 0):
        raise ValueError("pair transfer does not rise")
    return span, gm


# X AND THE OUTPUT STAGE
# X carries vout/A2 and the current that charges the output, over gm2: with the fitted stage
# vout/vx = -A2 (1 + s/wb)/(1 + s/wa), each side of X moves by (1 + s/wa)/(A2 (1 + s/wb)) of
# half the differential output, against the output's direction (M2 is an inverter). The side
# whose output rises loses gate drive on its M2.

def x_swing(amp, beta, vstep, a2, wa, wb, t_ns=40.0):
    """Largest fall of X on one side in the step (V) from the model's output, small-signal."""
    t, v = step_response(amp, beta, vstep, t_nonlinear_ns=t_ns)
    x = -signal.lsim(([1 / (wa * NS), 1.0], [1 / (wb * NS), 1.0]), v / (2 * a2), t / NS)[1]
    return float(np.max(-x * np.sign(vstep)))


# M2 ON ITS OWN CURVE
# The small-signal fall dx asks M2 to shed gm2 dx of its current; M2 sheds it along its own
# transfer, which flattens toward threshold, so its gate falls further than dx. Past the whole
# current the side is off.

def m2_fall(v_gate, i_drain, x0, small_signal_fall):
    """(gate fall, current left) of M2 from x0 for a small-signal fall, on its DC curve."""
    v = np.asarray(v_gate, dtype=float)
    i = np.asarray(i_drain, dtype=float)
    if v.size < 5 or np.any(np.diff(v) <= 0) or np.any(np.diff(i) <= 0):
        raise ValueError("M2's current must rise with its gate")
    if not v[0] <= x0 <= v[-1] + 0.01:
        raise ValueError(f"held X at {x0:.4g} V is outside M2's sweep")
    slope = np.gradient(i, v, edge_order=2)
    i0 = float(np.interp(x0, v, i, right=i[-1] + slope[-1] * (x0 - v[-1])))
    gm2 = float(np.interp(x0, v, slope))
    left = i0 - gm2 * small_signal_fall
    if left <= i[0]:
        return x0 - v[0], 0.0
    return x0 - float(np.interp(left, i, v)), left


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
