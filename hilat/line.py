"""Delay-line tuning curves per band between the clamp level and the slow end, counted where neither vmon flag trips."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilat import measure, spice

DECK = spice.ROOT / "benches" / "line.sp"
STEP_DECK = spice.ROOT / "benches" / "bias_step.sp"
BANDS = (0, 1, 2, 3)
DRIVE_HZ = 4e8
CYCLES = 4.2
SETTLE_CYCLES = 1.5
STEPS = 50
LEVELS = 6
GUARD = 0.030
LOCK_HZ = 5e8
SUPPLY_RANGE = (1.14, 1.26)
TEMP_STEP = 50.0
TEMP_RANGE = (-40.0, 125.0)
STEP_FREQUENCIES = (4e8, 5e8, 6e8)
STEP_VOLTS = 0.03         # toward the middle of the flag-free range
STEP_MARGIN = 0.10        # fraction of T by which the kept band's fastest delay lies below T
STEP_SETTLE = 14          # held reference cycles before the step
STEP_CYCLES = 16          # reference cycles after it
STEP_FINAL = 3            # last edges averaged for the settled delay
HELD_CYCLES = 10          # cycles from start-up by which the held delay must settle
HELD_TOLERANCE = 1e-12    # edge-to-edge change that counts as settled
PARALLEL = 4              # ngspice runs side by side, one thread each


# DECK

def parameters(band, fref, levels, supply, temp, trips=False):
    """The run's parameters, written next to the deck's own output files."""
    tokens = " ".join(f"{level:.3f}" for level in levels)
    return "\n".join([
        f".param supply={supply:.4f}",
        f".param fref={fref:.6e}",
        f".param bit0={band & 1}",
        f".param bit1={band >> 1}",
        f".csparam supply_cs={supply:.4f}",
        f".csparam run_temp={temp:.2f}",
        f".csparam do_trips={int(trips)}",
        f".csparam tstep={1.0 / fref / STEPS:.5e}",
        f".csparam tstop={CYCLES / fref:.5e}",
        ".control",
        f"set levels = ( {tokens} )",
        f"set band = {band}",
        ".endc",
        "",
    ])


def run_deck(workdir, header, netlist, name, band, fref, levels, supply, temp, trips=False):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line_parameters.spice").write_text(parameters(band, fref, levels, supply, temp, trips))
    return folder, spice.run(spice.fill(DECK, header, netlist), folder, "line")


def level_files(folder, band, levels):
    """The deck names each output after ngspice's own print of the level, so files are matched by value."""
    found = {}
    for path in folder.glob(f"b{band}_*"):
        try:
            found[round(float(path.name.split("_", 1)[1]), 3)] = path
        except ValueError:
            continue
    missing = [level for level in levels if round(float(level), 3) not in found]
    if missing:
        raise measure.MeasureError(f"{folder}: no output for band {band} at vctrl {missing}")
    return [found[round(float(level), 3)] for level in levels]


def read_curve(folder, band, levels, vdd, fref):
    """Delay of the third reference edge through the eight taps, and both flags, at each level."""
    names = [f"mon{k}" for k in range(9)] + ["vfast", "vslow"]
    delays, fast, slow = [], [], []
    for level, path in zip(levels, level_files(folder, band, levels)):
        data = measure.read_wrdata(path, names)
        t = data["mon0"][0]
        edges = [measure.crossings(t, data[f"mon{k}"][1], vdd / 2) for k in range(9)]
        fast.append(data["vfast"][1][-1] > vdd / 2)
        slow.append(data["vslow"][1][-1] > vdd / 2)
        # the bias shifts by a few percent once the line switches, so the delay is taken from the third
        # reference edge, after about 4 ns of switching, and not from the operating point's first edges
        ref = edges[0][edges[0] > SETTLE_CYCLES / fref]
        try:
            delays.append(measure.line_delays(ref[:1], edges[1:])[0])
        except measure.MeasureError:
            # a level where the edge does not reach tap7 cannot lock; it is left out like a flagged point
            print(f"# band {band} vctrl {level:.3f} V: the edge does not pass all eight cells")
            delays.append(np.nan)
    return np.array(delays), np.array(fast), np.array(slow)


# TUNING CURVES

def tuning_curves(workdir, header, netlist, vdd, levels, bands=BANDS, fref=DRIVE_HZ):
    """Per band, the line delay (ref0 to tap7) and the vfast and vslow flags at each vctrl level."""
    levels = np.asarray(levels, dtype=float)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {band: pool.submit(run_deck, workdir, header, netlist, f"band{band}", band, fref, levels, vdd,
                                  temp_of(header))
                for band in bands}

    # read in band order, so that notes and the first error come out as in a serial run
    return {band: read_curve(run.result()[0], band, levels, vdd, fref) for band, run in runs.items()}


def temp_of(header):
    """The corner's temperature as the header sets it."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".temp" and len(fields) > 1:
            return float(fields[1])
    raise measure.MeasureError(f"{header} sets no temperature")


def usable(curves, levels):
    """Per band, the levels and delays where neither flag trips and the edge passes."""
    levels = np.asarray(levels, dtype=float)
    result = {}
    for band, (delays, fast, slow) in curves.items():
        clear = ~np.asarray(fast) & ~np.asarray(slow) & np.isfinite(delays)
        if clear.sum() < 2:
            raise measure.MeasureError(f"band {band}: fewer than two points with both flags clear")
        result[band] = (levels[clear], np.asarray(delays)[clear])
    return result


def summary(curves, levels):
    """The figures of the line rows: reach, per-band range and the overlap of each band with the next."""
    figures = {}
    ranges = {}
    for band, (v, d) in usable(curves, levels).items():
        ranges[band] = (d.min(), d.max())
        figures[f"band{band}_min_ns"] = d.min() * 1e9
        figures[f"band{band}_max_ns"] = d.max() * 1e9
        figures[f"band{band}_tuning"] = d.max() / d.min()
    bands = sorted(ranges)
    overlaps = [(ranges[b][1] / ranges[b + 1][0] - 1) * 100 for b in bands[:-1]]
    for band, overlap in zip(bands, overlaps):
        figures[f"overlap{band}{band + 1}_pct"] = overlap
    figures["overlap_min_pct"] = min(overlaps)
    figures["f_high_mhz"] = 1e-6 / min(low for low, _ in ranges.values())
    figures["f_low_mhz"] = 1e-6 / max(high for _, high in ranges.values())
    return figures


def lock_point(curves, levels, period, margin=0.0):
    """The band that the logic keeps (the slowest whose fastest delay is below T by margin, a fraction
    of T), the vctrl where its delay is T, and the delay gain there in s/V."""
    best = None
    for band, (v, d) in sorted(usable(curves, levels).items()):
        if not d.min() < period * (1.0 - margin) or not period < d.max():
            continue
        order = np.argsort(d)
        vlock = float(np.interp(period, d[order], v[order]))
        mid, gains = slope(v, d)
        gain = float(abs(np.interp(vlock, mid, gains)))
        best = (band, vlock, gain)
    if best is None:
        raise measure.MeasureError(f"no band reaches a line delay of {period * 1e9:.3f} ns with both flags clear")
    return best


def slope(v, d):
    """Delay gain between neighbouring levels, placed at their midpoints, in rising vctrl order."""
    order = np.argsort(v)
    v, d = v[order], d[order]
    return (v[1:] + v[:-1]) / 2, np.diff(d) / np.diff(v)


def linearity(curves, levels, tail):
    """Per band, the largest over the smallest of Kdl I / T over its range, with T the delay itself."""
    figures = {}
    for band, (v, d) in usable(curves, levels).items():
        mid, gain = slope(v, d)
        order = np.argsort(v)
        delay = np.interp(mid, v[order], d[order])
        ratio = np.abs(gain) * tail(mid) / delay
        figures[band] = ratio.max() / ratio.min()
    return figures


# BIAS STEP

def step_deck(workdir, header, netlist, name, band, vctrl, step, fref):
    """The bias step deck at one lock point, with its parameters after the title line."""
    folder = Path(workdir) / name
    text = spice.fill(STEP_DECK, header, netlist, fref=fref, bit0=band & 1, bit1=band >> 1, vbase=vctrl,
                      step=step, settle=STEP_SETTLE, cycles=STEP_CYCLES)
    found = spice.run(text, folder, "bias_step")
    if "time_points" not in found:
        raise measure.MeasureError(f"{folder}: the deck printed no time_points")
    return folder, int(found["time_points"])


def step_edges(folder):
    """Launch time of every edge at cell0 and its delay to cell8, from the cell pairs' zero crossings."""
    data = measure.read_wrdata(Path(folder) / "step_pairs", ["vctrl"] + [f"cell{k}" for k in range(9)])
    t = data["vctrl"][0]
    launches = measure.crossings(t, data["cell0"][1], 0.0)
    taps = [measure.crossings(t, data[f"cell{k}"][1], 0.0) for k in range(1, 9)]
    delays = measure.line_delays(launches, taps)
    return launches[:delays.size], delays


def step_figures(launches, delays, step_time, period):
    """Held settling and the reaction to the step, from edge launch times and line delays.

    Held edges are those that reach cell8 before the step. The change is the mean of the last edges
    minus the mean of the last two held edges. first and second are the shares of the change seen by
    the first and second edges launched after the step. overshoot is the largest excursion beyond the
    settled delay, and backslide the largest move against the change from one edge to the next, both
    in percent of the change.
    """
    launches = np.asarray(launches, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if launches.ndim != 1 or launches.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("edge launches and line delays must be finite and of equal length")
    if np.any(np.diff(launches) <= 0):
        raise measure.MeasureError("edge launches must rise")
    held = launches + delays < step_time
    after = np.flatnonzero(launches > step_time)
    if held.sum() < HELD_CYCLES + 2:
        raise measure.MeasureError(f"{held.sum()} held edges before the step, {HELD_CYCLES + 2} needed")
    if after.size < STEP_FINAL + 4:
        raise measure.MeasureError(f"{after.size} edges after the step, {STEP_FINAL + 4} needed")

    steps = np.abs(np.diff(delays[held]))
    unsettled = np.flatnonzero(steps > HELD_TOLERANCE)
    settle_edge = 0 if unsettled.size == 0 else int(unsettled[-1]) + 1
    settle_cycles = launches[settle_edge] / period

    base = delays[held][-2:].mean()
    final = delays[after[-STEP_FINAL:]].mean()
    change = final - base
    if abs(change) < 1e-12:
        raise measure.MeasureError(f"the step moved the line delay by {change * 1e12:.3f} ps")
    share = (delays[after] - base) / change
    moves = np.diff(share)
    return {
        "held_settle_cycles": settle_cycles,
        "held_last_step_ps": steps[-1] * 1e12,
        "change_ps": change * 1e12,
        "first_pct": share[0] * 100,
        "second_pct": share[1] * 100,
        "overshoot_pct": max(share.max() - 1.0, 0.0) * 100,
        "backslide_pct": max(-moves.min(), 0.0) * 100 if moves.size else 0.0,
    }


def tuning_file(path):
    """Levels and per-band delays from a tuning.csv that the line bench wrote."""
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the tuning curves from {path}: {error}") from None
    if table.shape[1] != 1 + len(BANDS) or table.shape[0] < 2:
        raise measure.MeasureError(f"{path} holds {table.shape} values, a vctrl column and one per band expected")
    levels = table[:, 0]
    none = np.zeros(levels.size, dtype=bool)
    return levels, {band: (table[:, 1 + band], none, none) for band in BANDS}


def bias_step(workdir, header, netlist, vdd, levels, curves, log=print):
    """The step at the lock point of every reference in STEP_FREQUENCIES, with its figures by frequency."""
    levels = np.asarray(levels, dtype=float)
    middle = 0.5 * (levels.min() + levels.max())
    figures = {}
    for fref in STEP_FREQUENCIES:
        period = 1.0 / fref
        band, vlock, _ = lock_point(curves, levels, period, margin=STEP_MARGIN)
        step = STEP_VOLTS if vlock < middle else -STEP_VOLTS
        name = f"step_{fref / 1e6:.0f}"
        folder, points = step_deck(workdir, header, netlist, name, band, vlock, step, fref)
        launches, delays = step_edges(folder)
        found = step_figures(launches, delays, (STEP_SETTLE + 0.25) * period, period)
        found.update({"band": band, "vctrl_v": vlock, "step_mv": step * 1e3, "time_points": points})
        log(f"# {fref / 1e6:.0f} MHz, band {band}, vctrl {vlock:.3f} V stepped by {step * 1e3:+.0f} mV; "
            "line delay by edge (ps) " + " ".join(f"{x * 1e12:.1f}" for x in delays))
        figures.update({f"{name}_{key}": value for key, value in found.items()})
    return figures


# MAIN

def flag_trips(workdir, header, netlist, vdd, temp):
    folder, found = run_deck(workdir, header, netlist, "trips", 0, DRIVE_HZ, [], vdd, temp, trips=True)
    for name in ("fast_trip_v", "slow_trip_v"):
        if name not in found:
            raise measure.MeasureError(f"{folder}: {name} was not printed")
    table = np.loadtxt(folder / "tail_current")
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{folder / 'tail_current'} does not hold vctrl and current columns")
    vctrl, current = table[:, 0], np.abs(table[:, 1])
    return found["fast_trip_v"], found["slow_trip_v"], lambda v: np.interp(v, vctrl, current)


def point_delay(folder, name, band, level, supply):
    delays, _, _ = read_curve(folder, band, [level], supply, DRIVE_HZ)
    if not np.isfinite(delays[0]):
        raise measure.MeasureError(f"{name}: the edge does not pass at vctrl {level:.3f} V")
    return float(delays[0])


def drift(workdir, header, netlist, vdd, temp, band, level, period):
    """Supply and temperature sensitivity of the delay at a fixed vctrl, and the worst drift after lock."""
    other = temp - TEMP_STEP if temp - TEMP_STEP >= TEMP_RANGE[0] else temp + TEMP_STEP
    points = [("nominal", vdd, temp)]
    points += [(f"supply_{supply:.2f}", supply, temp) for supply in SUPPLY_RANGE]
    points.append((f"temp_{other:.0f}", vdd, other))
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = [pool.submit(run_deck, workdir, header, netlist, name, band, DRIVE_HZ, [level], supply, point_temp)
                for name, supply, point_temp in points]

    # read in the listed order, as the band curves are
    nominal, low, high, shifted = (point_delay(run.result()[0], name, band, level, supply)
                                   for run, (name, supply, _) in zip(runs, points))
    figures = {
        "supply_sens_pct_per_pct": ((high - low) / nominal) / ((SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) / vdd),
        "temp_sens_ppm_per_c": (shifted - nominal) / nominal / (other - temp) * 1e6,
        "drift_pct": (abs(high - low) + abs(shifted - nominal)) / period * 100,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step", action="store_true", help="run the bias step at each reference instead")
    parser.add_argument("--tuning", help="tuning.csv of a line bench run at the same corner, for --step")
    args = parser.parse_args(argv)
    corner = args.corner
    workdir = Path(args.dir or spice.ROOT / "runs" / f"line_{corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    header, netlist = spice.environment(workdir, corner)
    start = time.time()
    if args.step:
        return step_main(workdir, header, netlist, vdd, corner, args.tuning, start)

    try:
        temp = temp_of(header)
        print(f"# {corner} corner ({vdd} V, {temp} C), schematic line with every IP load, driven at {DRIVE_HZ / 1e6:.0f} MHz")
        fast_trip, slow_trip, tail = flag_trips(workdir, header, netlist, vdd, temp)
        clamp, slow_end = fast_trip - GUARD, slow_trip + GUARD
        levels = np.round(np.linspace(clamp, slow_end, LEVELS), 3)
        curves = tuning_curves(workdir, header, netlist, vdd, levels)
        figures = summary(curves, levels)

        period = 1.0 / LOCK_HZ
        band, vlock, gain = lock_point(curves, levels, period)
        sense = drift(workdir, header, netlist, vdd, temp, band, vlock, period)
        kept = lock_point(curves, levels, period, margin=sense["drift_pct"] / 100)
        if kept[0] != band:
            band, vlock, gain = kept
            sense = drift(workdir, header, netlist, vdd, temp, band, vlock, period)
        lines = linearity(curves, levels, tail)
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    for b, (delays, fast, slow) in curves.items():
        for level, delay, f, s in zip(levels, delays, fast, slow):
            print(f"# band {b} vctrl {level:.3f} V tail {tail(level) * 1e6:.1f} uA delay {delay * 1e9:.4f} ns vfast {int(f)} vslow {int(s)}")
    np.savetxt(workdir / "tuning.csv", np.column_stack([levels] + [curves[b][0] for b in BANDS]),
               delimiter=",", header="vctrl_v," + ",".join(f"band{b}_delay_s" for b in BANDS), comments="")

    figures.update({
        "fast_trip_v": fast_trip,
        "slow_trip_v": slow_trip,
        "clamp_level_v": clamp,
        "slow_end_v": slow_end,
        "range_v": clamp - slow_end,
        "lock_band": band,
        "lock_vctrl_v": vlock,
        "kdl_ns_per_v": gain * 1e9,
        "i_tail_ua": float(tail(vlock)) * 1e6,
        "linearity": max(lines.values()),
    })
    figures.update({f"band{b}_linearity": value for b, value in lines.items()})
    figures.update(sense)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["wall_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def step_main(workdir, header, netlist, vdd, corner, tuning, start):
    try:
        temp = temp_of(header)
        print(f"# {corner} corner ({vdd} V, {temp} C), bias step on the schematic line with every IP load")
        if tuning:
            levels, curves = tuning_file(tuning)
        else:
            fast_trip, slow_trip, _ = flag_trips(workdir, header, netlist, vdd, temp)
            levels = np.round(np.linspace(fast_trip - GUARD, slow_trip + GUARD, LEVELS), 3)
            curves = tuning_curves(workdir, header, netlist, vdd, levels)
        figures = bias_step(workdir, header, netlist, vdd, levels, curves)
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"bias step failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["wall_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
