"""Datasheet plots from the transfer and prbs runs at typical (make plots).

    python3 scripts/plots.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the `spec` folder of a `signoff sim` of the benches transfer and prbs at tt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dauro import measure  # noqa: E402
from dauro.stimulus import PATTERNS  # noqa: E402

NOTE = {"Software": "scripts/plots.py (make plots)", "Description": "Generated from a simulation at tt with the drawn core extracted"}


def transfer(run, out):
    level, (output, reference, gate, control) = measure.read_wrdata(run / "transfer" / "tt" / "transfer.txt", 4)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(level * 1e3, (output - reference) * 1e3)
    top.set_ylabel("out - ref (mV)")
    top.grid(True, alpha=0.3)
    bottom.plot(level * 1e3, gate, label="MS gate g")
    bottom.plot(level * 1e3, control, label="vc")
    bottom.set_xlabel("steady photocurrent (mA)")
    bottom.set_ylabel("V")
    bottom.legend()
    bottom.grid(True, alpha=0.3)
    figure.suptitle("TIA transfer with the compression loop closed, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "transfer_tt.png", dpi=90, metadata=NOTE)


def light_on(run, out):
    time, (difference, control, _, _, output, reference, *_) = measure.read_wrdata(run / "prbs" / "tt" / "prbs.txt", 9)
    step = max(1, len(time) // 20000)
    time, difference, control, output, reference = (x[::step] for x in (time, difference, control, output, reference))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(time * 1e6, control, label="vc")
    top.plot(time * 1e6, output - reference + 0.3, label="out - ref + 0.3 V", linewidth=0.4)
    top.axvline(PATTERNS["prbs_1p5ma"].t_on * 1e6, color="grey", linestyle=":")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e6, difference, linewidth=0.3)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("outp - outn (V)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Light-on to 1.5 mA pp PRBS7 at 1 Gb/s, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "light_on_tt.png", dpi=90, metadata=NOTE)


if __name__ == "__main__":
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    transfer(run, out)
    light_on(run, out)
