import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilat import line, measure, spice

BENCHES = spice.ROOT / "benches"
BANDS = (0, 1, 2, 3)
LINE_LEVELS = 6
LINE_DRIVE = 4e8
# Drive cycles of the slower and the faster half of a band's levels. The measured edge leaves ref0
# near 5.6 ns and takes at most 3.3 ns to tap7 in the slower half and 2.1 ns in the faster one.
LINE_CYCLES = (3.8, 3.4)
ABOVE_FAST_END = 0.05     # top line level above the higher of vfast's trip and the clamp level
REDUCED_ROUNDS = 7        # pcmp halvings in the reduced fit
SEARCH_FIRST = (2, 3, 1)  # the bands that the logic's search can try before band 0
# pcmp's starting bracket in ps, the cell of the -200 to 100 ps sweep six halvings deep that holds
# zero. Every corner has put the threshold inside it, so the first six halvings are skipped with the
# same result. fit_pcmp.sp races an end of it only where the last bracket touches that end.
PCMP_BRACKET = (-3.125, 1.5625)
CLAMP_START = 0.25        # .ic of the held clamp in fit_clamp.sp
SETTLE_BAND = 0.01        # the band that fit_clamp.sp times the clamp's settling into
LAG_SETTLE = 24           # reference cycles before the vctrl step in fit_lag.sp
LAG_CYCLES = 16           # reference cycles read after it
LAG_SKIP = 6              # edges after the operating point that the lag fit leaves out
PULSE_EXTRA = 100e-12     # s of net up pulse in fit_pulse.sp
PHASE_GAP = 10            # reference cycles from the T/8 phase step of fit_lag.sp to its T/16 step
PHASE_CYCLES = 6          # reference cycles after the T/16 step that ends the deck
PHASE_EDGES = 6           # edges read from the last one launched before each phase step
PARALLEL = 8              # block simulations of a full fit run side by side, one ngspice thread each


class FitError(spice.SimulationError):
    pass


# DECKS

def run_deck(name, workdir, header, netlist, expect, **params):
    """One plain deck from benches/ with its parameters, which must print every expected figure."""
    found = spice.run(spice.fill(BENCHES / f"fit_{name}.sp", header, netlist, **params), Path(workdir),
                      f"fit_{name}")
    missing = [key for key in expect if key not in found]
    if missing:
        raise FitError(f"fit_{name}.sp printed no {', '.join(missing)} (see {Path(workdir) / f'fit_{name}.log'})")
    return {key: found[key] for key in expect}


def levels(workdir, header, netlist):
    return run_deck("levels", workdir, header, netlist, ("clamp", "vfast_trip", "vslow_trip"))


def clamp(workdir, header, netlist):
    return run_deck("clamp", workdir, header, netlist, ("clamp_settle", "limiter"))


def release(workdir, header, netlist, fref):
    return run_deck("release", workdir, header, netlist, ("release_delay", "clk_delay"), fref=fref)


def blind(workdir, header, netlist, vcap):
    """The detector's blind time: from a comparison's later edge until it can take a new edge (s)."""
    return run_deck("blind", workdir, header, netlist, ("blind",), bit0=0, bit1=0, vcap=vcap)["blind"]


def pcmp(workdir, header, netlist, fref, rounds=9, duty=0.5):
    """pcmp's own offsets: the delay of the raced edge at which pcmp turns slow, minus T, in bands 1 to 3
    (cell9's edge, raced in band 3) and in band 0 (tap7's edge)."""
    workdir = Path(workdir)
    found = {}
    for key, folder, band, edge in (("pcmp_offset", "cell9", 3, 9), ("pcmp_offset_band0", "cell8", 0, 8)):
        found[key] = run_deck("pcmp", workdir / folder, header, netlist, ("pcmp_offset",), fref=fref,
                              rounds=rounds, duty=duty, fast_start=PCMP_BRACKET[0], slow_start=PCMP_BRACKET[1],
                              bit0=band & 1, bit1=band >> 1, edge=edge)["pcmp_offset"]
    return found


def _current(vctrl, current):
    return lambda level: float(np.interp(level, vctrl, current))


def pump(workdir, header, netlist, vcap):
    """vctrl levels, up and down currents per band (A), and the capacitance on vctrl (F)."""
    # the capacitance run has a deck of its own, because the clamp and vmon on its vctrl node tripled
    # the time of the current sweeps when they were solved at every point
    found = run_deck("cap", workdir, header, netlist, ("loop_cap",), vcap=vcap)
    run_deck("pump", workdir, header, netlist, ())
    vctrl, up, down = None, [], []
    for band in BANDS:
        path = Path(workdir) / f"pump_currents_{band}"
        try:
            table = np.loadtxt(path)
        except (OSError, ValueError) as error:
            raise FitError(f"cannot read the band {band} pump currents from {path}: {error}") from None
        if table.ndim != 2 or table.shape[1] != 4 or not np.array_equal(table[:, 0], table[:, 2]):
            raise FitError(f"{path} does not hold vctrl, up current and down current columns")
        if not np.all(np.isfinite(table)) or np.any(table[:, [1, 3]] <= 0):
            raise FitError(f"{path} holds a pump current that is not positive and finite")
        if vctrl is None:
            vctrl = table[:, 0]
        elif not np.array_equal(vctrl, table[:, 0]):
            raise FitError(f"{path} is swept over other vctrl levels than band 0")
        up.append(table[:, 1])
        down.append(table[:, 3])
    return vctrl, up, down, found["loop_cap"]


def pulse_gain(workdir, header, netlist, band, vcap, up, cap):
    """Charge of a net up pulse over the DC up current times its length, in one band.

    up is the band's DC up current as a function of vctrl and cap the capacitance on vctrl.
    """
    found = run_deck("pulse", workdir, header, netlist, ("pulse_dv", "pulse_level"), bit0=band & 1,
                     bit1=band >> 1, vcap=vcap, extra=PULSE_EXTRA)
    gain = cap * found["pulse_dv"] / (up(found["pulse_level"]) * PULSE_EXTRA)
    if not 0.5 < gain < 1.5:
        raise FitError(f"band {band}: a net pulse gives {gain:.3f} of the DC charge (see {Path(workdir) / 'fit_pulse.log'})")
    return float(gain)


# LINE

def tuning(workdir, header, netlist, vdd, levels, bands, fref=LINE_DRIVE, cycles=line.CYCLES):
    """Line delay per band at the given vctrl levels, NaN where the edge does not pass."""
    curves = line.tuning_curves(workdir, header, netlist, vdd, np.asarray(levels, dtype=float),
                                bands=tuple(bands), fref=fref, cycles=cycles)
    return {band: np.asarray(curves[band][0], dtype=float) for band in bands}


def short_tuning(workdir, header, netlist, vdd, levels, band, cycles, log=print):
    """One band's delays from runs that stop soon after the measured edge reaches tap7.

    A level whose edge has not reached tap7 by then is run again at the full length, so every
    level gives the delay, or the gap, of a full run. The run up to the stop is the same in both.
    """
    levels = np.asarray(levels, dtype=float)
    delays = tuning(workdir, header, netlist, vdd, levels, (band,), cycles=cycles)[band]
    late = ~np.isfinite(delays)
    if late.any():
        log(f"# band {band}: vctrl " + ", ".join(f"{level:.3f}" for level in levels[late])
            + f" V run again for {line.CYCLES} cycles, because the edge had not passed after {cycles}")
        delays[late] = tuning(Path(workdir) / "full", header, netlist, vdd, levels[late], (band,))[band]
    return delays


def passing(band, grid, delays, log):
    keep = np.isfinite(delays)
    for level in grid[~keep]:
        log(f"# band {band} at vctrl {level:.3f} V: the edge does not pass the line, point left out")
    return grid[keep], delays[keep]


def line_grid(limiter, top):
    return np.round(np.linspace(limiter, top, LINE_LEVELS), 3)


# BIAS LAG

def lag(workdir, header, netlist, fref, band, vctrl, step):
    """Line delays edge by edge around a vctrl step of step volts at the lock point, then around a
    T/8 phase step of refclk with vctrl held and a T/16 step after it.

    Returns each edge's midpoint down the line relative to the vctrl step (s) and its line delay (s),
    both up to the first phase step, the run's time points, and for each phase step the change of
    the line delay from the last edge launched before it on (s, PHASE_EDGES of them). Both changes
    are taken from the held delay before the T/8 step. The first edges after the operating point are
    left out, because the bias moves by several percent once the line starts to switch.
    """
    workdir = Path(workdir)
    found = run_deck("lag", workdir, header, netlist, ("time_points",), fref=fref, bit0=band & 1,
                     bit1=band >> 1, vbase=vctrl, step=step, settle=LAG_SETTLE, cycles=LAG_CYCLES,
                     phase_gap=PHASE_GAP, phase_cycles=PHASE_CYCLES)
    path = workdir / "lag_pairs"
    data = measure.read_wrdata(path, ["vctrl"] + [f"cell{k}" for k in range(9)])
    t = data["vctrl"][0]

    moments = measure.crossings(t, data["vctrl"][1], vctrl + step / 2, "rise" if step > 0 else "fall")
    if moments.size != 1:
        raise FitError(f"{path}: vctrl crosses half its step {moments.size} times, once expected")
    ref = measure.crossings(t, data["cell0"][1], 0.0)
    taps = [measure.crossings(t, data[f"cell{k}"][1], 0.0) for k in range(1, 9)]
    delays = measure.line_delays(ref, taps)
    launched = ref[:delays.size]
    middles = launched + delays / 2 - moments[0]

    switch = (LAG_SETTLE + LAG_CYCLES - 0.1) / fref
    last = int(np.count_nonzero(launched < switch)) - 1
    second = int(np.count_nonzero(launched < switch + PHASE_GAP / fref)) - 1
    before = np.count_nonzero(middles[:last + 1] < 0)
    after = np.count_nonzero(middles[:last + 1] > 0)
    if before < LAG_SKIP + 3 or after < LAG_CYCLES - 1:
        raise FitError(f"{path}: {before} edges before the step and {after} after it, "
                       f"{LAG_SKIP + 3} and {LAG_CYCLES - 1} needed")
    if second - last != PHASE_GAP or delays.size < second + PHASE_EDGES:
        raise FitError(f"{path}: {second - last} edges between the phase steps and {delays.size - second} from the "
                       f"second on, {PHASE_GAP} and {PHASE_EDGES} needed")
    held = delays[last - 3:last].mean()
    phase = delays[last:last + PHASE_EDGES] - held
    phase_half = delays[second:second + PHASE_EDGES] - held
    return middles[LAG_SKIP:last], delays[LAG_SKIP:last], int(found["time_points"]), phase, phase_half


# WHOLE FIT

def characterise(workdir, header, netlist, vdd, corner, log=print, workers=PARALLEL):
    """Every fitted number and curve of one corner, as plain floats and lists.

    The clamp, the comparator and the release start beside the thresholds, the pump once the
    thresholds give its test level, each band of the line once the clamp gives its lowest level, the
    detector's blind time behind the line, and the pulse gains once the pump's currents are known.
    """
    workdir = Path(workdir)
    timing = {}

    def timed(name, action, *args):
        start = time.time()
        result = action(workdir / name, header, netlist, *args)
        timing[name] = time.time() - start
        return result

    with ThreadPoolExecutor(workers) as pool:
        held = pool.submit(timed, "clamp", clamp)
        offset = pool.submit(timed, "pcmp", pcmp, 5e8)
        released = pool.submit(timed, "release", release, 5e8)
        found = timed("levels", levels)
        middle = 0.5 * (found["vslow_trip"] + found["vfast_trip"])
        pumped = pool.submit(timed, "pump", pump, middle)
        found.update(held.result())
        grid = line_grid(found["limiter"], max(found["vfast_trip"], found["clamp"]) + ABOVE_FAST_END)
        # each band's levels in two decks, because the line decks are the longest of the fit
        halves = (grid[:LINE_LEVELS // 2], grid[LINE_LEVELS // 2:])
        lines = {band: [pool.submit(timed, f"line/band{band}/part{part}", short_tuning, vdd, half, band,
                                    LINE_CYCLES[part], log)
                        for part, half in enumerate(halves)]
                 for band in BANDS}
        detector = pool.submit(timed, "blind", blind, middle)
        pump_vctrl, icp_up, icp_down, cap = pumped.result()
        pulses = [pool.submit(timed, f"pulse/band{band}", pulse_gain, band, middle,
                              _current(pump_vctrl, icp_up[band]), cap) for band in BANDS]
        delays = {band: np.concatenate([future.result() for future in parts]) for band, parts in lines.items()}
        found.update(released.result())
        found.update(offset.result())
        found["pfd_blind"] = detector.result()
        gains = [future.result() for future in pulses]

    line_vctrl, line_delay = [], []
    for band in BANDS:
        v, d = passing(band, grid, delays[band], log)
        if v.size < 3:
            raise FitError(f"band {band}: the edge passes the line at fewer than three vctrl levels")
        line_vctrl.append(v.tolist())
        line_delay.append(d.tolist())

    values = {
        "corner": corner,
        "vdd": float(vdd),
        "line_vctrl": line_vctrl,
        "line_delay": line_delay,
        "pump_vctrl": pump_vctrl.tolist(),
        "band_icp_up": [current.tolist() for current in icp_up],
        "band_icp_down": [current.tolist() for current in icp_down],
        "band_pulse_gain": gains,
        "cap": cap,
        "clamp": found["clamp"],
        "clamp_tau": found["clamp_settle"] / np.log((found["clamp"] - CLAMP_START) / SETTLE_BAND),
        "limiter": found["limiter"],
        "vfast_trip": found["vfast_trip"],
        "vslow_trip": found["vslow_trip"],
        "pcmp_offset": found["pcmp_offset"],
        "pcmp_offset_band0": found["pcmp_offset_band0"],
        "release_delay": found["release_delay"],
        "clk_delay": found["clk_delay"],
        "pfd_blind": found["pfd_blind"],
    }
    return values, timing


def reduced(workdir, header, netlist, vdd, fref, corner, search, log=print):
    """The lock point's neighbourhood only, for the loop bench.

    search(clamped, period, offset, offset_band0) is the logic's band rule. It asks clamped(band) for the
    bands it tries, and only those enter the fit. The chosen band then gets three more levels across the
    flag-free range, and the other bands are left empty.
    """
    workdir = Path(workdir)
    period = 1.0 / fref
    found = levels(workdir / "levels", header, netlist)
    middle = 0.5 * (found["vslow_trip"] + found["vfast_trip"])
    level = round(found["clamp"], 3)

    def simulate_clamped(band):
        delay = tuning(workdir / f"clamped{band}", header, netlist, vdd, [level], (band,), fref)[band][0]
        if not np.isfinite(delay):
            raise FitError(f"band {band}: the edge does not pass the line at the clamp level")
        return float(delay)

    with ThreadPoolExecutor(PARALLEL) as pool:
        offset = pool.submit(pcmp, workdir / "pcmp", header, netlist, fref, rounds=REDUCED_ROUNDS)
        pumped = pool.submit(pump, workdir / "pump", header, netlist, middle)
        # the search tries band 2 and then band 3 or band 1, so those three start beside pcmp
        ahead = {band: pool.submit(simulate_clamped, band) for band in SEARCH_FIRST}
        clamped = {}

        def clamped_delay(band):
            if band not in clamped:
                clamped[band] = ahead[band].result() if band in ahead else simulate_clamped(band)
            return clamped[band]

        found.update(offset.result())
        band = search(clamped_delay, period, found["pcmp_offset"], found["pcmp_offset_band0"])
        spread = np.round(found["vslow_trip"] + (level - found["vslow_trip"]) * np.array([0.0, 1 / 3, 2 / 3]), 3)
        curve = pool.submit(tuning, workdir / "curve", header, netlist, vdd, spread, (band,), fref)
        pump_vctrl, icp_up, icp_down, cap = pumped.result()
        # the other bands hold no line curve here, so they take the searched band's pulse gain
        pulse = pool.submit(pulse_gain, workdir / "pulse", header, netlist, band, middle,
                            _current(pump_vctrl, icp_up[band]), cap)
        delays = curve.result()[band]
        gain = pulse.result()
    v, d = passing(band, np.append(spread, level), np.append(delays, clamped[band]), log)
    if v.size < 3:
        raise FitError(f"band {band}: the edge passes the line at fewer than three vctrl levels")

    line_vctrl = [[] for _ in BANDS]
    line_delay = [[] for _ in BANDS]
    line_vctrl[band], line_delay[band] = v.tolist(), d.tolist()
    return {
        "corner": corner,
        "vdd": float(vdd),
        "line_vctrl": line_vctrl,
        "line_delay": line_delay,
        "pump_vctrl": pump_vctrl.tolist(),
        "band_icp_up": [current.tolist() for current in icp_up],
        "band_icp_down": [current.tolist() for current in icp_down],
        "band_pulse_gain": [gain] * len(BANDS),
        "cap": cap,
        "clamp": found["clamp"],
        "clamp_tau": None,
        "limiter": None,
        "vfast_trip": found["vfast_trip"],
        "vslow_trip": found["vslow_trip"],
        "pcmp_offset": found["pcmp_offset"],
        "pcmp_offset_band0": found["pcmp_offset_band0"],
        "release_delay": None,
        "clk_delay": None,
        "pfd_blind": None,
    }, clamped

