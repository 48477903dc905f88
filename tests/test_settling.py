import math

import numpy as np
import pytest

from model import settling


def exponential(tau, t_end=2e-6, t_step=50e-9, size=0.8, points=200001):
    t = np.linspace(0, t_end, points)
    v = np.where(t < t_step, 0.0, size * (1 - np.exp(-(t - t_step) / tau)))
    return t, v, t_step


# TIME CONSTANT

def test_recovers_exponential():
    tau = 2e-9
    t, v, t_step = exponential(tau)
    measured = settling.settling_time(t, v, t_step, band=0.8e-3)
    # 0.8 V to within 0.8 mV of the value at the record's end: tau ln(1000)
    assert measured == pytest.approx(tau * math.log(1000), rel=2e-3)
    assert measured / math.log(1000) == pytest.approx(tau, rel=2e-3)


def test_time_constant_twice_as_long():
    t, v, t_step = exponential(4e-9)
    measured = settling.settling_time(t, v, t_step, band=0.8e-3)
    assert measured == pytest.approx(4e-9 * math.log(1000), rel=2e-3)


def test_falling_step():
    t, v, t_step = exponential(2e-9, size=-0.8)
    assert settling.settling_time(t, v, t_step) == pytest.approx(2e-9 * math.log(1000), rel=2e-3)


def test_last_exit_after_ringing():
    t = np.linspace(0, 1e-6, 100001)
    v = 0.8 * (1 - np.exp(-t / 1e-9) * np.cos(2 * math.pi * t / 4e-9))
    measured = settling.settling_time(t, v, 0.0)
    # the envelope reaches the band at tau ln(1000); the last exit is the last peak before it
    assert 5e-9 < measured <= 1e-9 * math.log(1000) + 1e-12


def test_final_value_read_where_asked():
    t, v, t_step = exponential(2e-9)
    v = v + np.where(t > 1.5e-6, 0.01, 0.0)
    assert settling.settling_time(t, v, t_step, t_final=1e-6) == pytest.approx(2e-9 * math.log(1000), rel=2e-3)


def test_slew_rate_of_a_ramp():
    t = np.linspace(0, 20e-9, 2001)
    v = np.clip((t - 1e-9) * 200e6, 0, 0.8)
    assert settling.slew_rate(t, v, 0.0, 0.0, 0.8) == pytest.approx(200e6, rel=1e-3)
    assert settling.slew_rate(t, -v, 0.0, 0.0, -0.8) == pytest.approx(200e6, rel=1e-3)


# WORST CORNER

def test_worst_corner_either_order():
    figures = [("tt", 7.5), ("ss_cold", 7.5), ("ss_hot", 7.9), ("ff_cold", 6.2)]
    assert settling.worst(figures) == ("ss_hot", 7.9)
    assert settling.worst(list(reversed(figures))) == ("ss_hot", 7.9)
    assert settling.worst(dict(figures)) == ("ss_hot", 7.9)
    assert settling.worst(dict(reversed(figures))) == ("ss_hot", 7.9)


def test_worst_smallest():
    figures = {"tt": 70.4, "ss_cold": 65.7, "ff_cold": 69.3}
    assert settling.worst(figures, larger_is_worse=False) == ("ss_cold", 65.7)
    assert settling.worst(dict(reversed(list(figures.items()))), larger_is_worse=False) == ("ss_cold", 65.7)


def test_worst_refuses_missing_figure():
    with pytest.raises(settling.WaveformError):
        settling.worst({"tt": 7.5, "ss_hot": float("nan")})
    with pytest.raises(settling.WaveformError):
        settling.worst({"tt": 7.5, "ss_hot": None})
    with pytest.raises(settling.WaveformError):
        settling.worst({})


# TRUNCATED AND GARBLED INPUT

def test_truncated_before_final_value():
    t, v, t_step = exponential(2e-9, t_end=6e-9)
    with pytest.raises(settling.WaveformError):
        settling.settling_time(t, v, t_step)


def test_record_ends_before_final_time():
    t, v, t_step = exponential(2e-9)
    with pytest.raises(settling.WaveformError):
        settling.settling_time(t, v, t_step, t_final=3e-6)


def test_step_outside_record():
    t, v, _ = exponential(2e-9)
    with pytest.raises(settling.WaveformError):
        settling.settling_time(t, v, 5e-6)


def test_flat_waveform():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(settling.WaveformError):
        settling.settling_time(t, np.zeros_like(t), 0.0)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 1.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], ["0", "x", "1", "1"]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 1.0]]),
    ([0.0, 1.0], [0.0, 1.0]),
])
def test_garbled_waveform(time, value):
    with pytest.raises(settling.WaveformError):
        settling.settling_time(time, value, 0.5)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    t, v = settling.read_wrdata(good)
    assert list(v) == [1.0, 2.0, 3.0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0 1.0\n 1e-9 nope\n")
    with pytest.raises(settling.WaveformError):
        settling.read_wrdata(garbled)
    ragged = tmp_path / "ragged.dat"
    ragged.write_text(" 0.0 1.0\n 1e-9\n")
    with pytest.raises(settling.WaveformError):
        settling.read_wrdata(ragged)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(settling.WaveformError):
        settling.read_wrdata(empty)
