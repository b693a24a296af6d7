"""Delay-line tuning curves per band, counted where neither vmon flag trips."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hilat import measure, spice

BANDS = 4
CLAMP_LEVEL = 0.85
SLOW_END = 0.35
VCTRL_STEPS = np.array([0.95, 0.85, 0.80, 0.70, 0.55, 0.45, 0.35, 0.30, 0.25])
CYCLES = 3.6
DRIVE_HZ = 4e8

LOADS = """
* IP LOADS ON EVERY CELL OUTPUT
Xtb{k} o{k}p o{k}n tap{k} vdd 0 tapbuf
Xmb{k} o{k}p o{k}n mon{k} vdd 0 monbuf
Xib{k} o{k}p o{k}n ib{k}p ib{k}n vdd 0 ibuf
Xw{k} o{k}p o{k}n 0 wire_pair
Ct{k} tap{k} 0 20f
"""


def deck(header, netlist, band, fref=DRIVE_HZ):
    """One run a vctrl level, each from its own operating point, so no bias settling enters the delay."""
    period = 1.0 / fref
    loads = "".join(LOADS.format(k=k) for k in range(9))
    root = spice.ROOT / "circuits"
    levels = " ".join(f"{level:.3f}" for level in VCTRL_STEPS)
    vectors = " ".join(f"v(mon{k})" for k in range(9))
    return f"""hilat delay line, band {band}
.include {header}
.include {netlist}
.include {root / 'vcdl.spice'}
.include {root / 'wires.spice'}
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 0 80p 80p {0.5 * period - 80e-12:.4e} {period:.4e})
rref refsrc refclk 50
vctrl vctrl 0 {VCTRL_STEPS[0]}
vb0 b0 0 {{vdd*{band & 1}}}
vb1 b1 0 {{vdd*{band >> 1}}}
Xrx refclk rxp rxn vdd 0 rx
Xbias vctrl vbn vbp vdd 0 rbias
Xwb vbn vbp 0 wire_bias
Xline rxp rxn {' '.join(f'o{k}p o{k}n' for k in range(9))} vbn vbp b0 b1 vdd 0 vcdl
Xvm vctrl vfast vslow vdd 0 vmon
{loads}
.control
set numdgt=12
foreach level {levels}
alter vctrl dc = $level
tran {period / 50:.4e} {CYCLES * period:.4e}
wrdata band{band}_$level {vectors} v(vfast) v(vslow)
destroy all
end
.endc
.end
"""


def band_curve(workdir, band, vdd, fref=DRIVE_HZ):
    """Delay of the second reference edge through the eight taps, and both flags, at each level."""
    names = [f"mon{k}" for k in range(9)] + ["vfast", "vslow"]
    delays, fast, slow = [], [], []
    for level in VCTRL_STEPS:
        data = measure.read_wrdata(Path(workdir) / f"band{band}_{level:.3f}", names)
        t = data["mon0"][0]
        edges = [measure.crossings(t, data[f"mon{k}"][1], vdd / 2) for k in range(9)]
        fast.append(data["vfast"][1][-1] > vdd / 2)
        slow.append(data["vslow"][1][-1] > vdd / 2)
        ref = edges[0][edges[0] > 0.5 / fref]
        try:
            delays.append(measure.line_delays(ref[:1], edges[1:])[0])
        except measure.MeasureError:
            # the slowest points of the slow bands may not pass the lowest reference at all; they are
            # not lockable, so they are left out of the range like a point where a flag trips
            print(f"# band {band} vctrl {level:.3f} V: the edge does not pass all eight cells")
            delays.append(np.nan)
    return np.array(delays), np.array(fast), np.array(slow)


def tuning_curves(workdir, header, netlist, vdd):
    curves = {}
    for band in range(BANDS):
        spice.run(deck(header, netlist, band), workdir, f"line_band{band}")
        curves[band] = band_curve(workdir, band, vdd)
    return curves


def summary(curves):
    """Per band, the delays where neither flag trips; the figures of the line rows."""
    figures = {}
    usable = {}
    for band, (delays, fast, slow) in curves.items():
        clear = ~fast & ~slow & np.isfinite(delays)
        if clear.sum() < 2:
            raise measure.MeasureError(f"band {band}: fewer than two points with both flags clear")
        usable[band] = (delays[clear].min(), delays[clear].max())
        figures[f"band{band}_min_ns"] = usable[band][0] * 1e9
        figures[f"band{band}_max_ns"] = usable[band][1] * 1e9
        figures[f"band{band}_tuning"] = usable[band][1] / usable[band][0]
    overlaps = [(usable[b][1] / usable[b + 1][0] - 1) * 100 for b in range(BANDS - 1)]
    for band, overlap in enumerate(overlaps):
        figures[f"overlap{band}{band + 1}_pct"] = overlap
    figures["overlap_min_pct"] = min(overlaps)
    figures["f_high_mhz"] = 1e-6 / min(low for low, _ in usable.values())
    figures["f_low_mhz"] = 1e-6 / max(high for _, high in usable.values())
    return figures


def lock_point(curves, period):
    """The band whose lock point lies deepest inside its flag-free range, its vctrl and delay gain."""
    best = None
    for band, (delays, fast, slow) in curves.items():
        clear = ~fast & ~slow & np.isfinite(delays)
        d, v = delays[clear], VCTRL_STEPS[clear]
        if not (d.min() < period < d.max()):
            continue
        order = np.argsort(d)
        vlock = float(np.interp(period, d[order], v[order]))
        margin = min(vlock - v.min(), v.max() - vlock)
        index = int(np.clip(np.searchsorted(-v, -vlock), 1, len(v) - 1))
        gain = abs((d[index] - d[index - 1]) / (v[index] - v[index - 1]))
        if best is None or margin > best[3]:
            best = (band, vlock, gain, margin)
    if best is None:
        raise measure.MeasureError(f"no band reaches a line delay of {period * 1e9:.3f} ns with both flags clear")
    return best[:3]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    corner = args.corner
    workdir = Path(args.dir or spice.ROOT / "runs" / f"line_{corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    header, netlist = spice.environment(workdir, corner)
    print(f"# {corner} corner, schematic line with every IP load, vctrl {VCTRL_STEPS[0]} to {VCTRL_STEPS[-1]} V")
    try:
        curves = tuning_curves(workdir, header, netlist, vdd)
        figures = summary(curves)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1
    for band, (delays, fast, slow) in curves.items():
        for level, delay, f, s in zip(VCTRL_STEPS, delays, fast, slow):
            print(f"# band {band} vctrl {level:.3f} V delay {delay * 1e9:.4f} ns vfast {int(f)} vslow {int(s)}")
    np.savetxt(workdir / "tuning.csv", np.column_stack([VCTRL_STEPS] + [curves[b][0] for b in range(BANDS)]),
               delimiter=",", header="vctrl_v," + ",".join(f"band{b}_delay_s" for b in range(BANDS)), comments="")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
