"""High-band to whole-band power ratio of random NRZ through a channel response.

    python3 scripts/adapt_ratio.py RESPONSE [--paths PATHS] [--eq EQ --poles F1,F2]

RESPONSE holds f, re, im of the gain from the photocurrent to the equaliser output. PATHS is the
wrdata file of benches/blocks/eq_adapt_ac.sp (detector gate over input, high band then whole
band). EQ is the same kind of file for the equaliser alone, from its input; with --poles the
block bench's source (real poles in place of the TIA) is evaluated too.
"""

import argparse

import numpy as np

UI = 1e-9
FIBRES = (None, 700e6, 400e6)


def load_complex(path, column=1):
    data = np.loadtxt(path)
    return data[:, 0], data[:, column] + 1j * data[:, column + 1]


def on_grid(freq, value, grid):
    return np.interp(grid, freq, value.real) + 1j * np.interp(grid, freq, value.imag)


def fibre(grid, bandwidth):
    """Power gain of a Gaussian low-pass with its -3 dB point at bandwidth."""
    if bandwidth is None:
        return np.ones_like(grid)
    return np.exp(-np.log(2) * (grid / bandwidth) ** 2)


def first_order_hp(grid, corner):
    return (grid / corner) ** 2 / (1 + (grid / corner) ** 2)


def power(grid, weight):
    return np.trapezoid(np.sinc(grid * UI) ** 2 * weight, grid)


def ratio(grid, channel, high, whole):
    return power(grid, channel * high) / power(grid, channel * whole)


def rc_equivalent(grid, channel, high, whole, target_db):
    """First-order RC corner that moves the ratio by target_db, by bisection on a log scale."""
    base = ratio(grid, channel, high, whole)
    low, top = 50e6, 20e9
    for _ in range(60):
        mid = np.sqrt(low * top)
        shift = 10 * np.log10(ratio(grid, channel / (1 + (grid / mid) ** 2), high, whole) / base)
        low, top = (mid, top) if shift < target_db else (low, mid)
    return np.sqrt(low * top)


def report(label, grid, channel, high, whole):
    base = ratio(grid, channel, high, whole)
    print(f"{label}: ratio {base:.4f}")
    for bandwidth in FIBRES[1:]:
        value = ratio(grid, channel * fibre(grid, bandwidth), high, whole)
        shift = 10 * np.log10(value / base)
        corner = rc_equivalent(grid, channel, high, whole, shift)
        print(f"  {bandwidth / 1e6:.0f} MHz fibre: ratio {value:.4f}, {shift:+.2f} dB,"
              f" same shift as a first-order RC at {corner / 1e6:.0f} MHz")
    return base


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("response")
    parser.add_argument("--paths")
    parser.add_argument("--eq")
    parser.add_argument("--poles")
    parser.add_argument("--k", type=float, default=0.4)
    args = parser.parse_args()

    freq, response = load_complex(args.response)
    grid = np.logspace(np.log10(max(freq[0], 1e5)), np.log10(freq[-1]), 20000)
    channel = np.abs(on_grid(freq, response, grid)) ** 2

    # first-order reference filters
    flat = np.ones_like(grid)
    for corner in (500e6, 350e6, 250e6):
        report(f"first-order high-pass at {corner / 1e6:.0f} MHz", grid, channel,
               first_order_hp(grid, corner), flat)
    if not args.paths:
        return

    # the cell's own paths: balance where the detected powers are equal
    path_freq, high = load_complex(args.paths, 1)
    _, whole = load_complex(args.paths, 4)
    high = np.abs(on_grid(path_freq, high, grid)) ** 2
    whole = np.abs(on_grid(path_freq, whole, grid)) ** 2
    report("cell paths on the fixed response (balance at 1)", grid, channel, high, whole)

    # the whole band without its capacitive divider, against which the design ratio k^2 holds
    report(f"cell high band over the whole band (balance at k^2 = {args.k ** 2:.4f})", grid, channel,
           high, whole / args.k ** 2)

    if args.eq and args.poles:
        eq_freq, eq = load_complex(args.eq)
        source = np.ones_like(grid)
        for pole in (float(value) for value in args.poles.split(",")):
            source = source / (1 + (grid / pole) ** 2)
        bench = source * np.abs(on_grid(eq_freq, eq, grid)) ** 2
        report("cell paths on the block bench's source and the equaliser", grid, bench, high, whole)


if __name__ == "__main__":
    main()
