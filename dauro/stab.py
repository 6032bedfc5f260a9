"""Phase margins of the channel's three loops by Tian's method.

Each loop is cut at one connection (two for a differential loop) in a copy of the netlists, a
probe is put into the cut, and the whole channel runs at a sweep of steady photocurrents. Run as
a sign-off command bench; it prints each loop's lowest margin over its sweep.
"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure


@dataclasses.dataclass
class Cut:
    """Open the node at `position` of `instance` inside `subckt`, found in the text `source`.

    `path` is the instance path from the top to that subckt, and `outside` the top-level name of
    the node that stays on the far side of the cut (the side that carries the loop on).
    """

    source: str
    subckt: str
    instance: str
    position: int
    path: str
    outside: str


@dataclasses.dataclass
class DeviceCut:
    """Open `node` at every `model` inside `subckt` whose gate is on `gate`.

    A device drawn in fingers is extracted as many devices, numbered and with drain and source
    in either order, so they are found by their model and gate, not by name.
    """

    source: str
    subckt: str
    model: str
    gate: str
    node: str
    path: str
    outside: str


@dataclasses.dataclass
class Loop:
    name: str
    figure: str
    cuts: list
    levels: list


def folded(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def subckt_span(lines, name):
    """(first, end) line indices of `.subckt name`, the .ends line at end."""
    start = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)]
    if len(start) != 1:
        raise measure.MeasureError(f".subckt {name} found {len(start)} times")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise measure.MeasureError(f".subckt {name} has no .ends")
    return start[0], end


def open_devices(text, cut, new_node, probe_lines):
    """Move `cut.node` to new_node at the drain or source of every matching device, and add the probe."""
    lines = folded(text)
    start, end = subckt_span(lines, cut.subckt)
    found = 0
    for k in range(start + 1, end):
        words = lines[k].split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[4].lower() != cut.model.lower() or nodes[1] != cut.gate or cut.node not in (nodes[0], nodes[2]):
            continue
        for position in (0, 2):
            if words[1 + position] == cut.node:
                words[1 + position] = new_node
        lines[k] = " ".join(words)
        found += 1
    if not found:
        raise measure.MeasureError(f"no {cut.model} with its gate on {cut.gate} and {cut.node} at its drain in .subckt {cut.subckt}")
    lines[end:end] = [line.format(old=cut.node) for line in probe_lines]
    return "\n".join(lines)


def open_connection(text, cut, new_node, probe_lines):
    """Rename one node of one instance inside a subcircuit and put the probe lines beside it."""
    lines = folded(text)
    start, end = subckt_span(lines, cut.subckt)
    hits = [k for k in range(start + 1, end) if lines[k].split() and lines[k].split()[0].lower() == cut.instance.lower()]
    if len(hits) != 1:
        raise measure.MeasureError(f"instance {cut.instance} found {len(hits)} times in .subckt {cut.subckt}")
    words = lines[hits[0]].split()
    nodes = [word for word in words[1:] if "=" not in word]
    if not 0 <= cut.position < len(nodes) - 1:
        raise measure.MeasureError(f"{cut.instance} has no node at position {cut.position}")
    old = words[1 + cut.position]
    words[1 + cut.position] = new_node
    lines[hits[0]] = " ".join(words)
    lines[end:end] = [line.format(old=old) for line in probe_lines]
    return "\n".join(lines)


def cut_loop(texts, loop):
    """The texts with the loop opened. A differential loop gets antiphase halves."""
    texts = dict(texts)
    phases = ["0"] if len(loop.cuts) == 1 else ["0", "180"]
    scale = 1 if len(loop.cuts) == 1 else 0.5
    for index, (cut, phase) in enumerate(zip(loop.cuts, phases)):
        new = f"tian_{loop.name}{index}"
        # + on the side that carries the loop on, - on the side that its amplifier drives
        probe = [f"vtian_{loop.name}{index} {{old}} {new} dc 0 ac {{{{tian_v*{scale}}}}} {phase}",
                 f"itian_{loop.name}{index} 0 {new} dc 0 ac {{{{tian_i*{scale}}}}} {phase}"]
        opener = open_devices if isinstance(cut, DeviceCut) else open_connection
        texts[cut.source] = opener(texts[cut.source], cut, new, probe)
    return texts


def vectors(loop):
    found = []
    for index, cut in enumerate(loop.cuts):
        inside = f"{cut.path}.tian_{loop.name}{index}"
        found += [f"v({cut.outside})", f"v({inside})", f"v.{cut.path}.vtian_{loop.name}{index}#branch"]
    return found


def deck(header, texts, fixture, loop, mode):
    volts, amps = ("1", "0") if mode == "v" else ("0", "1")
    lines = [f"* Dauro stab, {loop.name} loop, {mode} injection", header, *texts.values(), fixture,
             "vlight light 0 dc 0", f".param tian_v={volts} tian_i={amps}", ".control", "set num_threads=1"]
    for index, level in enumerate(loop.levels):
        lines += [f"alter vlight dc = {level:.6e}", "ac dec 20 10k 20g",
                  f"wrdata {loop.name}_{mode}_{index}.txt " + " ".join(vectors(loop))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gain(folder, loop, index):
    count = 3 * len(loop.cuts)
    frequency, run_v = measure.read_complex(folder / f"{loop.name}_v_{index}.txt", count)
    _, run_i = measure.read_complex(folder / f"{loop.name}_i_{index}.txt", count)
    if len(loop.cuts) == 1:
        v_in, v_out, i_probe = run_v[0], run_v[1], run_i[2]
    else:
        v_in, v_out, i_probe = run_v[0] - run_v[3], run_v[1] - run_v[4], run_i[2] - run_i[5]
    return frequency, measure.tian_loop_gain(v_in, v_out, i_probe)


def run_loop(folder, header, texts, fixture, loop):
    cut = cut_loop(texts, loop)
    for mode in ("v", "i"):
        path = folder / f"{loop.name}_{mode}.sp"
        path.write_text(deck(header, cut, fixture, loop, mode))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
        log = done.stdout + done.stderr
        (folder / f"{loop.name}_{mode}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
            raise measure.MeasureError(f"ngspice failed on {path}")
    margins = []
    for index, level in enumerate(loop.levels):
        frequency, gain = loop_gain(folder, loop, index)
        try:
            margins.append(measure.phase_margin(frequency, gain))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{loop.name} loop at {level * 1e6:.4g} uA: {error}") from None
        print(f"{loop.name}_pm_deg_{level * 1e6:.0f}ua = {margins[-1]:.4g}")
    return measure.worst(margins)


LOOPS = [
    # the TIA opened at M1's drain, so Rf and the shunt path both stay in the loop
    Loop("tia", "tia_pm_deg", [DeviceCut("cells", "tia", "sg13_lv_nmos", "in", "out", "xdut.xtia", "xdut.out")],
         [0.0, 25e-6, 50e-6, 100e-6, 200e-6, 400e-6, 750e-6, 1.5e-3]),
    # the compression loop opened at the OTA's output, from the threshold up
    Loop("agc", "agc_pm_deg", [Cut("dauro_rx", "dauro_rx", "xagc", 2, "xdut", "xdut.vc")],
         [150e-6, 250e-6, 400e-6, 750e-6, 1.5e-3]),
    # the offset loop opened at the injector's outputs, dark and at the PRBS mean
    Loop("dcl", "dcl_pm_deg", [Cut("la", "la", "XDC", 2, "xdut.xla", "xdut.xla.lp"),
                               Cut("la", "la", "XDC", 3, "xdut.xla", "xdut.xla.ln")],
         [0.0, 750e-6]),
]

SOURCES = {"agc": "spice/agc.spice", "la": "spice/la.spice", "dauro_rx": "spice/dauro_rx.spice",
           "photodiode": "benches/lib/photodiode.spice"}
FIXTURE = ["benches/lib/fixture.spice", "benches/lib/references.spice"]
LEAF_CELLS = "benches/lib/cells.spice"


def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def missing_cells(root, supplied):
    """Schematics of the leaf cells that the configuration does not supply, from build/netlist."""
    defined = subckt_names(supplied)
    texts = []
    for path in re.findall(r"(?im)^\s*\.include\s+\$ROOT/(\S+)", (root / LEAF_CELLS).read_text()):
        text = (root / path).read_text()
        if not subckt_names(text) & defined:
            texts.append(text)
    return "\n".join(texts)


def fixture(root):
    """The bench parts around the channel and a steady supply; the header sets vdd."""
    return "\n".join((root / path).read_text() for path in FIXTURE) + "\nvsupply vdd 0 {vdd}\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        texts = {"cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text()}
    except (KeyError, OSError) as error:
        print(f"error: stab runs under the sign-off tool, which sets SIGNOFF_DIR, _HEADER and _NETLIST ({error})")
        return 1
    root = Path.cwd()
    try:
        # an analog configuration supplies only its own drawn cell
        texts["cells"] += "\n" + missing_cells(root, texts["cells"])
        texts |= {name: (root / path).read_text() for name, path in SOURCES.items()}
        for loop in LOOPS:
            print(f"{loop.figure} = {run_loop(folder, header, texts, fixture(root), loop):.4g}")
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
