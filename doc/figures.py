"""Writes doc/figures.rst, the datasheet's table of every row, from a whole sign-off run.

    python3 doc/figures.py RUN_LABEL [CHEQUAD_VALUES PFD_CP_VALUES] > doc/figures.rst

RUN_LABEL names the run in the table's heading ("the clean-clone CI run of 1a2b3c4"). The values
default to build/signoff/chequad/spec/values.csv and build/signoff/pfd_cp/spec/values.csv, which
`signoff run` writes. Limits and descriptions come from the configurations in signoff/, the
listed rows from signoff/pending, and from NOTES the drives a row's figures do not hold for. It
lists figures and limits side by side and judges nothing: the verdict is signoff's.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Benches whose figures come from no circuit simulation
LOGIC_SOURCES = {
    "logic": "logic bench (Verilator) closed around the model; Icarus benches",
    "reset": "Icarus, gate-level reset test",
    "flow": "OpenROAD, routed logic",
}

# Drives that a row's figures do not hold for
NOTES = {
    "static_phase_error": "a slower REF edge, such as a kit sky130_fd_sc_hd__clkbuf_4 driving the pin, "
                          "moves the lock point, and the row is then missed at ss and ff (a whole transistor loop run "
                          "with that driver, not one of the benches)",
}


def fail(message):
    sys.exit(f"figures.py: {message}")


def load_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    config = tomllib.loads(path.read_text())
    rows = list(config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    include = config.get("include")
    if include:
        rows = list(tomllib.loads((ROOT / include).read_text()).get("spec", [])) + rows
    return rows, benches


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                fail(f"{path}: row {line['row']} at {line['where']} has no number: {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        fail(f"{path}: no rows")
    return values


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def source(row, benches, netlists):
    bench_name = row["figure"].split(".")[0]
    if bench_name in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench_name]
    if "layout" in netlists and bench_name not in benches:
        return "extracted layout"
    cells = benches.get(bench_name, {}).get("cell", [])
    drawn = "pfd_cp" in cells
    if bench_name == "model":
        return "model, parameters from the block decks (extracted pfd_cp)"
    if drawn and len(cells) > 2:
        return "transistors: extracted pfd_cp, other blocks schematic"
    if drawn:
        return "extracted pfd_cp with the bias schematic"
    if "layout" in netlists:
        return "extracted layout"
    return "schematic"


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "printed"
    return f"{text} {unit}".strip()


def figures(values, unit):
    parts = [f"{value:.4g} ({where})" for where, value, _ in values]
    return "; ".join(parts) + (f" {unit}" if unit else "")


def table(title, config, values_path, run_label, listed):
    rows, benches = load_config(config)
    values = read_values(values_path)
    out = [title, "-" * len(title), "", f"From {run_label} (``signoff run signoff/{config}.toml``).", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 18 30 14 38", "",
           "   * - Row", "     - Quantity", "     - Limit", "     - Figure, source"]
    for row in rows:
        name = row["name"]
        kind = "stretch, " if row.get("stretch") else ""
        key = f"{config}:spec:{name}"
        measured = values.get(name)
        if measured is None:
            figure = "no figure in this run"
            if key in listed:
                figure += " (listed in signoff/pending)"
        else:
            figure = figures(measured, row.get("unit", ""))
            figure += "; " + source(row, benches, {netlist for _, _, netlist in measured})
            if key in listed:
                figure += "; listed in signoff/pending"
        if name in NOTES:
            figure += "; " + NOTES[name]
        about = row.get("about", "").strip().replace("|", "\\|")  # a bare bar reads as a substitution
        out += [f"   * - ``{name}``", f"     - {about}", f"     - {kind}{limit(row)}",
                f"     - {figure}"]
    return out + [""]


def main(argv):
    if len(argv) not in (2, 4):
        fail(__doc__.strip().splitlines()[2].strip())
    run_label = argv[1]
    chequad = argv[2] if len(argv) == 4 else ROOT / "build/signoff/chequad/spec/values.csv"
    pfd_cp = argv[3] if len(argv) == 4 else ROOT / "build/signoff/pfd_cp/spec/values.csv"
    listed = pending_keys()
    lines = [".. Generated by doc/figures.py from a whole sign-off run's values.csv; do not edit.", ""]
    lines += table("Every row of the IP", "chequad", chequad, run_label, listed)
    lines += table("Rows of the drawn detector and pump", "pfd_cp", pfd_cp, run_label, listed)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
