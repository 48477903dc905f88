import math

import control
import numpy as np

s = control.tf("s")

K_BOLTZMANN = 1.380649e-23


# MAIN PATH
# A(s) = A0 / ((1 + s/wp1)(1 + s/wp2)) times the Miller pair (1 + s/wz)/(1 + s/wp3): Rz puts
# the zero of Cc in the left half plane (wz = 1/(Cc (Rz - 1/gm2))) and adds the pole wp3 of Rz
# with the capacitance at X. Both sit near and above the crossover, where they set the phase
# margin that the transistors show.

def dominant(a0, wp1):
    return a0 / (1 + s / wp1)


def output_path(wp2, wz=None, wp3=None):
    path = 1 / (1 + s / wp2)
    if wz is not None:
        path = path * (1 + s / wz)
    if wp3 is not None:
        path = path / (1 + s / wp3)
    return path


def main_path(a0, wp1, wp2, wz=None, wp3=None):
    return dominant(a0, wp1) * output_path(wp2, wz, wp3)


# BANDPASS FEEDFORWARD
# H(s) = H0 (w0/Q) s / (s^2 + (w0/Q) s + w0^2), times the path's own high pole wff (the fd node
# and the injection gates) where one is given

def bandpass(h0, w0, q, wff=None):
    path = h0 * (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)
    if wff is not None:
        path = path / (1 + s / wff)
    return path


# MILLER SHARE OF THE FF PAIR
# fd swings against the sum nodes by the FF pair's gain into it; its Cgd then loads the sum
# nodes by Cgd (1 + A_fd). With mu = Cgd A_fd / C_total of the network (fd still), the sum
# node's charge gives e = beta (r - vout) - mu fd/A_fd, so the loop gain is beta A_c over
# 1 + mu/(1 + s/wff): the feedback factor falls by 1 + mu below fd's pole and comes back above.

def miller_factor(mu, wff):
    return 1 / (1 + mu / (1 + s / wff))


def compensated(a0, wp1, h0, w0, q, wp2=None, wz=None, wp3=None, wff=None):
    """A_c = A + H: both paths add at the fold node and share the output stage."""
    total = dominant(a0, wp1) + bandpass(h0, w0, q, wff)
    if wp2 is not None:
        total = total * output_path(wp2, wz, wp3)
    return total


# POLE-ZERO CONDITIONS
# two coincident zeros on P1 = -wp1 and P2, leaving the single pole P3

def doublet_h0(a0, q):
    return a0 * math.sqrt(1 - 4 * q**2)


def doublet_w0(wp1, q):
    root = math.sqrt(1 - 4 * q**2)
    return 2 * q * wp1 / (1 - root)


def compensated_pole(wp1, q):
    root = math.sqrt(1 - 4 * q**2)
    return (1 + root) / (1 - root) * wp1


def compensated_zeros(a0, wp1, h0, w0, q):
    """Zeros of A + H (first-order main path, plain bandpass), rad/s, as negative numbers."""
    # A0 (s^2 + (w0/Q) s + w0^2) + H0 (w0/Q) s (1 + s/wp1) = 0
    numerator = [a0 + h0 * w0 / (q * wp1), (a0 + h0) * w0 / q, a0 * w0**2]
    return np.roots(numerator)


def bandpass_poles(w0, q):
    return np.roots([1.0, w0 / q, w0**2])


# CIRCUIT MAPPING
# H = A0 G s tau2 / ((1 + s/wp1)(1 + s tau2)): the fold-node current of the FF path is
# G s tau2/(1 + s tau2) of the main pair's, G = g1 gm_i k / gm1, k = C2/(C2 + Cgi),
# tau2 = R2 (C2 + Cgi). Its bandpass has the poles wp1 and 1/tau2, so Q < 0.5 for any G.

def circuit_bandpass(a0, wp1, g, tau2):
    """(H0, w0, Q) of the circuit's feedforward path."""
    w0 = math.sqrt(wp1 / tau2)
    q = w0 / (wp1 + 1 / tau2)
    h0 = a0 * g * wp1 / (wp1 + 1 / tau2)
    return h0, w0, q


def doublet_ratio(g, tau2, wp1):
    """tau2 (1 + G) wp1: exactly 1 when both conditions hold."""
    return tau2 * (1 + g) * wp1


def doublet_tau2(g, wp1):
    return 1 / ((1 + g) * wp1)


def doublet_r2(g, wp1, c2, cgi):
    return doublet_tau2(g, wp1) / (c2 + cgi)


def gain_for_q(q):
    """G that the doublet needs for a given Q: Q = sqrt(1 + G)/(2 + G)."""
    # 1 + G = x with Q^2 (x + 1)^2 = x
    x = ((1 - 2 * q**2) + math.sqrt(1 - 4 * q**2)) / (2 * q**2)
    return x - 1


def zero_error(g, tau2, wp1):
    """Fractional error of the compensated doublet's zero against its pole."""
    return doublet_ratio(g, tau2, wp1) - 1


# SLOW RESIDUE
# a doublet near wp1 with fractional zero error delta leaves about delta wp1/w_u of the step,
# w_u = beta A0 (1 + G) wp1, decaying at the doublet's own rate

def slow_residue(delta, beta, a0, g):
    return abs(delta) / (beta * a0 * (1 + g))


# NOISE
# a flip-around stage samples vin onto Cs + Cf in p1; referred to its input, the kT/C of both
# sides is 2 kT/(Cs + Cf) differential

def ktc_noise(temp_c, cs, cf):
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / (cs + cf))


def amplifier_noise(density, fc_hz):
    """rms of the amplifier's input density over the closed loop, referred to its input.

    A first-order loop with crossover fc has a noise bandwidth of (pi/2) fc at the amplifier's
    input; the density is taken flat, so this is the white-noise estimate.
    """
    return density * math.sqrt(math.pi / 2 * fc_hz)


def stage_noise(density, beta, fc_hz, temp_c, cs, cf, gain):
    """rms noise of the stage referred to its input: the held phase's amplifier noise over the
    stage gain's input ratio, plus kT/C of the sampling phase, in power."""
    amp = amplifier_noise(density, fc_hz) / (beta * gain)
    return math.hypot(ktc_noise(temp_c, cs, cf), amp)
