import csv
import glob
import json
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def drawn_core(spec_folder, figure):
    """Whether the bench behind a figure simulated the generator and divider from their layouts."""
    bench = figure.split(".")[0]
    for path in sorted(glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice")))[:1]:
        text = open(path).read()
        return all(re.search(rf"^\.subckt {cell} (.(?!^\.ends))*pre_layout=0", text, re.S | re.M)
                   for cell in ("generator", "divider"))
    return False


def main(values_path, label):
    with open("signoff/serlin.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    with open("signoff/serlin.toml", "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    with open(os.path.join(os.path.dirname(os.path.dirname(values_path)), "report.json")) as handle:
        verdicts = {item["name"]: item["status"] for item in json.load(handle)["checks"]["spec"]["items"]}
    with open("signoff/pending") as handle:
        listed = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}
    for name, status in verdicts.items():
        if status in ("fail", "error") and f"serlin:spec:{name}" in listed:
            verdicts[name] = f"{'fail' if status == 'fail' else 'no value'}, listed as open"
    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    print(f"Figures from {label}. The source column gives the netlist that signoff simulated for the row:")
    print("schematic (every block as transistors with kit junction areas and estimated wire loads),")
    print("schematic with the control core extracted (the generator and divider from their layouts,")
    print("C-only, the other blocks as schematics), or configured (a bench's own netlist). Sampled rows")
    print("are at tt, over fixed-seed mismatch.")
    print()
    print("| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source | signoff |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in locked + own:
        values = found.get(row["name"])
        if not values:
            cells = ["not measured", "", "", ""]
        elif any("sample" in where for where, _, _ in values):
            numbers = [value for _, value, _ in values]
            if row.get("statistic") == "3sigma":
                text = f"{min(numbers):.3g} to {max(numbers):.3g} (mean +- 3 sigma of {row['samples']})"
            else:
                text = f"{min(numbers):.3g} to {max(numbers):.3g} ({len(numbers)} samples)"
            cells = [text, "", "", ""]
        else:
            by_corner = {where: value for where, value, _ in values}
            cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
        sources = sorted({netlist for _, _, netlist in values or []})
        source = ", ".join(sources) if sources else ""
        if source == "schematic" and drawn_core(os.path.dirname(values_path), row.get("figure", "")):
            source = "schematic, control core extracted"
        print(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) +
              f" | {source} | {'stretch, printed' if row.get('stretch') else verdicts.get(row['name'], 'not run')} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES_CSV 'RUN LABEL'")
    main(sys.argv[1], sys.argv[2])
