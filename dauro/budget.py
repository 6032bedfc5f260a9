"""Noise budget by part, from the per-device totals that the noise_budget deck writes.

    python3 -m dauro.budget [FOLDER]

Every device's integrated output noise is divided by the 100 MHz transimpedance, as the noise
bench does, and the devices are summed in quadrature into the parts below. A device that no part
claims is an error, so the parts always add up to the whole.
"""

import math
import os
import re
import sys
from pathlib import Path

from .measure import MeasureError

# first match wins
PARTS = [
    ("tia_rf", r"xdut\.xtia\.xrf\."),
    ("tia_m1", r"xdut\.xtia\.xm1\."),
    ("tia_mp", r"xdut\.xtia\.xmp\."),
    # an extracted TIA's devices are numbered, so M1, MP and Rf are not told apart
    ("tia_extracted", r"xdut\.xtia\."),
    ("shunt", r"xdut\.xshunt\."),
    ("loop", r"xdut\.xagc\."),
    ("replica", r"xdut\.xrep\."),
    ("eq_input", r"xdut\.xeq\.x(mb|mc|rb|rgb|ccb)\."),
    ("eq_reference", r"xdut\.xeq\.x(ma|mca|ra|rfa|cfa|md|mcd|rcas|ccas)\."),
    ("eq_pair", r"xdut\.xeq\.x(m1|m2|rs|cs|rda|rdb|cda|cdb|mqa|mqb|rlp|rln)\."),
    ("eq_adapt", r"xdut\.xad\."),
    ("eq_bias", r"xdut\.xeq\."),
    ("la", r"xdut\.xla\."),
    ("bias", r"xdut\.xbias\."),
    ("bench", r"^(rpd|rbias|rith)$"),
]


def read_ascii_raw(path):
    """Names and first-point values of an ngspice ASCII raw file with real vectors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split("\t")[2]) for line in lines[start:start + count]]
    words = " ".join(lines[stop + 1:]).split()
    if len(words) < count + 1:
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} vectors")
    values = [float(word.split(",")[0]) for word in words[1:count + 1]]
    return dict(zip(names, values))


def device_totals(totals):
    """Each device's own total. Sources inside a device are named after it plus a suffix."""
    prefix = "onoise_total_"
    names = [name[len(prefix):] for name in totals if name.startswith(prefix)]
    ordered = sorted(names, key=len)
    devices = {}
    for name in names:
        if not any(name.startswith(other + "_") for other in ordered if len(other) < len(name)):
            devices[name] = totals[prefix + name]
    return devices


def budget(totals):
    for name in ("onoise_total", "zt100"):
        if name not in totals:
            raise MeasureError(f"no {name} in the noise totals")
    scale = 1e9 / totals["zt100"]
    squares = {part: 0.0 for part, _ in PARTS}
    for device, volts in device_totals(totals).items():
        part = next((part for part, pattern in PARTS if re.search(pattern, device)), None)
        if part is None:
            raise MeasureError(f"no part claims {device}")
        squares[part] += (volts * scale) ** 2
    figures = {f"{part}_na": math.sqrt(value) for part, value in squares.items()}
    if squares["tia_extracted"] == 0:
        figures["tia_f2_na"] = math.hypot(figures["tia_m1_na"], figures["tia_mp_na"])
    figures["parts_rss_na"] = math.sqrt(sum(squares.values()))
    figures["in_rms_na"] = totals["onoise_total"] * scale
    return figures


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        figures = budget(read_ascii_raw(folder / "budget_totals.raw"))
        if abs(figures["parts_rss_na"] / figures["in_rms_na"] - 1) > 0.01:
            raise MeasureError(f"parts add to {figures['parts_rss_na']:.4g} nA against {figures['in_rms_na']:.4g} nA")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
