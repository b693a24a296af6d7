"""Small PNG plots for the datasheet, each made from a named run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hilat import loop, measure


def lock_transient(run, output):
    """vctrl and the phase error from the clamp's release to the end of the loop run.

    Where a start run settled from the preset first, its waveforms come first and the settling run's
    follow from where it stopped.
    """
    run = Path(run)
    data = measure.read_wrdata(run / "loop.dat", loop.NAMES)
    if (run / "start" / "loop.dat").exists():
        start = measure.read_wrdata(run / "start" / "loop.dat", loop.NAMES)
        offset = start["ref0"][0][-1]
        data = {name: (np.concatenate([start[name][0], data[name][0][1:] + offset]),
                       np.concatenate([start[name][1], data[name][1][1:]])) for name in ("ref0", "tap7", "vctrl")}
    t, ref0 = data["ref0"]
    vdd = float(np.max(ref0))
    ref = measure.crossings(t, ref0, vdd / 2)
    last = measure.crossings(t, data["tap7"][1], vdd / 2)
    usable = ref[ref > last[0]]
    errors = []
    for edge in usable[1:]:
        nearest = last[np.argmin(np.abs(last - edge))]
        errors.append(nearest - edge)
    errors = np.array(errors)
    period = np.median(np.diff(ref))
    keep = np.abs(errors) < period / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t * 1e9, data["vctrl"][1], lw=1)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(usable[1:][keep] * 1e9, errors[keep] * 1e12, ".", ms=2)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Loop lock, schematic, run {run.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def tuning_curves(run, output):
    run = Path(run)
    table = np.genfromtxt(run / "tuning.csv", delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for band in range(4):
        axis.plot(table["vctrl_v"], table[f"band{band}_delay_s"] * 1e9, "o-", ms=3, label=f"band {band}")
    for delay, label in ((1 / 6e8, "600 MHz"), (1 / 4e8, "400 MHz")):
        axis.axhline(delay * 1e9, color="gray", lw=0.8, ls="--")
        axis.text(table["vctrl_v"].max(), delay * 1e9, label, fontsize=7, va="bottom", ha="right")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay, ref0 to tap7 (ns)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Tuning curves, schematic, run {run.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        print("usage: python3 -m hilat.plots lock|tuning RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    kind, run, output = argv
    (lock_transient if kind == "lock" else tuning_curves)(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
