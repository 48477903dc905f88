import os

# one thread for numpy's linear algebra: the model's small matrices gain nothing from more, and
# the waiting threads of a threaded BLAS would multiply the CPU time of the bench
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import math  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

from . import equations, fit, settling, stage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

VSTEP = 0.8          # differential output step, V
VSTEP_SMALL = 0.4    # the small step of the settle bench
CS = CF = 0.5e-12    # todra_sc: four cmim squares a side each
STAGE_GAIN = 2.0
TWO_PI_MHZ = 2 * math.pi * 1e6   # beta's frequency in the open-loop deck, rad/s


class BenchError(RuntimeError):
    pass


# DECKS

def write_decks(work, header, netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")
    decks = {}
    fdn, fdp = fd_nodes(netlist)
    for name in ("openloop", "step"):
        text = (DECKS / f"{name}.sp").read_text()
        text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
        text = text.replace("$FDN", fdn).replace("$FDP", fdp)
        text = text.replace("$ROOT", str(ROOT))
        path = work / f"{name}.sp"
        path.write_text(text)
        decks[name] = path
    return decks


def fd_nodes(netlist):
    """The FF pair's drains as the open-loop deck reaches them: flat in the extracted core
    (xff_fdn), inside the todra_ff instance in the schematic (xff.fdn)."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"\sxff_fdn\s", text) and re.search(r"\sxff_fdp\s", text):
        sep = "_"
    elif re.search(r"^\.subckt\s+todra_ff\s", text, re.MULTILINE | re.IGNORECASE):
        sep = "."
    else:
        raise BenchError(f"{netlist}: neither the extracted fd nets (xff_fdn, xff_fdp) nor todra_ff")
    return tuple(f"xota.xcore.xff{sep}{name}" for name in ("fdn", "fdp"))


def cell_device(cell, name, nodes):
    """The device line `name` of cells/CELL.spice, on other nodes, its comment dropped."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split(";", 1)[0].split()
        if fields and fields[0] == name:
            return " ".join([name] + nodes.split() + fields[1 + len(nodes.split()):])
    raise BenchError(f"cells/{cell}.spice: no device {name}")


def write_pairs(work, header, netlist, vx, vout, vg3):
    """The pairs deck: its $DEVICE lines from the cell files, the held state's levels."""
    text = (DECKS / "pairs.sp").read_text()
    text = re.sub(r"\$DEVICE\((\w+) (\w+) ([^)]*)\)",
                  lambda m: cell_device(m.group(1), m.group(2), m.group(3)), text)
    for key, value in (("$VX", vx), ("$VOUT", vout), ("$VG3", vg3)):
        text = text.replace(key, f"{value:.6g}")
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    path = work / "pairs.sp"
    path.write_text(text)
    return path


def run_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {code} (see {log})")


def echoed(text, prefix, name):
    for line in text.splitlines():
        if line.startswith(f"{prefix}: {name} = "):
            return float(line.split("=", 1)[1])
    raise BenchError(f"{prefix}: no {name} in its log")


def read_loop(path):
    freq, t_re, t_im, a_re, a_im = settling.read_wrdata(path, columns=5)
    if freq.size < 60:
        raise BenchError(f"{path}: {freq.size} frequencies")
    return freq, t_re + 1j * t_im, a_re + 1j * a_im


# FIGURES

def feedforward_circuit(amp):
    """G and tau2 read back from the fitted bandpass: its pole nearest wp1 stands for wp1."""
    poles = -equations.bandpass_poles(amp.w0, amp.q)
    if np.any(np.abs(poles.imag) > 1e-9 * np.abs(poles)):
        raise BenchError(f"bandpass poles are complex (Q = {amp.q:.3g})")
    poles = np.sort(poles.real)
    near = np.argmin(np.abs(np.log(poles / amp.wp1)))
    tau2 = 1 / poles[1 - near]
    g = amp.h0 * (amp.w0 / amp.q) / (amp.a0 * amp.wp1)
    return g, tau2


def log_text(deck):
    """The deck's log; an ngspice error anywhere in it fails the bench, as signoff voids a deck
    run on one."""
    text = deck.with_suffix(".log").read_text(errors="replace")
    if "Error:" in text:
        raise BenchError(f"{deck.name}: ngspice reported an error (see {deck.with_suffix('.log')})")
    return text


def read_step(path, t_step, t_final):
    """A held step from the step deck: settling, slope and the held state's levels."""
    time, vod, xp, xn, vbp3, voutp, voutn = settling.read_wrdata(path, columns=7)
    before = t_step - 0.1e-9
    v_start = settling.value_at(time, vod, before)
    v_end = settling.value_at(time, vod, t_final)
    window = (time >= t_step) & (time <= t_step + 50e-9)
    xp0 = settling.value_at(time, xp, before)
    g30 = settling.value_at(time, vbp3, before)
    return dict(
        t01=settling.settling_time(time, vod, t_step, stage.BAND, t_final=t_final),
        slew=settling.slew_rate(time, vod, t_step, v_start, v_end),
        size=v_end - v_start,
        # rising step: voutp rises, so xp is the side whose X falls
        x_fall=float(np.max(xp0 - xp[window])),
        g3_move=float(np.max(np.abs(vbp3[window] - g30))),
        xp0=xp0, vbp30=g30, voutp0=settling.value_at(time, voutp, before))


def limits(volts, main_pair, injection_pair, ff_pair):
    """The limits of the three pairs from their DC transfers: the main and the injection pair's
    in volts at the main pair's input (the model's u), the FF pair's at its own input:
    (umax, uinj, uff, the currents that each steers at most, gm1)."""
    i_main, gm1 = stage.pair_limit(volts, main_pair)
    i_inj, _ = stage.pair_limit(volts, injection_pair)
    i_ff, gm_ff = stage.pair_limit(volts, ff_pair)
    return i_main / gm1, i_inj / gm1, i_ff / gm_ff, (i_main, i_inj, i_ff), gm1


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def simulate(work, header, netlist):
    """Run the step deck, the open-loop deck and the pairs deck at the corner, in work."""
    decks = write_decks(work, header, netlist)
    run_deck(decks["step"])
    step_log = log_text(decks["step"])
    t_step = echoed(step_log, "step", "t_step")
    t_final = t_step + echoed(step_log, "step", "t_final")
    held = read_step(work / "step.dat", t_step, t_final)
    run_deck(decks["openloop"])
    log_text(decks["openloop"])
    pairs = write_pairs(work, header, netlist, held["xp0"], held["voutp0"], held["vbp30"])
    run_deck(pairs)
    log_text(pairs)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    simulate(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    figures = analyse(work, float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", ""))
    figures["cpu_s"] = cpu_seconds()
    for name, number in figures.items():
        if not math.isfinite(number):
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {number:.6g}")


def analyse(work, temp, corner):
    """Fit the model to the decks' results in work and predict: the figures, by name."""
    # TRANSISTORS
    step_log = log_text(work / "step.sp")
    t_step = echoed(step_log, "step", "t_step")
    t_final = t_step + echoed(step_log, "step", "t_final")
    big = read_step(work / "step.dat", t_step, t_final)
    small = read_step(work / "step_small.dat", t_step, t_final)

    loop_log = log_text(work / "openloop.sp")
    beta = echoed(loop_log, "openloop", "beta")
    vn = echoed(loop_log, "openloop", "vn_nv") * 1e-9
    freq, loop_on, _ = read_loop(work / "loop_on.dat")
    freq_off, loop_off, out_stage = read_loop(work / "loop_off.dat")
    if not np.array_equal(freq, freq_off):
        raise BenchError("loop runs on different frequencies")
    fc_tran, pm_tran = fit.phase_margin(freq, loop_on)

    # BLOCKS
    # the three pairs alone (their limits), M2 and M3 at the held state (their gate drive)
    pairs_log = log_text(work / "pairs.sp")
    vgt2 = echoed(pairs_log, "pairs", "vgt2")
    vgt3 = echoed(pairs_log, "pairs", "vgt3")
    id2 = echoed(pairs_log, "pairs", "id2")
    umax, uinj, uff, (i_main, i_inj, i_ff), gm1 = limits(*settling.read_wrdata(work / "pairs.dat",
                                                                               columns=4))

    # FITS
    main_path = fit.fit_main(freq, loop_off)
    ff_path = fit.fit_feedforward(freq, loop_on, main_path)
    out_fit = fit.fit_output_stage(freq, out_stage, 2.5 * fc_tran)
    # beta of the deck is read at 1 MHz with the FF pair on, its Miller share in it: the
    # network's own divider (fd still) is beta times 1 + mu/(1 + s/wff) there
    mu = ff_path["mu"]
    beta_net = beta * abs(1 + mu / (1 + 1j * TWO_PI_MHZ / ff_path["wff"]))
    a0 = ff_path["k"] / beta_net
    a2 = abs(np.interp(1e3, freq, np.abs(out_stage)))
    amp = stage.Amplifier(a0=a0, wp1=main_path["wp1"], wp2=main_path["wp2"], wz=main_path["wz"],
                          wp3=main_path["wp3"], h0=ff_path["h"] * a0, w0=ff_path["w0"],
                          q=ff_path["q"], wff=ff_path["wff"], umax=umax, uinj=uinj, uff=uff,
                          miller=mu)
    if not amp.q < 0.5:
        raise BenchError(f"fitted Q = {amp.q:.4g} is not below 0.5")
    fc_model, pm_model = stage.loop_margins(amp, beta_net)
    g, tau2 = feedforward_circuit(amp)
    ratio = equations.doublet_ratio(g, tau2, amp.wp1)

    # PREDICTIONS
    t01_model = stage.settling_time(amp, beta_net, VSTEP)
    t01_small = stage.settling_time(amp, beta_net, VSTEP_SMALL)
    cases = stage.robustness(amp, beta_net, VSTEP)
    worst_case, t01_pm10 = settling.worst(cases)
    agree = abs(t01_model - big["t01"]) / big["t01"] * 100
    agree_small = abs(t01_small - small["t01"]) / small["t01"] * 100
    slew_model = stage.model_slew(amp, beta_net, VSTEP)
    memory = stage.memory(amp, beta_net, VSTEP)
    residue = equations.slow_residue(ratio - 1, beta, a0, g) * VSTEP
    ktc = equations.ktc_noise(temp, CS, CF)
    vn_stage = equations.stage_noise(vn, beta, fc_model, temp, CS, CF, STAGE_GAIN)

    # HEADROOM OF THE OUTPUT STAGE'S GATES (second review S1)
    # X: the model's largest fall of one side in the full step, taken through M2's own curve,
    # against M2's gate drive at the held state. M3's gate sits on vbp3, common to both sides and outside every differential
    # path of the model, which moves it by nothing: the figure is the transistors' own
    # excursion of vbp3 in the step, against M3's gate drive.
    x_linear = stage.x_swing(amp, beta_net, VSTEP, out_fit["a2"], out_fit["wa"], out_fit["wb"])
    v_gate, i_drain = settling.read_wrdata(work / "m2.dat")
    x_swing, i2_left = stage.m2_fall(v_gate, i_drain, big["xp0"], x_linear)
    g3_swing = big["g3_move"]

    for name, seconds in cases.items():
        print(f"model: {corner} {name} 10 %: {seconds * 1e9:.4g} ns")
    print(f"model: {corner} worst case {worst_case}; main-path fit rms {main_path['rms']:.3g}, "
          f"feedforward fit rms {ff_path['rms']:.3g}, output-stage fit rms {out_fit['rms']:.3g} "
          "(log units)")
    print(f"model: {corner} pairs alone: main pair steers {i_main * 1e6:.4g} uA at most, "
          f"injection pair {i_inj * 1e6:.4g} uA, FF pair {i_ff * 1e6:.4g} uA; gm1 {gm1 * 1e3:.4g} mS")
    print("model: stage noise is an estimate: .noise density in p2 over the loop's noise bandwidth, "
          "plus kT/C of Cs + Cf")
    figures = {
        "t01_pm10_ns": t01_pm10 * 1e9,
        "agree_pct": agree,
        "t01_model_ns": t01_model * 1e9,
        "t01_tran_ns": big["t01"] * 1e9,
        "agree_small_pct": agree_small,
        "t01_small_model_ns": t01_small * 1e9,
        "t01_small_tran_ns": small["t01"] * 1e9,
        "a0_db": 20 * math.log10(a0),
        "fp1_khz": amp.wp1 / (2 * math.pi) / 1e3,
        "a2_db": 20 * math.log10(a2),
        "fp2_mhz": amp.wp2 / (2 * math.pi) / 1e6,
        "fz_mhz": amp.wz / (2 * math.pi) / 1e6,
        "fp3_mhz": amp.wp3 / (2 * math.pi) / 1e6,
        "h0": amp.h0,
        "f0_khz": amp.w0 / (2 * math.pi) / 1e3,
        "q": amp.q,
        "fff_mhz": amp.wff / (2 * math.pi) / 1e6,
        "g": g,
        "tau2_us": tau2 * 1e6,
        "doublet_ratio": ratio,
        "residue_slow_mv": residue * 1e3,
        "beta": beta,
        "beta_net": beta_net,
        "miller_mu": mu,
        "umax_mv": umax * 1e3,
        "uinj_mv": uinj * 1e3,
        "uff_mv": uff * 1e3,
        "slew_vus": big["slew"] * 1e-6,
        "slew_model_vus": slew_model * 1e-6,
        "x_swing_model_mv": x_swing * 1e3,
        "x_swing_linear_mv": x_linear * 1e3,
        "m2_current_left_pct": i2_left / id2 * 100,
        "x_swing_tran_mv": big["x_fall"] * 1e3,
        "x_headroom_mv": vgt2 * 1e3,
        "x_margin_mv": (vgt2 - x_swing) * 1e3,
        "m3_gate_swing_mv": g3_swing * 1e3,
        "m3_headroom_mv": vgt3 * 1e3,
        "m3_margin_mv": (vgt3 - g3_swing) * 1e3,
        "pm_tran_deg": pm_tran,
        "pm_model_deg": pm_model,
        "fc_tran_mhz": fc_tran / 1e6,
        "fc_model_mhz": fc_model / 1e6,
        "memory_pct": memory * 100,
        "vn_nv": vn * 1e9,
        "ktc_uv": ktc * 1e6,
        "noise_stage_uv": vn_stage * 1e6,
    }
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, settling.WaveformError, KeyError, OSError, ValueError) as err:
        print(f"model: failed: {err}", file=sys.stderr)
        sys.exit(1)
