import math
from dataclasses import replace

import numpy as np
import pytest

from pathlib import Path

from model import bench, equations, fit, settling, stage

CASES = Path(__file__).resolve().parent / "cases"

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
    # the FF pair's Miller share takes 7 % off the loop gain below fd's pole at 300 MHz
    on = fit.on_form(s, 930.0, TWO_PI * 85, h0, w0, q, TWO_PI * 300e6,
                     main["wp1"], main["wp2"], main["wz"], main["wp3"], mu=0.07)
    result = fit.fit_feedforward(freq, on, main)
    assert result["h"] == pytest.approx(h0, rel=0.02)
    assert result["w0"] == pytest.approx(w0, rel=0.02)
    assert result["q"] == pytest.approx(q, rel=0.02)
    assert result["mu"] == pytest.approx(0.07, rel=0.05)
    assert result["wff"] / TWO_PI == pytest.approx(300e6, rel=0.05)


def test_miller_factor_below_and_above_fd_pole():
    wff = TWO_PI * 200e6
    below = complex(equations.miller_factor(0.08, wff)(1j * TWO_PI * 1e3))
    above = complex(equations.miller_factor(0.08, wff)(1j * TWO_PI * 1e12))
    assert below == pytest.approx(1 / 1.08, rel=1e-6)
    assert abs(above) == pytest.approx(1.0, rel=1e-3)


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


def test_miller_share_slows_the_single_pole_loop():
    # fd at once (wff far): e = beta (r - vout) - mu e, so the loop runs at beta/(1 + mu)
    amp = replace(single_pole_amplifier(), miller=0.1)
    closed = equations.compensated_pole(WP1, Q) * (1 + 0.5 / 1.1 * A0)
    assert stage.settling_time(amp, 0.5, 0.8) == pytest.approx(math.log(1000) / closed, rel=0.01)


def test_small_step_settles_in_fewer_time_constants():
    # 0.4 V to 0.8 mV: ln(500) closed-loop time constants, against ln(1000) for 0.8 V
    amp = single_pole_amplifier()
    closed = equations.compensated_pole(WP1, Q) * (1 + 0.5 * A0)
    assert stage.settling_time(amp, 0.5, 0.4) == pytest.approx(math.log(500) / closed, rel=0.01)
    assert stage.settling_time(amp, 0.5, -0.4) == pytest.approx(math.log(500) / closed, rel=0.01)


# LIMITS OF THE PAIRS

def test_slope_of_both_pairs_at_their_limits():
    # In the kick both pairs steer their tails: X is integrated at A0 wp1 (umax + uinj) while x
    # is small against A0 (umax + uinj), so the output's 10-60 % slope is that rate (the
    # integrator's leak through wp1 takes 0.5 % of it here).
    amp = replace(single_pole_amplifier(), umax=0.02, uinj=0.01)
    slope = stage.model_slew(amp, 0.5, 0.8)
    assert slope == pytest.approx(A0 * WP1 * 0.03, rel=0.01)
    # the main pair alone at its limit, the FF path linear: faster than both at their limits
    main_only = replace(amp, uinj=math.inf)
    assert stage.model_slew(main_only, 0.5, 0.8) > 1.5 * slope


def test_drive_adds_both_pairs_with_their_signs():
    amp = replace(single_pole_amplifier(), umax=0.1, uinj=0.05)
    assert stage.drive(amp, 10.0, 10.0) == pytest.approx(0.15, rel=1e-9)
    assert stage.drive(amp, 10.0, -10.0) == pytest.approx(0.05, rel=1e-9)
    assert stage.drive(amp, -10.0, 10.0) == pytest.approx(-0.05, rel=1e-9)
    # inside both linear ranges the drive is e + f, as in the small-signal loop
    assert stage.drive(amp, 1e-4, 2e-4) == pytest.approx(3e-4, rel=1e-5)
    linear = single_pole_amplifier()
    assert stage.drive(linear, 3.0, -1.0) == 2.0


def circuit_amplifier(g=1.0):
    """The paper's main path with the circuit's FF path: G = 1, its doublet exact."""
    tau2 = equations.doublet_tau2(g, WP1)
    h0, w0, q = equations.circuit_bandpass(A0, WP1, g, tau2)
    far = 1e15
    return stage.Amplifier(a0=A0, wp1=WP1, wp2=far, wz=far * 1.001, wp3=far, h0=h0, w0=w0, q=q, wff=far)


def test_injection_limit_slows_the_step():
    # the injection pair held at its tail while its gates come back: slower than the same loop
    # with the FF path linear; the 10-60 % slope is A0 wp1 (umax + uinj) once both are at their
    # limits, A0 wp1 umax plus the linear FF share when the injection pair is not
    base = replace(circuit_amplifier(), umax=0.1)
    both = replace(base, uinj=0.05)
    assert stage.settling_time(both, 0.5, 0.8) > 1.2 * stage.settling_time(base, 0.5, 0.8)
    assert stage.model_slew(both, 0.5, 0.8) == pytest.approx(A0 * WP1 * 0.15, rel=0.01)
    assert stage.model_slew(base, 0.5, 0.8) > 2 * stage.model_slew(both, 0.5, 0.8)


def test_ff_pair_limit_caps_the_feedforward_share():
    # the FF pair at its limit uff feeds G uff through the high-pass (G = 1 here) while the main
    # pair gives umax: the slope is A0 wp1 (umax + G uff), less the high-pass's droop over the
    # slew (about 1 % of it here)
    amp = replace(circuit_amplifier(), umax=0.02, uff=0.01)
    assert stage.model_slew(amp, 0.5, 0.8) == pytest.approx(A0 * WP1 * 0.03, rel=0.02)
    assert stage.ff_input(amp, 10.0) == pytest.approx(0.01, rel=1e-9)
    assert stage.ff_input(amp, -10.0) == pytest.approx(-0.01, rel=1e-9)
    assert stage.ff_input(circuit_amplifier(), -3.0) == -3.0


def test_pair_limit_of_a_tanh_pair():
    volts, current = np.loadtxt(CASES / "pair_tanh.dat", unpack=True)
    span, gm = stage.pair_limit(volts, current)
    # written as 180 uA tanh(v / 0.1 V): 180 uA steered at most, 1.8 mS at balance
    assert span == pytest.approx(180e-6, rel=1e-3)
    assert gm == pytest.approx(1.8e-3, rel=1e-3)
    with pytest.raises(ValueError):
        stage.pair_limit(volts, -current)
    with pytest.raises(ValueError):
        stage.pair_limit(volts[::-1], current[::-1])


# X AND THE OUTPUT STAGE

def test_fit_output_stage_recovers_its_poles():
    freq = np.logspace(2, 10, 161)
    data = fit.output_stage_form(1j * TWO_PI * freq, 21.7, TWO_PI * 9e6, TWO_PI * 800e6)
    result = fit.fit_output_stage(freq, data, 300e6)
    assert result["a2"] == pytest.approx(21.7, rel=1e-3)
    assert result["wa"] / TWO_PI == pytest.approx(9e6, rel=1e-3)
    assert result["wb"] / TWO_PI == pytest.approx(800e6, rel=1e-2)


def test_x_swing_of_a_single_pole_step():
    amp = single_pole_amplifier()
    beta, a2 = 0.5, 20.0
    closed = equations.compensated_pole(WP1, Q) * (1 + beta * A0)
    # flat output stage: X ends at vout/A2 on each side, half the differential output
    flat = stage.x_swing(amp, beta, 0.8, a2, 1e18, 1e18)
    assert flat == pytest.approx(0.8 / (2 * a2), rel=2e-3)
    # output pole wa under the closed loop's rate: X leads with the output's slope,
    # (0.8/(2 A2)) (closed/wa) at the step
    wa = closed / 4
    assert stage.x_swing(amp, beta, 0.8, a2, wa, 1e18) == pytest.approx(4 * 0.8 / (2 * a2), rel=0.02)
    # a falling step moves the other side by as much
    assert stage.x_swing(amp, beta, -0.8, a2, wa, 1e18) == pytest.approx(4 * 0.8 / (2 * a2), rel=0.02)


def test_robustness_cases():
    amp = single_pole_amplifier()
    cases = stage.robustness(amp, 0.5, 0.8)
    assert sorted(cases) == ["h0+", "h0-", "q+", "q-", "w0+", "w0-"]
    nominal = stage.settling_time(amp, 0.5, 0.8)
    name, worst = settling.worst(cases)
    assert worst > nominal



def test_m2_fall_on_a_square_law():
    v_gate, i_drain = np.loadtxt(CASES / "m2_square.dat", unpack=True)
    # from 0.5 V: 400 uA at 4 mS. A small-signal fall of 50 mV sheds 200 uA, which a square
    # law from 0.3 V sheds at 0.3 + sqrt(0.02) V: a fall of 58.58 mV, 200 uA left
    fall, left = stage.m2_fall(v_gate, i_drain, 0.5, 0.05)
    assert fall == pytest.approx(0.2 - math.sqrt(0.02), rel=2e-3)
    assert left == pytest.approx(200e-6, rel=2e-3)
    # 120 mV asks for more than the whole current: the side is off, its gate at the sweep's floor
    assert stage.m2_fall(v_gate, i_drain, 0.5, 0.12) == (0.5, 0.0)
    assert stage.m2_fall(v_gate, i_drain, 0.5, 0.0)[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        stage.m2_fall(v_gate, -i_drain, 0.5, 0.05)


# BENCH INPUTS

def test_read_step_of_a_known_step():
    step = bench.read_step(CASES / "step_held.dat", 50e-9, 50e-9 + 2e-6)
    # tau = 1 ns: 0.8 V to 0.8 mV in tau ln(1000); 10 to 60 % in tau ln(0.9/0.4)
    assert step["t01"] == pytest.approx(1e-9 * math.log(1000), rel=1e-3)
    assert step["slew"] == pytest.approx(0.4 / (1e-9 * math.log(0.9 / 0.4)), rel=1e-3)
    assert step["size"] == pytest.approx(0.8, rel=1e-6)
    # xp falls by 50 mV, vbp3 moves by 1 mV, from the held state's 0.5 V, 0.587 V and 0.4 V
    assert step["x_fall"] == pytest.approx(0.05, rel=1e-3)
    assert step["g3_move"] == pytest.approx(1e-3, rel=1e-3)
    assert step["xp0"] == pytest.approx(0.5, rel=1e-9)
    assert step["vbp30"] == pytest.approx(0.587, rel=1e-9)
    assert step["voutp0"] == pytest.approx(0.4, rel=1e-9)


def test_limits_read_from_the_pairs_sweep():
    # every column written from the one tanh pair of 180 uA and 1.8 mS
    volts, current = np.loadtxt(CASES / "pair_tanh.dat", unpack=True)
    umax, uinj, uff, currents, gm1 = bench.limits(volts, current, 0.5 * current, 2 * current)
    assert umax == pytest.approx(0.1, rel=1e-3)
    assert gm1 == pytest.approx(1.8e-3, rel=1e-3)
    # the injection pair steering half the main pair's current: half its limit, in the main
    # pair's units
    assert uinj == pytest.approx(0.05, rel=1e-3)
    # the FF pair in its own units: twice the current at twice the gm is the same 0.1 V
    assert uff == pytest.approx(0.1, rel=1e-3)
    assert currents == pytest.approx((180e-6, 90e-6, 360e-6), rel=1e-3)


def test_deck_log_with_an_error_fails_the_bench():
    with pytest.raises(bench.BenchError):
        bench.log_text(CASES / "error.sp")


def test_fd_nodes_of_each_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("Xxff_XM11A xff_fsa sump xff_fdn xff_fsa sg13_lv_pmos w=6e-06\n"
                         "Xxff_XM11B xff_fsb sumn xff_fdp xff_fsb sg13_lv_pmos w=6e-06\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt todra_ff sump sumn fp fn vbp vbi p1 hold vdd vss\n.ends\n"
                         "xff sump sumn fp fn vbp vbi p1 hold vdd vss todra_ff\n")
    neither = tmp_path / "neither.spice"
    neither.write_text("Xxff_XM11A xff_fsa sump net_12 xff_fsa sg13_lv_pmos w=6e-06\n")
    assert bench.fd_nodes(str(extracted)) == ("xota.xcore.xff_fdn", "xota.xcore.xff_fdp")
    assert bench.fd_nodes(str(schematic)) == ("xota.xcore.xff.fdn", "xota.xcore.xff.fdp")
    with pytest.raises(bench.BenchError):
        bench.fd_nodes(str(neither))


def test_device_line_from_a_cell():
    line = bench.cell_device("todra_fc", "XM1A", "a b c d")
    assert line.startswith("XM1A a b c d sg13_lv_pmos w=")
    assert ";" not in line
    with pytest.raises(bench.BenchError):
        bench.cell_device("todra_fc", "XM99", "a b c d")
