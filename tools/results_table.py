"""Print the README's table of results from a signoff run's spec/table.md and the pending list."""
import sys

LIMITS = "signoff/todra.limits.toml"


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
    names = row_names(LIMITS)
    if len(lines) != len(names):
        sys.exit(f"{table_path}: {len(lines)} rows against {len(names)} in {LIMITS}")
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


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
