import math
from dataclasses import replace

import numpy as np
import pytest

from model import equations, fit, settling, stage

TWO_PI = 2 * math.pi

# The reference design of the bandpass feedforward paper: A0 = 2000, a 3.5 kHz main path, Q = 0.2
A0 = 2000.0
WP1 = TWO_PI * 3.5e3
Q = 0.2


# POLE-ZERO CONDITIONS

def test_reference_bandpass():
    assert equations.doublet_h0(A0, Q) == pytest.approx(1833, abs=0.5)
    assert equations.doublet_w0(WP1, Q) / TWO_PI == pytest.approx(16.77e3, abs=10)


def test_doublet_cancels_both_poles():
    h0 = equations.doublet_h0(A0, Q)
    w0 = equations.doublet_w0(WP1, Q)
    zeros = equations.compensated_zeros(A0, WP1, h0, w0, Q)
    assert np.allclose(zeros, -WP1, rtol=1e-3)
    poles = equations.bandpass_poles(w0, Q)
    assert min(abs(poles)) == pytest.approx(WP1, rel=1e-6)

    # what is left is one pole at P3, with the DC gain kept
    p3 = equations.compensated_pole(WP1, Q)
    assert p3 / WP1 == pytest.approx(23.0, rel=0.02)
    full = equations.compensated(A0, WP1, h0, w0, Q)
    single = A0 / (1 + equations.s / p3)
    for f in (10.0, 3e3, 50e3, 1e6):
        w = TWO_PI * f
        assert complex(full(1j * w)) == pytest.approx(complex(single(1j * w)), rel=1e-6)


def test_imperfect_doublet_leaves_zero_off_pole():
    w0 = equations.doublet_w0(WP1, Q)
    zeros = equations.compensated_zeros(A0, WP1, 1.1 * equations.doublet_h0(A0, Q), w0, Q)
    assert not np.allclose(zeros, -WP1, rtol=1e-2)


# CIRCUIT MAPPING

def test_circuit_meets_both_conditions_on_one_ratio():
    g = equations.gain_for_q(Q)
    assert g == pytest.approx(22.0, abs=0.1)
    tau2 = equations.doublet_tau2(g, WP1)
    assert equations.doublet_ratio(g, tau2, WP1) == pytest.approx(1.0)
    h0, w0, q = equations.circuit_bandpass(A0, WP1, g, tau2)
    assert q == pytest.approx(Q, rel=1e-9)
    assert h0 == pytest.approx(equations.doublet_h0(A0, Q), rel=1e-9)
    assert w0 == pytest.approx(equations.doublet_w0(WP1, Q), rel=1e-9)


def test_circuit_q_below_half():
    for g in (0.1, 0.75, 2.0, 22.0):
        for ratio in (0.5, 1.0, 2.0):
            _, _, q = equations.circuit_bandpass(A0, WP1, g, ratio / ((1 + g) * WP1))
            assert q < 0.5


def test_r2_for_doublet():
    # G = 0.75, fp1 = 87 kHz, C2 = 5 pF, Cgi = 0.1 pF: R2 = 1/((1 + G) wp1 (C2 + Cgi))
    r2 = equations.doublet_r2(0.75, TWO_PI * 87e3, 5e-12, 0.1e-12)
    assert r2 == pytest.approx(204.9e3, rel=1e-3)


def test_slow_residue():
    # delta 30 %, A0 = 3000, beta = 0.4, G = 2: about 0.01 % of the step
    assert equations.slow_residue(0.3, 0.4, 3000, 2) == pytest.approx(0.3 / 3600, rel=1e-9)
    assert equations.slow_residue(-0.3, 0.4, 3000, 2) == pytest.approx(0.3 / 3600, rel=1e-9)


def test_ktc():
    assert equations.ktc_noise(27, 0.5e-12, 0.5e-12) == pytest.approx(91.0e-6, rel=2e-3)


# FITS

def synthetic(freq, k=930.0, wl=TWO_PI * 70, wp1=TWO_PI * 87e3, wp2=TWO_PI * 350e6,
              wz=TWO_PI * 220e6, wp3=TWO_PI * 360e6):
    s = 1j * TWO_PI * freq
    return fit.main_form(s, k, wl, wp1, wp2, wz, wp3)


def test_fit_main_recovers_poles():
    freq = np.logspace(2, 10, 161)
    result = fit.fit_main(freq, synthetic(freq))
    assert result["k"] == pytest.approx(930.0, rel=1e-3)
    assert result["wp1"] / TWO_PI == pytest.approx(87e3, rel=1e-3)
    fc, pm = fit.phase_margin(freq, synthetic(freq))
    model = fit.main_form(1j * TWO_PI * freq, *(result[key] for key in ("k", "wl", "wp1", "wp2", "wz", "wp3")))
    assert fit.phase_margin(freq, model)[1] == pytest.approx(pm, abs=0.2)


def test_fit_feedforward_recovers_bandpass():
    freq = np.logspace(2, 10, 161)
    main = dict(k=930.0, wl=TWO_PI * 70, wp1=TWO_PI * 87e3, wp2=TWO_PI * 350e6, wz=TWO_PI * 220e6, wp3=TWO_PI * 360e6)
    g, tau2 = 0.65, 1 / (TWO_PI * 65e3)
    h0, w0, q = equations.circuit_bandpass(1.0, main["wp1"], g, tau2)
    s = 1j * TWO_PI * freq
    on = fit.on_form(s, 900.0, TWO_PI * 85, h0, w0, q, TWO_PI * 300e6,
                     main["wp1"], main["wp2"], main["wz"], main["wp3"])
    result = fit.fit_feedforward(freq, on, main)
    assert result["h"] == pytest.approx(h0, rel=0.02)
    assert result["w0"] == pytest.approx(w0, rel=0.02)
    assert result["q"] == pytest.approx(q, rel=0.02)


def test_fit_refuses_a_loop_without_crossover():
    freq = np.logspace(2, 10, 161)
    with pytest.raises(fit.FitError):
        fit.fit_main(freq, 0.5 * np.ones_like(freq, dtype=complex))


# SETTLING OF THE LOOP

def single_pole_amplifier():
    """The paper's amplifier with its doublet exact and the output path far away."""
    h0 = equations.doublet_h0(A0, Q)
    w0 = equations.doublet_w0(WP1, Q)
    far = 1e15
    return stage.Amplifier(a0=A0, wp1=WP1, wp2=far, wz=far * 1.001, wp3=far, h0=h0, w0=w0, q=Q, wff=far)


def test_single_pole_loop_settles_at_its_pole():
    amp = single_pole_amplifier()
    beta = 0.5
    p3 = equations.compensated_pole(WP1, Q)
    closed = p3 * (1 + beta * A0)
    # to 0.8 mV of a 0.8 V step: ln(1000) closed-loop time constants
    assert stage.settling_time(amp, beta, 0.8) == pytest.approx(math.log(1000) / closed, rel=0.01)


def test_slew_fit_reproduces_the_slope():
    amp = single_pole_amplifier()
    target = 0.5 * stage.model_slew(amp, 0.5, 0.8)
    umax = stage.fit_slew(amp, 0.5, 0.8, target)
    assert math.isfinite(umax)
    assert stage.model_slew(replace(amp, umax=umax), 0.5, 0.8) == pytest.approx(target, rel=0.01)
    assert stage.settling_time(replace(amp, umax=umax), 0.5, 0.8) > stage.settling_time(amp, 0.5, 0.8)


def test_slew_fit_without_slewing():
    amp = single_pole_amplifier()
    assert stage.fit_slew(amp, 0.5, 0.8, 2 * stage.model_slew(amp, 0.5, 0.8)) == math.inf


def test_robustness_cases():
    amp = single_pole_amplifier()
    cases = stage.robustness(amp, 0.5, 0.8)
    assert sorted(cases) == ["h0+", "h0-", "q+", "q-", "w0+", "w0-"]
    nominal = stage.settling_time(amp, 0.5, 0.8)
    name, worst = settling.worst(cases)
    assert worst > nominal

