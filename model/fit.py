import math

import numpy as np
from scipy.optimize import least_squares

TWO_PI = 2 * math.pi


class FitError(RuntimeError):
    """A fit that did not converge or does not describe its data."""


# LOOP GAIN FORMS
# The held benches leave the sum nodes on their capacitors, and the off switches leak, so the
# measured loop gain has a high-pass s/(s + wl) near 100 Hz. It is fitted and dropped: over a
# 19 ns phase it is a constant.

def leak(s, wl):
    return s / (s + wl)


def main_form(s, k, wl, wp1, wp2, wz, wp3):
    return k * leak(s, wl) * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2) * (1 + s / wp3))


def output_form(s, wp2, wz, wp3):
    return (1 + s / wz) / ((1 + s / wp2) * (1 + s / wp3))


def bandpass_form(s, h, w0, q, wff):
    return h * (w0 / q) * s / ((s**2 + (w0 / q) * s + w0**2) * (1 + s / wff))


def miller_form(s, mu, wff):
    return 1 / (1 + mu / (1 + s / wff))


def on_form(s, k, wl, h, w0, q, wff, wp1, wp2, wz, wp3, mu=0.0):
    """Loop gain with the FF pair on: k (1/(1 + s/wp1) + H/A0) times the output path, over the
    FF pair's Miller share 1 + mu/(1 + s/wff) of the sum nodes' capacitance."""
    return (k * leak(s, wl) * (1 / (1 + s / wp1) + bandpass_form(s, h, w0, q, wff))
            * output_form(s, wp2, wz, wp3) * miller_form(s, mu, wff))


# COMPLEX LOG RESIDUAL
# ln(model/data): its real part is the gain error in nepers, its imaginary part the phase error
# in radians, so both weigh alike

def log_residual(model, data, weight):
    ratio = np.log(model / data)
    return np.concatenate([weight * ratio.real, weight * ratio.imag])


def crossover(freq, loop):
    """First frequency where |loop| falls through 1, interpolated in log-log, and its phase in deg."""
    mag = np.abs(loop)
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if below.size == 0:
        raise FitError("loop gain never falls through 1")
    i = below[0]
    x = math.log(mag[i]) / (math.log(mag[i]) - math.log(mag[i + 1]))
    fc = math.exp(math.log(freq[i]) + x * (math.log(freq[i + 1]) - math.log(freq[i])))
    phase = np.unwrap(np.angle(loop))
    ph = phase[i] + x * (phase[i + 1] - phase[i])
    return fc, math.degrees(ph)


def phase_margin(freq, loop):
    fc, ph = crossover(freq, loop)
    # phase taken in (-360, 0]
    ph = ph - 360 * math.ceil(ph / 360) if ph > 0 else ph + 360 * math.floor(-ph / 360)
    return fc, 180 + ph


def _check(result, residual_limit, what):
    if not result.success:
        raise FitError(f"{what}: {result.message}")
    rms = math.sqrt(np.mean(result.fun**2))
    if not math.isfinite(rms) or rms > residual_limit:
        raise FitError(f"{what}: rms log error {rms:.3g} over {residual_limit}")
    return rms


# MAIN PATH, FF PAIR OFF

def fit_main(freq, loop_off, fmax_over_fc=2.5, residual_limit=0.1):
    """Fit k, wl, wp1, wp2, wz, wp3 (rad/s) to the loop gain with the FF pair off."""
    freq = np.asarray(freq, dtype=float)
    loop_off = np.asarray(loop_off, dtype=complex)
    fc, _ = crossover(freq, loop_off)
    use = freq <= fmax_over_fc * fc
    f = freq[use]
    data = loop_off[use]
    s = 1j * TWO_PI * f
    # the crossover decade weighs most: it sets the phase margin
    weight = 1 + 4 * np.exp(-np.log(f / fc) ** 2 / (2 * 0.7**2))

    mag = np.abs(data)
    k0 = mag.max()
    third = np.nonzero(mag < k0 / math.sqrt(2))[0]
    fp1 = f[third[third > np.argmax(mag)][0]] if third.size else f[0] * 10
    guess = np.log([k0, TWO_PI * 50, TWO_PI * fp1, TWO_PI * 3 * fc, TWO_PI * 3 * fc, TWO_PI * 10 * fc])

    def residual(p):
        return log_residual(main_form(s, *np.exp(p)), data, weight)

    lower = np.log([k0 / 3, TWO_PI * 1e-2, TWO_PI * fp1 / 10, TWO_PI * fc / 2, TWO_PI * fc / 3, TWO_PI * fc])
    upper = np.log([k0 * 3, TWO_PI * fp1 / 10, TWO_PI * fp1 * 10, TWO_PI * 100 * fc, TWO_PI * 1000 * fc, TWO_PI * 1000 * fc])
    result = least_squares(residual, np.clip(guess, lower + 1e-9, upper - 1e-9), bounds=(lower, upper),
                           x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=4000)
    rms = _check(result, residual_limit, "main path")
    k, wl, wp1, wp2, wz, wp3 = np.exp(result.x)
    return dict(k=k, wl=wl, wp1=wp1, wp2=wp2, wz=wz, wp3=wp3, rms=rms)


# FEEDFORWARD PATH
# With the main path fixed (its gain k too: the FF pair does not load X), the pair-on loop gain
# leaves only the bandpass (H0/A0, w0, Q), fd's pole wff, the leak, and the Miller share mu of
# the FF pair's Cgd on the sum nodes: fd swings against them below wff, and the pair-on loop
# gain falls by 1 + mu there.

def fit_feedforward(freq, loop_on, main, fmax_over_fc=2.5, residual_limit=0.1):
    freq = np.asarray(freq, dtype=float)
    loop_on = np.asarray(loop_on, dtype=complex)
    fc, _ = crossover(freq, loop_on)
    use = freq <= fmax_over_fc * fc
    f = freq[use]
    data = loop_on[use]
    s = 1j * TWO_PI * f
    weight = 1 + 4 * np.exp(-np.log(f / fc) ** 2 / (2 * 0.7**2))
    fixed = (main["wp1"], main["wp2"], main["wz"], main["wp3"])
    wp1 = main["wp1"]

    # guess: the circuit form with G from the mid-band ratio to the pair-off gain
    ratio = np.abs(loop_on / main_form(1j * TWO_PI * freq, *[main[key] for key in ("k", "wl", "wp1", "wp2", "wz", "wp3")]))
    g0 = max(float(np.median(ratio[(freq > 30 * wp1 / TWO_PI) & (freq < fc / 3)])) - 1, 0.05)
    tau0 = 1 / ((1 + g0) * wp1)
    w00 = math.sqrt(wp1 / tau0)
    q0 = w00 / (wp1 + 1 / tau0)
    h0 = g0 * wp1 / (wp1 + 1 / tau0)
    k = main["k"]
    mu0 = max(k / float(np.median(np.abs(loop_on[(freq > 3 * main["wl"] / TWO_PI) & (freq < wp1 / (10 * TWO_PI))]))) - 1, 0.01)
    guess = np.log([main["wl"], h0, w00, q0, TWO_PI * 3 * fc, mu0])

    def residual(p):
        wl, h, w0, q, wff, mu = np.exp(p)
        return log_residual(on_form(s, k, wl, h, w0, q, wff, *fixed, mu=mu), data, weight)

    lower = np.log([main["wl"] / 100, h0 / 30, w00 / 30, 0.01, TWO_PI * fc / 10, 1e-4])
    upper = np.log([main["wl"] * 100, h0 * 30, w00 * 30, 5.0, TWO_PI * 1000 * fc, 2.0])
    result = least_squares(residual, np.clip(guess, lower + 1e-9, upper - 1e-9), bounds=(lower, upper),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    rms = _check(result, residual_limit, "feedforward path")
    wl, h, w0, q, wff, mu = np.exp(result.x)
    return dict(k=k, wl=wl, h=h, w0=w0, q=q, wff=wff, mu=mu, rms=rms)


# OUTPUT STAGE
# vout/vx = -A2 (1 + s/wb)/(1 + s/wa): M2 into its load, wa the output node's pole with Cc and
# CL, wb the Miller network's lead (Rz). Fitted from DC to the top of the loop's fitted band.

def output_stage_form(s, a2, wa, wb):
    return -a2 * (1 + s / wb) / (1 + s / wa)


def fit_output_stage(freq, a2_data, fmax, residual_limit=0.1):
    """Fit A2, wa, wb (rad/s) to vout/vx of the held amplifier up to fmax."""
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(a2_data, dtype=complex)
    use = freq <= fmax
    f = freq[use]
    s = 1j * TWO_PI * f
    mag = np.abs(data[use])
    a2_0 = mag[0]
    corner = f[np.nonzero(mag < a2_0 / math.sqrt(2))[0]]
    fa = corner[0] if corner.size else f[-1]
    guess = np.log([a2_0, TWO_PI * fa, TWO_PI * 10 * fmax])
    lower = np.log([a2_0 / 3, TWO_PI * fa / 10, TWO_PI * fa])
    upper = np.log([a2_0 * 3, TWO_PI * fa * 10, TWO_PI * 1e4 * fmax])

    def residual(p):
        return log_residual(output_stage_form(s, *np.exp(p)), data[use], 1.0)

    result = least_squares(residual, np.clip(guess, lower + 1e-9, upper - 1e-9), bounds=(lower, upper),
                           xtol=1e-12, ftol=1e-12, max_nfev=2000)
    rms = _check(result, residual_limit, "output stage")
    a2, wa, wb = np.exp(result.x)
    return dict(a2=a2, wa=wa, wb=wb, rms=rms)
