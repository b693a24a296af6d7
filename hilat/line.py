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
TRIPS_DECK = spice.ROOT / "benches" / "line_trips.sp"
STEP_DECK = spice.ROOT / "benches" / "bias_step.sp"
FIT_FILE = "tests/cases/fit_{corner}.json"
BANDS = (0, 1, 2, 3)
DRIVE_HZ = 4e8
CYCLES = 4.2
BENCH_CYCLES = 3.8        # the line bench's own decks at 400 MHz: the measured edge reaches tap7 by 4.4 ns
CLAMP_CYCLES = 3.2        # a deck of clamp levels only: by 2.9 ns
SETTLE_CYCLES = 1.5
STEPS = 50
LEVELS = 6
GUARD = 0.030
LOCK_HZ = 5e8
SUPPLY_RANGE = (1.14, 1.26)
TEMP_STEP = 50.0
TEMP_RANGE = (-40.0, 125.0)
BRACKET = 0.015           # V either side of the estimated lock vctrl at a temperature end
STEP_FREQUENCIES = (4e8, 5e8, 6e8)
STEP_VOLTS = 0.03         # toward the middle of the flag-free range
STEP_MARGIN = 0.10        # fraction of T by which the kept band's fastest delay lies below T
STEP_SETTLE = 14          # held reference cycles before the step
STEP_CYCLES = 16          # reference cycles after it
STEP_FINAL = 3            # last edges averaged for the settled delay
HELD_CYCLES = 10          # cycles from start-up by which the held delay must settle
HELD_TOLERANCE = 1e-12    # edge-to-edge change that counts as settled
PARALLEL = 4              # ngspice runs side by side, one thread each
KEPT_STEP = 0.05e6        # Hz between the references at which the kept reach is tried


# DECK

def parameters(band, fref, levels, supply, temp, cycles=CYCLES):
    """The run's parameters, written next to the deck's own output files."""
    tokens = " ".join(f"{level:.3f}" for level in levels)
    return "\n".join([
        f".param supply={supply:.4f}",
        f".param fref={fref:.6e}",
        f".param bit0={band & 1}",
        f".param bit1={band >> 1}",
        f".csparam supply_cs={supply:.4f}",
        f".csparam run_temp={temp:.2f}",
        f".csparam tstep={1.0 / fref / STEPS:.5e}",
        f".csparam tstop={cycles / fref:.5e}",
        ".control",
        f"set levels = ( {tokens} )",
        f"set band = {band}",
        ".endc",
        "",
    ])


def run_deck(workdir, header, netlist, name, band, fref, levels, supply, temp, cycles=CYCLES):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line_parameters.spice").write_text(parameters(band, fref, levels, supply, temp, cycles))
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

def tuning_curves(workdir, header, netlist, vdd, levels, bands=BANDS, fref=DRIVE_HZ, cycles=CYCLES):
    """Per band, the line delay (ref0 to tap7) and the vfast and vslow flags at each vctrl level."""
    levels = np.asarray(levels, dtype=float)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {band: pool.submit(run_deck, workdir, header, netlist, f"band{band}", band, fref, levels, vdd,
                                  temp_of(header), cycles)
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

def flag_trips(workdir, header, netlist, vdd, temp, name="trips"):
    """vmon's trips and rbias's tail current over vctrl, at one supply and temperature."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trips_parameters.spice").write_text("\n".join([
        f".param supply={vdd:.4f}",
        f".csparam supply_cs={vdd:.4f}",
        f".csparam run_temp={temp:.2f}",
        "",
    ]))
    found = spice.run(spice.fill(TRIPS_DECK, header, netlist), folder, "line_trips")
    for key in ("fast_trip_v", "slow_trip_v"):
        if key not in found:
            raise measure.MeasureError(f"{folder}: {key} was not printed")
    try:
        table = np.loadtxt(folder / "tail_current", ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{folder}: cannot read the tail current: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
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
        runs = [pool.submit(run_deck, workdir, header, netlist, name, band, DRIVE_HZ, [level], supply, point_temp,
                            BENCH_CYCLES)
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


# TEMPERATURE ENDS

def condition(temp, supply):
    return f"t{temp:+.0f}_v{supply:.2f}"


class NotMeasured(LookupError):
    def __init__(self, point):
        super().__init__(f"{point} has not been run")
        self.point = point


class EndPoints:
    """Single delays at the range ends of other temperatures and supplies, run side by side on demand.

    A point is (temp, supply, band, level), with level "clamp" or "slow" or a vctrl in volts. The ends
    of each condition come from vmon's own trips there, by the same guard as the tuning curves.
    """

    def __init__(self, workdir, header, netlist):
        self.workdir, self.header, self.netlist = Path(workdir) / "ends", header, netlist
        self.trips = {}
        self.delays = {}

    def add_own(self, temp, supply, fast_trip, slow_trip, tail, levels, curves):
        """The corner's own tuning curves stand for its condition."""
        self.trips[(temp, supply)] = (fast_trip, slow_trip, tail)
        for band, (delays, fast, slow) in curves.items():
            for level, delay, f, s in zip(levels, delays, fast, slow):
                self.delays[(temp, supply, band, round(float(level), 3))] = (delay, bool(f), bool(s))

    def level(self, temp, supply, level):
        fast_trip, slow_trip, _ = self.trips[(temp, supply)]
        if level == "clamp":
            return round(fast_trip - GUARD, 3)
        if level == "slow":
            return round(slow_trip + GUARD, 3)
        return round(float(level), 3)

    def tail(self, temp, supply):
        return self.trips[(temp, supply)][2]

    def need_trips(self, conditions):
        missing = sorted(set(conditions) - set(self.trips))
        with ThreadPoolExecutor(PARALLEL) as pool:
            runs = {c: pool.submit(flag_trips, self.workdir, self.header, self.netlist, c[1], c[0],
                                   f"trips_{condition(*c)}") for c in missing}
        for c, run in runs.items():
            self.trips[c] = run.result()

    def need(self, points):
        """Runs every point not yet measured, one deck a condition and band."""
        self.need_trips([(t, v) for t, v, _, _ in points])
        decks = {}
        for temp, supply, band, level in points:
            key = (temp, supply, band, self.level(temp, supply, level))
            if key not in self.delays:
                decks.setdefault((temp, supply, band), set()).add(key[3])
        clamps = {(t, v, b): self.level(t, v, "clamp") for t, v, b in decks}
        with ThreadPoolExecutor(PARALLEL) as pool:
            runs = {deck: pool.submit(run_deck, self.workdir, self.header, self.netlist,
                                      f"{condition(*deck[:2])}_band{deck[2]}", deck[2], DRIVE_HZ,
                                      sorted(levels), deck[1], deck[0],
                                      CLAMP_CYCLES if levels == {clamps[deck]} else BENCH_CYCLES)
                    for deck, levels in sorted(decks.items())}
        for (temp, supply, band), run in runs.items():
            levels = sorted(decks[(temp, supply, band)])
            delays, fast, slow = read_curve(run.result()[0], band, levels, supply, DRIVE_HZ)
            for level, delay, f, s in zip(levels, delays, fast, slow):
                self.delays[(temp, supply, band, level)] = (delay, bool(f), bool(s))

    def delay(self, temp, supply, band, level):
        """A measured delay that the loop can hold: the edge passes and neither flag is set."""
        if (temp, supply) not in self.trips:
            raise NotMeasured((temp, supply, band, level))
        volts = self.level(temp, supply, level)
        if (temp, supply, band, volts) not in self.delays:
            raise NotMeasured((temp, supply, band, level))
        delay, fast, slow = self.delays[(temp, supply, band, volts)]
        if fast or slow or not np.isfinite(delay):
            raise measure.MeasureError(f"{temp:.0f} C, {supply:.2f} V, band {band} at {volts:.3f} V: "
                                       + ("a vmon flag is set" if fast or slow else "the edge does not pass"))
        return float(delay)


def range_over(ends):
    """Worst reach over conditions from {condition: (band 0 clamp-level delay, band 3 slow-end delay)}.

    The lowest reference is set by the shortest slow end and the highest by the longest clamp level.
    """
    if not ends:
        raise measure.MeasureError("no condition to take the range over")
    for where, pair in ends.items():
        if len(pair) != 2 or not all(np.isfinite(pair)) or min(pair) <= 0:
            raise measure.MeasureError(f"{where}: range-end delays {pair} are not two positive numbers")
    low = min(ends, key=lambda c: ends[c][1])
    high = max(ends, key=lambda c: ends[c][0])
    return 1e-6 / ends[low][1], low, 1e-6 / ends[high][0], high


def band_rule(fit):
    """The logic's band search on pcmp's offsets from a fit, as rule(clamped, period)."""
    from hilat.sequence import search_band
    return lambda clamped, period: search_band(clamped, period, fit.pcmp_offset, fit.pcmp_offset_band0)


def kept_reach(rule, clamped, slow_end, step=KEPT_STEP):
    """Highest and lowest reference at which the band search keeps a band that then reaches T between the flags.

    rule(clamped, period) is the logic's band search, and clamped(band) and slow_end(band) give a band's
    delays at the clamp level and at the slow end. No band reaches beyond band 0's clamp level or band 3's
    slow end, so each end is tried inward from there, one step at a time.
    """
    def kept(fref):
        period = 1.0 / fref
        band = rule(clamped, period)
        return band is not None and clamped(band) < period < slow_end(band)

    top, bottom = 1.0 / clamped(0), 1.0 / slow_end(3)
    if not (np.isfinite(top) and np.isfinite(bottom)) or bottom >= top:
        raise measure.MeasureError(f"band 0's clamp level ({1e-6 * top:.1f} MHz) does not reach above band 3's "
                                   f"slow end ({1e-6 * bottom:.1f} MHz)")
    tries = [k * step for k in range(int((top - bottom) / step) + 1)]
    high = next((top - shift for shift in tries if kept(top - shift)), None)
    if high is None:
        raise measure.MeasureError(f"the search keeps no band that reaches T between {1e-6 * bottom:.1f} and "
                                   f"{1e-6 * top:.1f} MHz")
    low = next(bottom + shift for shift in tries if kept(bottom + shift))
    return high, low


def lock_between(levels, delays, period):
    """vctrl where the delay is the period, and the delay gain there (s/V, positive), from two levels.

    The cell current is close to linear in vctrl, so 1/delay is taken as linear between them.
    """
    v1, v2 = (float(x) for x in levels)
    d1, d2 = (float(x) for x in delays)
    if not (np.isfinite(d1) and np.isfinite(d2)) or min(d1, d2) <= 0 or v1 == v2:
        raise measure.MeasureError(f"cannot take a lock point from {levels} V and delays {delays}")
    slope = (1.0 / d2 - 1.0 / d1) / (v2 - v1)
    if slope <= 0:
        raise measure.MeasureError(f"the delay does not fall as vctrl rises between {v1:.3f} and {v2:.3f} V")
    vlock = v1 + (1.0 / period - 1.0 / d1) / slope
    return vlock, slope * period ** 2


def reaches(span, period):
    fastest, slowest = span
    return fastest < period < slowest


def hold(picked, ranges, period):
    """1 for each end whose picked band reaches the period between the flags there and at the other end.

    picked maps each temperature end to its band, and ranges maps (temperature, band) to the band's
    (clamp-level, slow-end) delays there. A band that cannot lock at its own end has no lock to hold.
    """
    if len(picked) != 2:
        raise measure.MeasureError(f"two temperature ends expected, {len(picked)} given")
    result = {}
    for temp, band in picked.items():
        other = next(t for t in picked if t != temp)
        result[temp] = int(reaches(ranges[(temp, band)], period) and reaches(ranges[(other, band)], period))
    return result


def committed_fit(corner):
    """The model fit of this corner that the logic bench uses, for the pump current and the loop's lag."""
    from hilat.analog import Fit, ModelError
    path = spice.ROOT / FIT_FILE.format(corner=corner)
    try:
        return path, Fit.load(path)
    except ModelError as error:
        raise measure.MeasureError(str(error)) from None


def temperature_ends(points, temp, vdd, fit, period, log=print):
    """Range over the temperature and supply ends, and the 500 MHz lock at each temperature end."""
    # imported here, because the model imports this module through its fits
    from hilat.analog import ModelError, bandwidth_ratio, loop_gain

    # RANGE
    conditions = [(t, v) for t in TEMP_RANGE for v in SUPPLY_RANGE]
    # The kept reach asks for every band's clamp level and band 0's slow end, and the search at 500 MHz
    # for bands 2 and 3 at the corner's supply, so all of them run with the range ends.
    points.need([(t, v, band, "clamp") for t, v in conditions for band in BANDS]
                + [(t, v, band, "slow") for t, v in conditions for band in (0, 3)]
                + [(t, vdd, band, "clamp") for t in TEMP_RANGE for band in (2, 3)]
                + [(t, vdd, 3, "slow") for t in TEMP_RANGE])
    ends = {}
    for t, v in conditions:
        ends[(t, v)] = (points.delay(t, v, 0, "clamp"), points.delay(t, v, 3, "slow"))
        log(f"# {t:.0f} C, {v:.2f} V: trips {points.trips[(t, v)][0]:.3f} / {points.trips[(t, v)][1]:.3f} V, "
            f"band 0 at the clamp level {ends[(t, v)][0] * 1e9:.4f} ns, band 3 at the slow end "
            f"{ends[(t, v)][1] * 1e9:.4f} ns")
    f_low, low_at, f_high, high_at = range_over(ends)
    log(f"# lowest reach set at {low_at[0]:.0f} C and {low_at[1]:.2f} V, highest at {high_at[0]:.0f} C and {high_at[1]:.2f} V")
    figures = {"f_low_temp_mhz": f_low, "f_high_temp_mhz": f_high}

    # KEPT REACH
    # pcmp's offsets are the fit's at the corner's own condition
    rule = band_rule(fit)
    kept = {}
    for t, v in [(temp, vdd)] + [c for c in conditions if c != (temp, vdd)]:
        while (t, v) not in kept:
            try:
                kept[(t, v)] = kept_reach(rule, lambda b: points.delay(t, v, b, "clamp"),
                                          lambda b: points.delay(t, v, b, "slow"))
            except NotMeasured as missing:
                points.need([missing.point])
        log(f"# {t:.0f} C, {v:.2f} V: the search keeps a band that reaches T from {1e-6 * kept[(t, v)][1]:.2f} "
            f"to {1e-6 * kept[(t, v)][0]:.2f} MHz")
    high_at = min(kept, key=lambda c: kept[c][0])
    low_at = max(kept, key=lambda c: kept[c][1])
    log(f"# lowest kept reach set at {low_at[0]:.0f} C and {low_at[1]:.2f} V, highest at {high_at[0]:.0f} C "
        f"and {high_at[1]:.2f} V")
    figures["f_high_kept_mhz"] = 1e-6 * kept[high_at][0]
    figures["f_low_kept_mhz"] = 1e-6 * kept[low_at][1]

    # BAND AT EACH END
    # the search asks for two or three bands' clamped delays, so each is run only when it is asked for
    picked = {}
    for t in TEMP_RANGE:
        while t not in picked:
            try:
                band = rule(lambda b: points.delay(t, vdd, b, "clamp"), period)
            except NotMeasured as missing:
                points.need([missing.point])
                continue
            if band is None:
                raise measure.MeasureError(f"at {t:.0f} C band 0 reads slow at {1e-6 / period:.0f} MHz")
            picked[t] = band
    points.need([(t, vdd, b, level) for t in TEMP_RANGE for b in picked.values() for level in ("clamp", "slow")])
    ranges = {(t, b): (points.delay(t, vdd, b, "clamp"), points.delay(t, vdd, b, "slow"))
              for t in TEMP_RANGE for b in picked.values()}
    held = hold(picked, ranges, period)
    figures["temp_hold"] = min(held.values())

    # LOCK POINT AT EACH END
    # two levels around the lock vctrl that 1/delay gives between the band's own ends; a band that
    # cannot reach the period at its own end has no lock point, which its hold of 0 already fails
    locking = {t: band for t, band in picked.items() if reaches(ranges[(t, band)], period)}
    estimates = {t: lock_between([points.level(t, vdd, "clamp"), points.level(t, vdd, "slow")],
                                 ranges[(t, band)], period)[0] for t, band in locking.items()}
    points.need([(t, vdd, locking[t], estimates[t] + side) for t in locking for side in (-BRACKET, BRACKET)])
    for t, band in picked.items():
        name = "cold" if t < 0 else "hot"
        figures[f"{name}_band"] = band
        other = ranges[(next(x for x in TEMP_RANGE if x != t), band)]
        if t not in locking:
            log(f"# {t:.0f} C: band {band} picked at {1e-6 / period:.0f} MHz spans {ranges[(t, band)][0] * 1e9:.4f} "
                f"to {ranges[(t, band)][1] * 1e9:.4f} ns and does not reach T, so it has no lock point "
                f"(hold {held[t]})")
            continue
        levels = [points.level(t, vdd, estimates[t] + side) for side in (-BRACKET, BRACKET)]
        delays = [points.delay(t, vdd, band, level) for level in levels]
        vlock, kdl = lock_between(levels, delays, period)
        tail = float(points.tail(t, vdd)(vlock))
        # the pump copies the cell tail, so the fit's current at this vctrl is scaled by the tail current
        icp = fit.pump(band, vlock) * tail / float(points.tail(temp, vdd)(vlock))
        gain = loop_gain(icp * fit.pulse_gain(band), kdl, fit.cap)
        try:
            bw = bandwidth_ratio(gain, lag=fit.bias_lag.per_cycle(period))
        except ModelError as error:
            raise measure.MeasureError(f"{t:.0f} C: {error}") from None
        log(f"# {t:.0f} C: band {band} picked at {1e-6 / period:.0f} MHz, lock at {vlock:.4f} V between "
            f"{levels[0]:.3f} V ({delays[0] * 1e9:.4f} ns) and {levels[1]:.3f} V ({delays[1] * 1e9:.4f} ns), "
            f"tail {tail * 1e6:.1f} uA, Icp {icp * 1e6:.2f} uA; band {band} at the other end spans "
            f"{other[0] * 1e9:.4f} to {other[1] * 1e9:.4f} ns, hold {held[t]}")
        figures.update({
            f"{name}_lock_vctrl_v": vlock,
            f"{name}_kdl_ns_per_v": kdl * 1e9,
            f"{name}_icp_ua": icp * 1e6,
            f"{name}_loop_gain": gain,
            f"{name}_bw_ratio": bw,
        })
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
        curves = tuning_curves(workdir, header, netlist, vdd, levels, cycles=BENCH_CYCLES)
        figures = summary(curves, levels)

        period = 1.0 / LOCK_HZ
        band, vlock, gain = lock_point(curves, levels, period)
        sense = drift(workdir, header, netlist, vdd, temp, band, vlock, period)
        kept = lock_point(curves, levels, period, margin=sense["drift_pct"] / 100)
        if kept[0] != band:
            band, vlock, gain = kept
            sense = drift(workdir, header, netlist, vdd, temp, band, vlock, period)
        lines = linearity(curves, levels, tail)

        fit_path, fit = committed_fit(corner)
        print(f"# temperature ends: Kdl from this bench; Icp from {fit_path.relative_to(spice.ROOT)} at the lock "
              "vctrl, scaled by the tail current there over the tail current at the corner's temperature; "
              "pulse gain, loop capacitance, pcmp offset and bias lag from the same fit")
        points = EndPoints(workdir, header, netlist)
        points.add_own(temp, vdd, fast_trip, slow_trip, tail, levels, curves)
        ends = temperature_ends(points, temp, vdd, fit, period)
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
    figures.update(ends)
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
