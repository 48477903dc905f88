import math
import os
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import equations, fit, settling, stage

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

VSTEP = 0.8          # differential output step, V
CS = CF = 0.5e-12    # todra_sc: four cmim squares a side each
STAGE_GAIN = 2.0


class BenchError(RuntimeError):
    pass


# DECKS

def write_decks(work, header, netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")
    decks = {}
    for name in ("openloop", "step"):
        text = (DECKS / f"{name}.sp").read_text()
        text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
        text = text.replace("$ROOT", str(ROOT))
        path = work / f"{name}.sp"
        path.write_text(text)
        decks[name] = path
    return decks


def run_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {code} (see {log})")
    return text


def echoed(text, prefix, name):
    for line in text.splitlines():
        if line.startswith(f"{prefix}: {name} = "):
            return float(line.split("=", 1)[1])
    raise BenchError(f"{prefix}: no {name} in its log")


def read_loop(path):
    freq, t_re, t_im, a_re, a_im = settling.read_wrdata(path, columns=5)
    if freq.size < 100:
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


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work.mkdir(parents=True, exist_ok=True)
    decks = write_decks(work, header, netlist)

    # TRANSISTORS
    step_log = run_deck(decks["step"])
    t_step = echoed(step_log, "step", "t_step")
    t_final = t_step + echoed(step_log, "step", "t_final")
    time, vod = settling.read_wrdata(work / "step.dat")
    v_start = settling.value_at(time, vod, t_step - 0.1e-9)
    v_end = settling.value_at(time, vod, t_final)
    t01_tran = settling.settling_time(time, vod, t_step, stage.BAND, t_final=t_final)
    slew = settling.slew_rate(time, vod, t_step, v_start, v_end)

    loop_log = run_deck(decks["openloop"])
    beta = echoed(loop_log, "openloop", "beta")
    vn = echoed(loop_log, "openloop", "vn_nv") * 1e-9
    freq, loop_on, _ = read_loop(work / "loop_on.dat")
    freq_off, loop_off, out_stage = read_loop(work / "loop_off.dat")
    if not np.array_equal(freq, freq_off):
        raise BenchError("loop runs on different frequencies")
    fc_tran, pm_tran = fit.phase_margin(freq, loop_on)

    # FITS
    main_path = fit.fit_main(freq, loop_off)
    ff_path = fit.fit_feedforward(freq, loop_on, main_path)
    a0 = ff_path["k"] / beta
    a2 = abs(np.interp(1e3, freq, np.abs(out_stage)))
    amp = stage.Amplifier(a0=a0, wp1=main_path["wp1"], wp2=main_path["wp2"], wz=main_path["wz"],
                          wp3=main_path["wp3"], h0=ff_path["h"] * a0, w0=ff_path["w0"],
                          q=ff_path["q"], wff=ff_path["wff"])
    if not amp.q < 0.5:
        raise BenchError(f"fitted Q = {amp.q:.4g} is not below 0.5")
    umax = stage.fit_slew(amp, beta, VSTEP, slew)
    amp = replace(amp, umax=umax)
    fc_model, pm_model = stage.loop_margins(amp, beta)
    g, tau2 = feedforward_circuit(amp)
    ratio = equations.doublet_ratio(g, tau2, amp.wp1)

    # PREDICTIONS
    t01_model = stage.settling_time(amp, beta, VSTEP)
    cases = stage.robustness(amp, beta, VSTEP)
    worst_case, t01_pm10 = settling.worst(cases)
    agree = abs(t01_model - t01_tran) / t01_tran * 100
    memory = stage.memory(amp, beta, VSTEP)
    residue = equations.slow_residue(ratio - 1, beta, a0, g) * VSTEP
    ktc = equations.ktc_noise(temp, CS, CF)
    vn_stage = equations.stage_noise(vn, beta, fc_model, temp, CS, CF, STAGE_GAIN)

    for name, seconds in cases.items():
        print(f"model: {corner} {name} 10 %: {seconds * 1e9:.4g} ns")
    print(f"model: {corner} worst case {worst_case}; main-path fit rms {main_path['rms']:.3g}, "
          f"feedforward fit rms {ff_path['rms']:.3g} (log units)")
    print("model: stage noise is an estimate: .noise density in p2 over the loop's noise bandwidth, "
          "plus kT/C of Cs + Cf")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    figures = {
        "t01_pm10_ns": t01_pm10 * 1e9,
        "agree_pct": agree,
        "t01_model_ns": t01_model * 1e9,
        "t01_tran_ns": t01_tran * 1e9,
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
        "slew_vus": slew * 1e-6,
        "umax_mv": umax * 1e3 if math.isfinite(umax) else float("nan"),
        "pm_tran_deg": pm_tran,
        "pm_model_deg": pm_model,
        "fc_tran_mhz": fc_tran / 1e6,
        "fc_model_mhz": fc_model / 1e6,
        "memory_pct": memory * 100,
        "vn_nv": vn * 1e9,
        "ktc_uv": ktc * 1e6,
        "noise_stage_uv": vn_stage * 1e6,
        "cpu_s": cpu,
    }
    for name, number in figures.items():
        if not math.isfinite(number):
            if name == "umax_mv":
                print("model: the linear loop is slower than the transistors' slope; no slew limit")
                continue
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, settling.WaveformError, KeyError, OSError, ValueError) as err:
        print(f"model: failed: {err}", file=sys.stderr)
        sys.exit(1)
