"""Print the README's tables of results from two signoff runs' spec/table.md (extracted core and schematic) and the pending list."""
import glob
import sys

CONFIGS = ["signoff/todra.limits.toml", "signoff/todra.toml"]


def row_names(path):
    """(name, about) of each [[spec]] row of a configuration or limits file, in order."""
    rows_, in_spec, name = [], False, None
    for line in open(path):
        line = line.strip()
        if line.startswith("[["):
            in_spec = line == "[[spec]]"
        elif in_spec and line.startswith("name ="):
            name = line.split("=", 1)[1].strip().strip('"')
        elif in_spec and line.startswith("about ="):
            rows_.append((name, line.split("=", 1)[1].strip().strip('"')))
    return rows_


def pending_keys(path):
    return {line.split()[0] for line in open(path) if line.strip()}


def rows(table_path, configs):
    """The rows of a spec/table.md by name; a run of some benches only lists their rows."""
    named = [row for path in configs for row in row_names(path)]
    by_about = {about: name for name, about in named}
    out = {}
    for line in [line for line in open(table_path) if line.startswith("|")][2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        about, limit, worst, unit, where, _least, _greatest, status = cells
        if about not in by_about:
            sys.exit(f"{table_path}: row {about!r} is in none of {configs}")
        out[by_about[about]] = (limit, worst, unit, where, status)
    return [name for name, _ in named], out


def main(extracted_table, schematic_table, core_table, commit):
    """Extracted and schematic figures side by side, row by row."""
    names, extracted = rows(extracted_table, CONFIGS)
    _, schematic = rows(schematic_table, CONFIGS)
    core_names, core = rows(core_table, ["signoff/core.limits.toml"])
    pending = pending_keys("signoff/pending")
    print("| row | limit | extracted core: worst (corner) | schematic: worst (corner) | unit | status |")
    print("|---|---|---|---|---|---|")
    for config, table, order, other in (("core", core, core_names, {}), ("todra", extracted, names, schematic)):
        for name in order:
            limit, worst, unit, where, status = table[name]
            status = status.replace(" on the schematic", "")
            if status.startswith("missed") and f"{config}:spec:{name}" in pending:
                status += ", pending"
            if status == "not measured" and f"{config}:spec:{name}" in pending:
                status = "no value at some corner, pending"
            ext = f"{worst} ({where})" if worst else "none"
            sch = "loop bench of the core configuration" if config == "core" else "not run"
            if name in other and not other[name][1]:
                sch = "none"
            if name in other and other[name][1]:
                sch = f"{other[name][1]} ({other[name][3]})"
            print(f"| {name} | {limit} | {ext} | {sch} | {unit} | {status} |")
    print()
    sch_run = "`make schematic`" if schematic else "not run at this commit"
    print(f"Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml; schematic, "
          f"{sch_run}; {commit}.")


FURTHER = [
    ("stage", "t01_clocked_ns", "0.1 % settling in the clocked stage from the p2 edge, ns"),
    ("stage", "memory_pct", "sample-to-sample memory after 150-period holds, % of 0.8 V"),
    ("settle", "t01_ns", "0.1 % settling of the held step, both polarities, ns"),
    ("settle", "t01_noff_ns", "0.1 % settling of the rising step with the feedforward pair off, ns"),
    ("settle", "t01_small_ns", "0.1 % settling of the 0.4 Vppd step, both polarities, ns"),
    ("settle", "overshoot_small_mv", "overshoot of the 0.4 Vppd step, mV"),
    ("settle", "t01_small_noff_ns", "0.1 % settling of the rising 0.4 Vppd step with the feedforward pair off, ns"),
    ("ffoffset", "t01_ns", "0.1 % settling with 8.4 mV forced at the feedforward pair, ns"),
    ("ffoffset", "ff_split_mv", "feedforward pair's drains apart under that offset, mV"),
    ("ffoffset", "ff_vsd_min_mv", "smallest source-drain voltage of the feedforward pair under that offset, mV"),
    ("settle", "slew_ns", "step to 90 % of its size, ns"),
    ("settle", "ff_speedup", "0.1 % settling with the feedforward pair off over on"),
    ("settle", "fd_exc_mv", "largest fd excursion in the first 50 ns, mV"),
    ("settle", "cm_exc_mv", "largest output CM excursion in the first 50 ns, mV"),
    ("loop", "pm_deg", "phase margin, deg"),
    ("loop", "fc_noff_mhz", "crossover with the feedforward pair off, MHz"),
    ("loop", "beta", "feedback factor in p2, measured"),
    ("loop", "g_ff", "G: loop gain with the feedforward path on over off, less one, at 1 MHz"),
    ("loop", "vsd_m11_mv", "smaller source-drain voltage of the feedforward pair, held, mV"),
    ("dcgain", "vds_m4_mv", "smaller drain-source voltage of the folding sources, mV"),
    ("dcgain", "vds_m5_mv", "smaller drain-source voltage of the NMOS cascodes, mV"),
    ("dcgain", "a1_db", "first-stage gain, dB"),
    ("dcgain", "a2_db", "output-stage gain, dB"),
    ("dcgain", "vsd_fftail_mv", "least source-drain voltage of the feedforward tails, mV"),
    ("noise", "vn_main_nv", "noise of the main pair at 1 MHz, nV/rtHz (schematic only)"),
    ("noise", "vn_ff_nv", "noise of the feedforward path at 1 MHz, nV/rtHz (schematic only)"),
    ("noise", "vn_r2_nv", "of which R2, nV/rtHz (schematic only)"),
    ("noise", "vn_ffpair_nv", "of which the feedforward pair, nV/rtHz (schematic only)"),
    ("noise", "vn_fold_nv", "noise of the folding sources at 1 MHz, nV/rtHz (schematic only)"),
    ("noise", "vn_load_nv", "noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only)"),
    ("loop", "fc_mhz", "crossover of the gain-of-2 loop, MHz"),
    ("cmloop", "cm_step_sign", "sign of the output CM response to a vocm step (+1 correct)"),
    ("startup", "cm_err_mv", "output CM minus vocm after start-up, mV"),
    ("startup", "t_en_ns", "first correct sample after en rises, following 1 us of power-down, ns"),
    ("startup", "ready_margin_ns", "ready after the first correct sample, the worse of ramp and en, ns"),
    ("startup", "idd_pd_ua", "supply current in power-down, clock running, uA"),
    ("noise", "vn_10m_nv", "input-referred noise at 10 MHz, nV/rtHz"),
]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figure(run_dir, bench, corner, name, log="run.log"):
    try:
        for line in open(f"{run_dir}/{bench}/{corner}/{log}"):
            if line.startswith(name + " = "):
                return line.split("=", 1)[1].strip()
    except OSError:
        return "not run"
    return "none"


def number(run_dir, bench, corner, name):
    text = figure(run_dir, bench, corner, name)
    return None if text in ("none", "not run") else float(text)


def targets(run_dir):
    """The plan's first-cut targets; GBW is estimated as fc / beta with beta = T0 / A0."""
    print("| first-cut target | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    rows = [
        ("A0 >= 2400 at tt (V/V)", lambda c: 10 ** (number(run_dir, "dcgain", c, "a0_db") / 20)),
        ("GBW near 200 MHz, estimated as fc A0 / T0 (MHz)",
         lambda c: number(run_dir, "loop", c, "fc_mhz")
         * 10 ** ((number(run_dir, "dcgain", c, "a0_db") - number(run_dir, "loop", c, "t0_db")) / 20)),
        ("input pair's tail >= 150 uA (uA)", lambda c: number(run_dir, "dcgain", c, "tail_ua")),
        ("gm3/gm2 <= 1.3", lambda c: number(run_dir, "dcgain", c, "gm3_gm2")),
        ("power <= 5 mW (mW)", lambda c: number(run_dir, "power", c, "p_mw")),
    ]
    for about, value in rows:
        cells = []
        for corner in CORNERS:
            try:
                cells.append(f"{value(corner):.4g}")
            except TypeError:
                cells.append("none")
        print(f"| {about} | " + " | ".join(cells) + " |")


BENCHES = [
    ("stage", 600), ("settle", 120), ("ffoffset", 60), ("dcgain", 60), ("loop", 60),
    ("cmloop", 60), ("noise", 60), ("power", 60), ("startup", 180), ("offset", 60),
    ("switch", 60), ("clkgen", 60), ("model", 60),
]


def cpu_seconds(path):
    """Sum of the 'Total analysis time' lines that the deck's rusage printed (ngspice's reset
    zeroes the count, so a deck prints it before each reset), or a command bench's cpu_s; None
    when there is neither."""
    seconds = None
    try:
        for line in open(path):
            if line.startswith("Total analysis time (seconds) = ") or line.startswith("cpu_s = "):
                seconds = (seconds or 0.0) + float(line.split("=", 1)[1])
    except OSError:
        pass
    return seconds


def seconds_text(seconds):
    return f"{seconds:.0f}" if seconds >= 10 else f"{seconds:.2g}"


def cpu(run_dir):
    print("| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |")
    print("|---|---|---|---|---|")
    for bench, budget in BENCHES:
        log = "command.log" if bench == "model" else "run.log"
        logs = sorted(glob.glob(f"{run_dir}/{bench}/*/{log}"))
        times = [cpu_seconds(path) for path in logs]
        # a bench that runs only mismatch samples at tt has no plain tt run: take its first
        tt_logs = [path for path in logs if path.split("/")[-2] in ("tt", "tt_sample_1")]
        tt = cpu_seconds(tt_logs[0]) if tt_logs else None
        found = [t for t in times if t is not None]
        if tt is None or len(found) != len(logs):
            print(f"| {bench} | none | none | {len(logs)} | {budget} |")
            continue
        print(f"| {bench} | {seconds_text(tt)} | {seconds_text(max(found))} | {len(logs)} | {budget} |")


MODEL = [
    ("t01_pm10_ns", "0.1 % settling, worst of the +-10 % cases, ns"),
    ("t01_model_ns", "0.1 % settling, model, ns"),
    ("t01_tran_ns", "0.1 % settling, transistors, ns"),
    ("agree_pct", "model against transistors, %"),
    ("t01_small_model_ns", "0.1 % settling of the 0.4 Vppd step, model, ns"),
    ("t01_small_tran_ns", "0.1 % settling of the 0.4 Vppd step, transistors, ns"),
    ("agree_small_pct", "model against transistors at 0.4 Vppd, %"),
    ("umax_mv", "main pair's limit at its input, mV"),
    ("uinj_mv", "injection pair's limit at the main pair's input, mV"),
    ("uff_mv", "feedforward pair's limit at its input, mV"),
    ("x_swing_model_mv", "largest fall of X in the step, model, mV"),
    ("x_swing_tran_mv", "largest fall of X in the step, transistors, mV"),
    ("x_margin_mv", "M2's gate drive less the model's fall of X, mV"),
    ("m3_gate_swing_mv", "M3's gate (vbp3) excursion in the step, transistors, mV"),
    ("m3_margin_mv", "M3's gate drive less that excursion, mV"),
    ("a0_db", "A0, dB"),
    ("fp1_khz", "fp1, kHz"),
    ("h0", "H0"),
    ("f0_khz", "f0, kHz"),
    ("q", "Q"),
    ("g", "G"),
    ("doublet_ratio", "tau2 (1 + G) wp1"),
    ("residue_slow_mv", "slow residue of the doublet, mV"),
    ("pm_tran_deg", "phase margin, transistors, deg"),
    ("pm_model_deg", "phase margin, model, deg"),
    ("memory_pct", "memory at the end of p2 without the p1 reset, %"),
    ("vn_nv", "amplifier noise at 1 MHz, nV/rtHz"),
    ("noise_stage_uv", "stage noise estimate, uV rms"),
    ("cpu_s", "CPU of the bench, s"),
]


def model(run_dir):
    """The model bench's figures, read from each corner's command.log."""
    print("| figure (model bench, extracted core) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, about in MODEL:
        values = [figure(run_dir, "model", corner, name, "command.log") for corner in CORNERS]
        values = [value if value in ("none", "not run") else f"{float(value):.4g}" for value in values]
        print(f"| {about} (`{name}`) | " + " | ".join(values) + " |")


def further(run_dir):
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for bench, name, about in FURTHER:
        values = [figure(run_dir, bench, corner, name) for corner in CORNERS]
        print(f"| {about} (`{bench}.{name}`) | " + " | ".join(values) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: results_table.py EXTRACTED_TABLE SCHEMATIC_TABLE CORE_TABLE COMMIT")
    main(*sys.argv[1:5])
    for label, table in (("extracted core", sys.argv[1]), ("schematic", sys.argv[2])):
        print()
        print(f"Further figures, {label}:")
        print()
        further(table.rsplit("/", 1)[0])
    print()
    targets(sys.argv[2].rsplit("/", 1)[0])
    print()
    model(sys.argv[1].rsplit("/", 1)[0])
    print()
    cpu(sys.argv[1].rsplit("/", 1)[0])
