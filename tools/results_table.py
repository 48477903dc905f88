"""Print the README's table of results from a signoff run's spec/table.md and the pending list."""
import sys

CONFIGS = ["signoff/todra.limits.toml", "signoff/todra.toml"]


def row_names(path):
    names, in_spec = [], False
    for line in open(path):
        line = line.strip()
        if line.startswith("[["):
            in_spec = line == "[[spec]]"
        elif in_spec and line.startswith("name ="):
            names.append(line.split("=", 1)[1].strip().strip('"'))
    return names


def pending_keys(path):
    return {line.split()[0] for line in open(path) if line.strip()}


def main(table_path, commit):
    lines = [line for line in open(table_path) if line.startswith("|")][2:]
    names = [name for path in CONFIGS for name in row_names(path)]
    if len(lines) != len(names):
        sys.exit(f"{table_path}: {len(lines)} rows against {len(names)} in {CONFIGS}")
    pending = pending_keys("signoff/pending")
    print("| row | limit | worst | unit | corner | status | run |")
    print("|---|---|---|---|---|---|---|")
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        _about, limit, worst, unit, where, _least, _greatest, status = cells
        if status.startswith("missed") and "todra:spec:" + name in pending:
            status += ", pending"
        if status == "not measured" and "todra:spec:" + name in pending:
            status = "pending (not built)"
        run = f"signoff run, schematic, {commit}" if worst else "none"
        print(f"| {name} | {limit} | {worst} | {unit} | {where} | {status} | {run} |")


FURTHER = [
    ("stage", "t01_clocked_ns", "0.1 % settling in the clocked stage from the p2 edge, ns"),
    ("stage", "memory_pct", "sample-to-sample memory after 100-period holds, % of 0.8 V"),
    ("settle", "t01_noff_ns", "0.1 % settling with the feedforward pair off, ns"),
    ("settle", "slew_ns", "step to 90 % of its size, ns"),
    ("loop", "fc_mhz", "crossover of the gain-of-2 loop, MHz"),
    ("cmloop", "cm_step_sign", "sign of the output CM response to a vocm step (+1 correct)"),
    ("startup", "cm_err_mv", "output CM minus vocm after start-up, mV"),
    ("noise", "vn_10m_nv", "input-referred noise at 10 MHz, nV/rtHz"),
]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def figure(run_dir, bench, corner, name):
    try:
        for line in open(f"{run_dir}/{bench}/{corner}/run.log"):
            if line.startswith(name + " = "):
                return line.split("=", 1)[1].strip()
    except OSError:
        pass
    return "none"


def further(run_dir):
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for bench, name, about in FURTHER:
        values = [figure(run_dir, bench, corner, name) for corner in CORNERS]
        print(f"| {about} (`{bench}.{name}`) | " + " | ".join(values) + " |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
    print()
    further(sys.argv[1].rsplit("/", 1)[0])
