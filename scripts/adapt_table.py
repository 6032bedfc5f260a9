"""Table of the adaptive records (make adapt-records) for the README, from each run's printed figures.

    python3 scripts/adapt_table.py build/adapt_records/spec

A run that printed no figure is shown with the first error line of its post-processing.
"""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LEVELS = ["10u", "50u", "150u", "1.5m"]
FIBRES = {0: "none", 400: "400 MHz", 700: "700 MHz"}


def runs(spec):
    """{(corner, fibre, level, adapt_on): folder} of the records' runs."""
    found = {}
    for folder in sorted((spec / "adapt_records").iterdir()):
        match = re.fullmatch(r"(.+?)_(?=adapt_level_|fibre_|adapt_on_)(.*)", folder.name)
        if not match:
            raise SystemExit(f"cannot read the run folder's name {folder.name}")
        corner, rest = match.groups()
        values = dict(re.findall(r"(adapt_level|fibre|adapt_on)_([^_]+)", rest))
        found[corner, round(float(values["fibre"])), values["adapt_level"], round(float(values["adapt_on"]))] = folder
    return found


def figures(folder):
    text = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    notes = re.findall(r"(?m)^(?:note|error): (.*)$", text)
    return values, notes


def cell(values, name, form):
    return form.format(values[name]) if name in values else "-"


def main(spec):
    spec = Path(spec)
    table = runs(spec)
    print("| corner | fibre | light pp | fixed: errors, pwd | adapted vq | boost over fixed | settle | vq ripple | step margin | adapted: errors, pwd |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    notes = []
    for corner in CORNERS:
        for fibre_key in FIBRES:
            for level in LEVELS:
                fixed = table.get((corner, fibre_key, level, 0))
                adapted = table.get((corner, fibre_key, level, 1))
                if fixed is None and adapted is None:
                    continue
                held, held_notes = figures(fixed) if fixed else ({}, [])
                loop, loop_notes = figures(adapted) if adapted else ({}, ["no run"])
                boost = (f"{loop['boost_db'] - loop['boost_fixed_db']:+.2f} dB"
                         if {"boost_db", "boost_fixed_db"} <= loop.keys() else "-")
                print(f"| {corner} | {FIBRES[fibre_key]} | {level}A "
                      f"| {cell(held, 'errors', '{:.0f}')}, {cell(held, 'pwd_pct', '{:.1f}%')} "
                      f"| {cell(loop, 'vq_v', '{:.3f} V')} | {boost} | {cell(loop, 'settle_us', '{:.2f} us')} "
                      f"| {cell(loop, 'ripple_db', '{:.2f} dB')} | {cell(loop, 'step_pm_deg', '{:.1f} deg')} "
                      f"| {cell(loop, 'errors', '{:.0f}')}, {cell(loop, 'pwd_pct', '{:.1f}%')} |")
                # with adapt low vq never moves, so only a missing data figure is worth a note there
                if fixed and not {"errors", "pwd_pct"} <= held.keys():
                    notes += [f"{corner}, {FIBRES[fibre_key]}, {level}A, fixed: {item}" for item in held_notes]
                notes += [f"{corner}, {FIBRES[fibre_key]}, {level}A, adapted: {item}" for item in loop_notes]
    if notes:
        print()
        for note in notes:
            print(f"- {note}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/adapt_records/spec")
