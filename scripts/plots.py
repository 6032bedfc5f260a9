"""Datasheet plots from the runs at typical and from the model's BER records (make datasheet).

    python3 scripts/plots.py RUN_FOLDER NOISE_RUN_FOLDER OUT_FOLDER
    python3 scripts/plots.py --ber BER_CSV OUT_FOLDER
    python3 scripts/plots.py --boost MODEL_RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the `spec` folder of a `signoff sim` of the benches ac, transfer, prbs and func at
tt, and NOISE_RUN_FOLDER that of the noise bench at tt. BER_CSV is the model's
build/model/ber_tt.csv (make model-records). MODEL_RUN_FOLDER is the model's own run folder at
tt (build/model/spec/model/tt after make model-records), which holds the equaliser copy's sweep of vq.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dauro import measure, model, post  # noqa: E402
from dauro.stimulus import PATTERNS, UI  # noqa: E402

SOFTWARE = "scripts/plots.py (make datasheet)"
EXTRACTED = "Generated from a simulation at tt with the drawn core extracted"
DPI = 90


def save(figure, path, description=EXTRACTED):
    figure.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE, "Description": description})
    plt.close(figure)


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
    save(figure, out / "transfer_tt.png")


def light_on(run, out):
    time, (difference, control, output, reference, *_) = measure.read_wrdata(run / "prbs" / "tt" / "prbs.txt", 7)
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
    save(figure, out / "light_on_tt.png")


def spectrum(path, scale, frequency, values, ylabel, title):
    """One curve against frequency, on the axes that `scale` names (semilogx or loglog)."""
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    getattr(axes, scale)(frequency, values)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, path)


def frequency_response(run, out):
    frequency, (gain,) = measure.read_complex(run / "ac" / "tt" / "ac.txt", 1)
    spectrum(out / "ac_tt.png", "semilogx", frequency, 20 * np.log10(np.abs(gain)), "eqp - eqn over photocurrent (dB ohm)",
             "Photocurrent to equaliser output, dark, loops closed, tt, extracted core")


def input_noise(run, noise_run, out):
    frequency, (output_density, input_density) = measure.read_wrdata(noise_run / "noise" / "tt" / "noise.txt", 2)

    # V(light) is the photocurrent in amperes, so ngspice's input-referred spectrum is the output
    # density over the transimpedance. Hold it to the ac bench's transimpedance where both ran.
    ac_frequency, (gain,) = measure.read_complex(run / "ac" / "tt" / "ac.txt", 1)
    both = (frequency >= ac_frequency[0]) & (frequency <= ac_frequency[-1])
    if not both.any():
        raise measure.MeasureError("the noise and ac runs share no frequency")
    transimpedance = np.interp(np.log(frequency[both]), np.log(ac_frequency), np.abs(gain))
    error = np.max(np.abs(output_density[both] / transimpedance / input_density[both] - 1))
    if error > 0.01:
        raise measure.MeasureError(f"noise over transimpedance differs from the input spectrum by {error:.1%}")

    spectrum(out / "noise_tt.png", "loglog", frequency, input_density * 1e12, "input noise (pA/sqrt(Hz))",
             "Input-referred noise density at the equaliser output, dark, tt, extracted core")


def eye(run, out, bench, columns, pattern, name, title):
    time, (difference, *_) = measure.read_wrdata(run / bench / "tt" / f"{bench}.txt", columns)
    start, stop = post.check_window(pattern)
    phase = measure.eye_phase(time, difference, UI, start, stop)

    # two UI a trace, one trace a UI, with the mean crossing at 0, 1 and 2 UI
    points = 100
    first = start + phase
    count = int((stop - first) / UI) - 1
    grid = first + np.arange((count + 1) * points + 1) * (UI / points)
    volts = np.interp(grid, time, difference) * 1e3
    offsets = np.arange(2 * points + 1) * (UI / points) * 1e9
    traces = [np.column_stack([offsets, volts[k * points:k * points + 2 * points + 1]]) for k in range(count)]

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.add_collection(LineCollection(traces, linewidths=0.5, alpha=0.25))
    axes.autoscale()
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"{title}, {count} UI folded, tt, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, out / name)


def ber(path, out):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if not rows or [word.strip() for word in rows[0]] != ["input_ua_pp", "log10_ber"]:
        raise measure.MeasureError(f"{path}: the header is not input_ua_pp,log10_ber")
    try:
        level, log_ber = np.array([[float(word) for word in row] for row in rows[1:] if row], dtype=float).T
    except ValueError:
        raise measure.MeasureError(f"{path}: a row is not two numbers") from None
    if len(level) < 2 or np.any(np.diff(level) <= 0) or np.any(level <= 0) or not np.all(np.isfinite(log_ber)):
        raise measure.MeasureError(f"{path}: needs two or more rising, positive input levels with finite BER")

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.plot(level, log_ber, marker=".")
    axes.axhline(-12, color="grey", linestyle=":", label="BER 1e-12")
    axes.legend(fontsize=7)
    axes.set_xlabel("input (uA pp)")
    axes.set_ylabel("log10 BER")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title("Bit error ratio against input, tt, model", fontsize=9)
    figure.tight_layout()
    save(figure, out / "ber_tt.png", f"Generated from the model's records {path} (make model-records)")


def boost(folder, out, shown=(0.0, 0.8, 0.9, 1.0, 1.1)):
    """The equaliser copy's gain against vq, relative to the fixed mode at 100 MHz."""
    frequency, (fixed_p, fixed_n) = measure.read_complex(folder / "model_boost_fixed.txt", 2)
    reference = np.interp(1e8, frequency, np.abs(fixed_p - fixed_n))
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for vq in shown:
        index = model.VQ_POINTS.index(vq)
        _, (side_p, side_n) = measure.read_complex(folder / f"model_boost_{index}.txt", 2)
        label = f"vq {vq:.1f} V" + (" (fixed mode)" if vq == 0 else "")
        axes.semilogx(frequency, 20 * np.log10(np.abs(side_p - side_n) / reference), label=label)
    axes.set_xlim(1e6, 3e9)
    axes.set_ylim(-8, 6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain over fixed mode at 100 MHz (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Equaliser gain against vq, tt, schematic", fontsize=9)
    figure.tight_layout()
    save(figure, out / "eq_boost_tt.png", f"Generated from the model bench's equaliser copy in {folder}")


def main(argv):
    if len(argv) == 4 and argv[1] == "--boost":
        out = Path(argv[3])
        out.mkdir(parents=True, exist_ok=True)
        boost(Path(argv[2]), out)
        return 0
    if len(argv) == 4 and argv[1] == "--ber":
        out = Path(argv[3])
        out.mkdir(parents=True, exist_ok=True)
        ber(Path(argv[2]), out)
        return 0
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, noise_run, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    transfer(run, out)
    light_on(run, out)
    frequency_response(run, out)
    input_noise(run, noise_run, out)
    eye(run, out, "func", 1, PATTERNS["prbs_10ua"], "eye_10ua_tt.png", "LA output at 10 uA pp PRBS7")
    eye(run, out, "prbs", 7, PATTERNS["prbs_1p5ma"], "eye_1p5ma_tt.png", "LA output at 1.5 mA pp PRBS7")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
