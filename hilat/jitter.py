import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilat import analog, measure, spice

BENCHES = spice.ROOT / "benches"
BAND = (1e4, 2.5e8)
GRID_POINTS = 600
LINE_CELLS = 8                  # cell1 to cell8, between ref0 and tap7
STEPS = 100                     # time steps a period in the line runs
NOMINAL_CYCLES = 12
SETTLE_CYCLES = 2
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 3e-12
INJECT_BN = 2e-6
INJECT_BP = 1e-6
SETTLED = 5e-12                 # largest move of tap7's delay over the cycles that are measured
FIT_RANGE = (1e3, 1e9)
FIT_TOLERANCE = 0.5
BESIDE = 1                      # runs beside the main thread's, one ngspice thread each


# LOOP SHAPING

def loop_terms(frequency, fref, gain, lag=None):
    """The model's closed loop at each frequency: w, the share H of a line-delay disturbance that
    the loop cancels at the detector, and how a move of vctrl reaches the detector (G) and tap7 (R).

    lag is the bias lag sampled once a period (a CycleLag of hilat.analog), or None for no lag.
    The taps take the move through Hd and cell0 through Hc. The detector sees cell0 on ref0 edge
    n + 1 against edge n, so G = Hd + Hc (1 - 1/w) / 8, while tap7 against the reference source
    carries cell0 and the eight cells after it, so R = Hd + Hc / 8.
    """
    frequency = measure._values("frequency", frequency)
    fref = measure._scalar("fref", fref, positive=True)
    gain = measure._scalar("loop gain", gain, positive=True)
    if not analog.stable(gain, lag):
        raise measure.MeasureError(f"the model's loop is unstable at g = {gain:.4f}")
    omega = 2.0 * np.pi * frequency / fref
    w = np.exp(-1j * omega)
    taps, cell = analog.reach(omega, lag)
    share = analog.closed_loop(gain, omega, lag=lag)
    return w, share, taps + cell * (1.0 - 1.0 / w) / 8.0, taps + cell / LINE_CELLS


def transfers(frequency, fref, gain, lag=None):
    """Power transfer of each source's timing noise to tap7 against the reference source's edges.

    The loop's correction of a disturbance at the detector is H/G of it in vctrl's delay, which
    reaches tap7 through R. A source enters the detector as follows: the line's cells whole, cell0
    as (1 - 1/w), the rails (all nine cells) as 8/9 + (1 - 1/w)/9, and the pump's noise as an
    error that tap7 sees only through the correction.
    """
    w, share, detector, tap7 = loop_terms(frequency, fref, gain, lag)
    correction = share * tap7 / detector
    return {
        "line": np.abs(1.0 - correction) ** 2,
        "head": np.abs(1.0 - correction * (1.0 - 1.0 / w)) ** 2,
        "bias": np.abs(1.0 - correction * (1.0 - 1.0 / (9.0 * w))) ** 2,
        "pump": np.abs(correction) ** 2,
        "tapbuf": np.ones(w.size),
    }


# SPECTRA

def band_grid(fref, band=BAND, points=GRID_POINTS):
    low, high = band
    high = min(high, fref / 2)
    if not 0 < low < high:
        raise measure.MeasureError(f"band {band} is empty at fref {fref:.4g} Hz")
    return np.geomspace(low, high, points)


def integrate(frequency, density):
    """Area under a one-sided density over the grid, trapezoidal in frequency."""
    frequency = measure._times("frequency", frequency, minimum=2)
    density = measure._values("density", density)
    if density.size != frequency.size:
        raise measure.MeasureError(f"{frequency.size} frequencies and {density.size} densities")
    if np.any(density < 0):
        raise measure.MeasureError("negative density")
    return float(np.trapezoid(density, frequency))


def resample(frequency, density, grid):
    """Log-log interpolation of a simulated density onto the grid, which it must span."""
    frequency = measure._times("simulated frequency", frequency, minimum=2)
    density = measure._values("simulated density", density)
    if np.any(density <= 0):
        raise measure.MeasureError("simulated density is not positive")
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise measure.MeasureError(f"simulated {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span the band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def fit_white_flicker(frequency, density, fit_range=FIT_RANGE):
    """White level W and flicker coefficient F of density = W + F/f, fitted in relative error."""
    frequency = measure._times("frequency", frequency, minimum=2)
    density = measure._values("density", density)
    if density.size != frequency.size:
        raise measure.MeasureError(f"{frequency.size} frequencies and {density.size} densities")
    inside = (frequency >= fit_range[0]) & (frequency <= fit_range[1])
    if inside.sum() < 4:
        raise measure.MeasureError(f"fewer than four points between {fit_range[0]:.3g} and {fit_range[1]:.3g} Hz")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0):
        raise measure.MeasureError("density is not positive")
    rows = np.column_stack([1.0 / s, 1.0 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    error = float(np.max(np.abs((white + flicker / f) / s - 1.0)))
    if error > FIT_TOLERANCE:
        raise measure.MeasureError(f"W + F/f misses the density by {error * 100:.0f} percent")
    return white, flicker, error


def phase_noise_dbc(density, fref):
    """Single-sideband phase noise of a timing density in s^2/Hz on a carrier at fref."""
    return 10.0 * np.log10(0.5 * (2.0 * np.pi * fref) ** 2 * np.maximum(density, 1e-300))


# SENSITIVITY

def edge_shifts(reference, kicked, expected, period):
    """Kicked edge minus its twin, for the edge nearest each expected time."""
    reference = measure._times("reference edges", reference)
    kicked = measure._times("kicked edges", kicked)
    expected = measure._values("expected edge times", expected)
    shifts = []
    for time in expected:
        twin = reference[np.argmin(np.abs(reference - time))]
        if abs(twin - time) > period / 4:
            raise measure.MeasureError(f"no reference edge within a quarter period of {time:.6g} s")
        edge = kicked[np.argmin(np.abs(kicked - twin))]
        if abs(edge - twin) > period / 4:
            raise measure.MeasureError(f"no kicked edge within a quarter period of {twin:.6g} s")
        shifts.append(edge - twin)
    return np.array(shifts)


def weighted_density(isf_p, isf_n, density_p, density_n, density_d):
    """Density of isf_p i_p + isf_n i_n from the densities of i_p, i_n and i_p - i_n."""
    isf_p = np.asarray(isf_p, dtype=float)[:, None]
    isf_n = np.asarray(isf_n, dtype=float)[:, None]
    cross = 0.5 * (density_p + density_n - density_d)
    weighted = isf_p ** 2 * density_p + isf_n ** 2 * density_n + 2.0 * isf_p * isf_n * cross
    scale = isf_p ** 2 * density_p + isf_n ** 2 * density_n
    if np.any(weighted < -1e-9 * scale):
        raise measure.MeasureError("the densities of i_p, i_n and i_p - i_n are not consistent")
    return np.maximum(weighted, 0.0)


def white_variance(times, white):
    """Variance of an edge from white noise of one-sided density white(t), already weighted by the ISF."""
    times = measure._times("phases", times, minimum=2)
    white = measure._values("white density", white)
    if white.size != times.size or np.any(white < 0):
        raise measure.MeasureError("white density must be non-negative, one value a phase")
    return float(np.trapezoid(white / 2.0, times))


def flicker_amplitude(times, flicker):
    """Edge shift per unit of a slow source, taking it in phase over the whole edge (an upper bound)."""
    times = measure._times("phases", times, minimum=2)
    flicker = measure._values("flicker coefficient", flicker)
    if flicker.size != times.size or np.any(flicker < 0):
        raise measure.MeasureError("flicker coefficient must be non-negative, one value a phase")
    return float(np.trapezoid(np.sqrt(flicker), times))


def edge_density(frequency, fref, variance, amplitude):
    """Timing density of a sampled edge: white across edges, plus the flicker part."""
    frequency = measure._values("frequency", frequency)
    return 2.0 * variance / fref + amplitude ** 2 / frequency


def switched_density(idle, on, duty):
    """Pump noise into vctrl averaged over a cycle with both switches on for a share duty of it.

    The idle paths run all the time. The extra noise with both switches on is a windowed copy, whose
    slow part keeps duty squared of its power and whose fast part, folded from around the harmonics of
    fref, keeps duty. The fast part is taken as its density at the top of the simulated range.
    """
    idle = measure._values("idle density", idle)
    on = measure._values("on density", on)
    duty = measure._scalar("pulse share", duty)
    if not 0 < duty < 1:
        raise measure.MeasureError(f"pulse share {duty} is not between 0 and 1")
    extra = np.maximum(on - idle, 0.0)
    return idle + duty ** 2 * extra + (duty - duty ** 2) * extra[-1]


def transit_average(frequency, transit):
    """Bias noise is averaged over the edge's passage through the line, taken as uniform."""
    return np.sinc(np.asarray(frequency) * transit) ** 2


# PHASES

def cell_phases(period, cell_delay, count):
    """Kick phases from the cell4 output crossing: dense over the switching event, one in each quiet gap.

    The event spans about 1.3 cell delays before the crossing to 1.5 after it, when the next cell has
    switched. The opposite edge's event starts half a period later, and the quiet points stay clear of it.
    """
    early, late = -1.3 * cell_delay, 1.5 * cell_delay
    gap_before = (-period / 2 + late, early)
    gap_after = (late, period / 2 + early)
    if gap_before[1] - gap_before[0] <= 0 or gap_after[1] - gap_after[0] <= 0:
        raise measure.MeasureError(f"cell delay {cell_delay * 1e12:.0f} ps leaves no quiet time in a "
                                   f"{period * 1e12:.0f} ps period")
    dense = np.linspace(early, late, count - 2)
    return np.concatenate([[np.mean(gap_before)], dense, [np.mean(gap_after)]])


# RUNS

def _deck(name):
    path = BENCHES / f"{name}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None


def _slots(pattern, name):
    return len(set(re.findall(pattern, _deck(name))))


def run_deck(name, workdir, header, netlist, params):
    """A plain deck from benches/ with the kit header, the blocks and its parameters after the title."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(BENCHES / m.group(1)).resolve()}",
                  _deck(name), flags=re.M | re.I)
    title, _, rest = body.partition("\n")
    values = workdir / f"{name}.param"
    values.write_text("".join(f".param {key}={float(value):.12g}\n" for key, value in params.items()))
    text = f"{title}\n.include {header}\n.include {netlist}\n.include {values}\n{rest}"
    return spice.run(text, workdir, name)


def _spectrum(path):
    frequency, value = measure.read_wrdata(path, ["onoise"])["onoise"]
    return frequency, value ** 2


def _figure(figures, name):
    value = figures.get(name)
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"the run printed no finite {name}")
    return value


def _band_params(band, vctrl):
    if band not in (0, 1, 2, 3):
        raise measure.MeasureError(f"band must be 0 to 3, got {band!r}")
    band = int(band)
    return {"vlock": measure._scalar("vctrl", vctrl), "band0": band & 1, "band1": band >> 1}


def _launched(edges, starts, last):
    """Delays of the last edges, the k-th of which was launched by the k-th start edge."""
    count = min(edges.size, starts.size)
    if count < last:
        raise measure.MeasureError(f"{count} edges, {last} needed")
    return float(np.mean((edges[:count] - starts[:count])[-last:]))


def nominal(workdir, header, netlist, vdd, fref, band, vctrl):
    """Timing of the line at the lock point and tap7's delay per volt on vbn and vbp."""
    period = 1.0 / fref
    params = dict(_band_params(band, vctrl), fref=fref, cycles=NOMINAL_CYCLES, steps=STEPS,
                  inject_bn=INJECT_BN, inject_bp=INJECT_BP)
    run_deck("isf_nominal", workdir, header, netlist, params)
    names = ["refsrc", "rref0", "r3p", "r3n", "r4p", "r4n", "r8p", "r8n", "rtap", "rbn", "rbp",
             "ntap", "nbn", "nbp", "ptap", "pbn", "pbp"]
    data = measure.read_wrdata(Path(workdir) / "isf_nominal", names)
    t = data["refsrc"][0]
    v = {name: data[name][1] for name in names}
    half = vdd / 2
    cell3 = v["r3p"] - v["r3n"]
    cell4 = v["r4p"] - v["r4n"]

    # EDGE TIMING
    # every path from the source to cell4 and tap7 keeps its sense, so the k-th rising edge of each
    # belongs to the k-th rising edge of the source, provided each starts low
    for name, start in (("ref0", v["rref0"][0] - half), ("tap7", v["rtap"][0] - half), ("cell3", cell3[0]),
                        ("cell4", cell4[0])):
        if start >= 0:
            raise measure.MeasureError(f"{name} starts high, so its edges cannot be paired with the source's")
    rises = measure.crossings(t, v["refsrc"], half, "rise")
    falls = measure.crossings(t, v["refsrc"], half, "fall")
    last = 3
    timing = {
        "cell3_rise": _launched(measure.crossings(t, cell3, 0.0, "rise"), rises, last),
        "cell4_rise": _launched(measure.crossings(t, cell4, 0.0, "rise"), rises, last),
        "cell4_fall": _launched(measure.crossings(t, cell4, 0.0, "fall"), falls, last),
        "ref0_rise": _launched(measure.crossings(t, v["rref0"], half, "rise"), rises, last),
        "tap7_rise": _launched(measure.crossings(t, v["rtap"], half, "rise"), rises, last),
        "tap7_fall": _launched(measure.crossings(t, v["rtap"], half, "fall"), falls, last),
    }
    taps = measure.crossings(t, v["rtap"], half, "rise")
    count = min(taps.size, rises.size)
    delays = (taps[:count] - rises[:count])[-last:]
    if np.ptp(delays) > SETTLED:
        raise measure.MeasureError(f"the line has not settled: tap7's delay moves by {np.ptp(delays) * 1e12:.1f} ps "
                                   f"over the last {last} cycles at vctrl {vctrl} V")
    timing["cell_delay"] = timing["cell4_rise"] - timing["cell3_rise"]
    if not 0 < timing["cell_delay"] < period / 2:
        raise measure.MeasureError(f"cell delay {timing['cell_delay'] * 1e12:.0f} ps is out of range")
    timing["first_rise"] = float(rises[0])
    timing["first_fall"] = float(falls[0])

    # BIAS SENSITIVITY
    # the rails take about eight cycles to settle after the line starts, so only the last three count
    window = (t >= rises[-1] - last * period) & (t < rises[-1])
    reference = measure.crossings(t, v["rtap"], half)
    rows, shifts = [], []
    for copy in ("n", "p"):
        tap = measure.crossings(t, v[f"{copy}tap"], half)
        count = min(tap.size, reference.size)
        if count < last:
            raise measure.MeasureError(f"copy {copy} has {count} tap7 edges")
        shifts.append(float(np.mean((tap[:count] - reference[:count])[-last:])))
        rows.append([np.mean(v[f"{copy}bn"][window] - v["rbn"][window]),
                     np.mean(v[f"{copy}bp"][window] - v["rbp"][window])])
    rows = np.array(rows)
    if abs(np.linalg.det(rows)) < 1e-3 * np.prod(np.abs(rows).max(axis=1)):
        raise measure.MeasureError(f"the two bias offsets move the rails alike: {rows.tolist()}")
    timing["delay_per_vbn"], timing["delay_per_vbp"] = (float(x) for x in np.linalg.solve(rows, shifts))
    return timing, (t, v)


def kicks(workdir, header, netlist, vdd, fref, band, vctrl, timing):
    """Sensitivity of tap7's edges to charge on cell4's output, and the bias points it passed through."""
    period = 1.0 / fref
    slots = _slots(r"\{kick(\d+)-", "isf_kicks")
    if slots < 8 or slots % 2:
        raise measure.MeasureError(f"isf_kicks.sp holds {slots} kicks, an even number of 8 or more is needed")
    count = slots // 2
    phases = cell_phases(period, timing["cell_delay"], count)

    # one kick near each edge of a cycle, on the same grid of phases
    cycles = SETTLE_CYCLES + np.arange(count)
    rising = timing["first_rise"] + cycles * period + timing["cell4_rise"] + phases
    falling = timing["first_fall"] + cycles * period + timing["cell4_fall"] + phases
    expected_rise = timing["first_rise"] + cycles * period + timing["tap7_rise"]
    expected_fall = timing["first_fall"] + cycles * period + timing["tap7_fall"]
    stop = max(expected_rise.max(), expected_fall.max()) + period / 2
    params = dict(_band_params(band, vctrl), fref=fref, steps=STEPS, stop=stop,
                  kick_charge=KICK_CHARGE, kick_width=KICK_WIDTH)
    params.update({f"kick{k + 1}": time for k, time in enumerate(np.sort(np.concatenate([rising, falling])))})
    run_deck("isf_kicks", workdir, header, netlist, params)

    names = ["refsrc", "r3p", "r3n", "r4p", "r4n", "rbn", "rbp", "rtap", "ktap"]
    data = measure.read_wrdata(Path(workdir) / "isf_kicks", names)
    t = data["refsrc"][0]
    half = vdd / 2
    clean = {edge: measure.crossings(t, data["rtap"][1], half, edge) for edge in ("rise", "fall")}
    kicked = {edge: measure.crossings(t, data["ktap"][1], half, edge) for edge in ("rise", "fall")}

    # a kick on outp near the falling edge stands for one on outn near the rising edge, by the cell's symmetry
    isf_p = edge_shifts(clean["rise"], kicked["rise"], expected_rise, period) / KICK_CHARGE
    isf_n = edge_shifts(clean["fall"], kicked["fall"], expected_fall, period) / KICK_CHARGE
    bias = {name: np.interp(rising, t, data[name][1]) for name in ("r3p", "r3n", "r4p", "r4n", "rbn", "rbp")}
    return phases, isf_p, isf_n, bias


def cell_noise(workdir, header, netlist, phases, isf_p, isf_n, bias):
    """Per-edge thermal variance and flicker amplitude of one cell, through its ISF."""
    points = _slots(r"\{cell_inp(\d+)\}", "noise_cell")
    if points != phases.size:
        raise measure.MeasureError(f"noise_cell.sp holds {points} bias points and the kicks {phases.size}")
    params = {}
    for k in range(points):
        params.update({f"cell_inp{k + 1}": bias["r3p"][k], f"cell_inn{k + 1}": bias["r3n"][k],
                       f"cell_outp{k + 1}": bias["r4p"][k], f"cell_outn{k + 1}": bias["r4n"][k],
                       f"cell_vbn{k + 1}": bias["rbn"][k], f"cell_vbp{k + 1}": bias["rbp"][k]})
    run_deck("noise_cell", workdir, header, netlist, params)
    spectra = {}
    for out in ("p", "n", "d"):
        rows = [_spectrum(Path(workdir) / f"noise_cell_{out}{k + 1}") for k in range(points)]
        frequency = rows[0][0]
        if any(not np.array_equal(row[0], frequency) for row in rows):
            raise measure.MeasureError("the cell noise runs differ in frequency")
        spectra[out] = np.array([density for _, density in rows])
    weighted = weighted_density(isf_p, isf_n, spectra["p"], spectra["n"], spectra["d"])
    fits = np.array([fit_white_flicker(frequency, row)[:2] for row in weighted])
    return white_variance(phases, fits[:, 0]), flicker_amplitude(phases, fits[:, 1])


def buffer_noise(workdir, header, netlist, vdd, fref, waveforms):
    """tap7's buffer: charge from its output stage's noise current moves the edge by charge over drive current."""
    t, v = waveforms
    period = 1.0 / fref
    points = _slots(r"\{buffer_inp(\d+)\}", "noise_tapbuf")
    if points < 2:
        raise measure.MeasureError(f"noise_tapbuf.sp holds {points} bias points, two or more are needed")

    # BIAS POINTS, the last whole rising edge of tap7 from 10 percent to the crossing
    cross = measure.crossings(t, v["rtap"], vdd / 2)[-1]
    starts = measure.crossings(t, v["rtap"], 0.1 * vdd)
    starts = starts[starts < cross]
    if starts.size == 0 or not 0 < cross - starts[-1] < period / 4:
        raise measure.MeasureError("tap7 has no clean rise from 10 percent to the crossing")
    times = np.linspace(starts[-1], cross, points)
    params = {}
    for k, time in enumerate(times):
        params.update({f"buffer_inp{k + 1}": np.interp(time, t, v["r8p"]),
                       f"buffer_inn{k + 1}": np.interp(time, t, v["r8n"]),
                       f"buffer_out{k + 1}": np.interp(time, t, v["rtap"])})
    params[f"buffer_out{points}"] = vdd / 2
    figures = run_deck("noise_tapbuf", workdir, header, netlist, params)
    drive = _figure(figures, "buffer_current_ua") * 1e-6
    if drive <= 0:
        raise measure.MeasureError(f"tap7's buffer sinks {-drive * 1e6:.1f} uA at its rising crossing")

    fits = []
    for k in range(points):
        frequency, density = _spectrum(Path(workdir) / f"noise_tapbuf_{k + 1}")
        fits.append(fit_white_flicker(frequency, density / drive ** 2)[:2])
    fits = np.array(fits)
    return white_variance(times, fits[:, 0]), flicker_amplitude(times, fits[:, 1]), drive


def bias_noise(workdir, header, netlist, band, vctrl, timing):
    """Timing density of tap7 from the noise on vbn and vbp, in s^2/Hz against frequency."""
    params = dict(_band_params(band, vctrl), delay_per_vbn=timing["delay_per_vbn"] * 1e12,
                  delay_per_vbp=timing["delay_per_vbp"] * 1e12)
    run_deck("noise_rbias", workdir, header, netlist, params)
    frequency, density = _spectrum(Path(workdir) / "noise_rbias")
    return frequency, density * 1e-24


def pump_noise(workdir, header, netlist, fref, band, vctrl):
    """Pump noise into vctrl over a cycle at zero phase error, with its current and pulse share."""
    figures = run_deck("noise_pump", workdir, header, netlist, dict(_band_params(band, vctrl), fref=fref))
    pulse = 0.5 * (_figure(figures, "pulse_up_ps") + _figure(figures, "pulse_dn_ps")) * 1e-12
    current = 0.5 * (_figure(figures, "icp_up_ua") + _figure(figures, "icp_dn_ua")) * 1e-6
    if pulse <= 0 or current <= 0:
        raise measure.MeasureError(f"pump pulse {pulse * 1e12:.1f} ps and current {current * 1e6:.1f} uA")
    frequency, idle = _spectrum(Path(workdir) / "noise_pump_idle")
    on_frequency, on = _spectrum(Path(workdir) / "noise_pump_on")
    if not np.array_equal(frequency, on_frequency):
        raise measure.MeasureError("the pump noise runs differ in frequency")
    return frequency, switched_density(idle, on, pulse * fref), current, pulse


# ESTIMATE

def combine(fref, gain, cell, tapbuf, bias, pump, transit, lag=None):
    """Timing density of each part at tap7 on the band's grid, and its rms in seconds.

    cell and tapbuf are (edge variance, flicker amplitude) of one cell and of the buffer; bias is
    (frequency, density) of tap7's delay from the rails; pump is (frequency, density, charge rate)
    of the pump's noise current into vctrl, the rate being the charge of a net pulse per second of
    it; transit is the edge's time through the line; lag is the model's bias lag once a period.
    """
    grid = band_grid(fref)
    shape = transfers(grid, fref, gain, lag)
    cells = LINE_CELLS * shape["line"] + shape["head"]
    (cell_variance, cell_amplitude), (buffer_variance, buffer_amplitude) = cell, tapbuf
    bias_frequency, bias_density = bias
    pump_frequency, pump_density, pump_rate = pump
    densities = {
        "cell_thermal": cells * 2.0 * cell_variance / fref,
        "cell_flicker": cells * cell_amplitude ** 2 / grid,
        "bias": resample(bias_frequency, bias_density, grid) * transit_average(grid, transit) * shape["bias"],
        "pump": resample(pump_frequency, pump_density, grid) / (pump_rate * fref) ** 2 * shape["pump"],
        "tapbuf": edge_density(grid, fref, buffer_variance, buffer_amplitude) * shape["tapbuf"],
    }
    rms = {part: np.sqrt(integrate(grid, density)) for part, density in densities.items()}
    return grid, densities, rms


def simulate(workdir, header, netlist, vdd, fref, band, vctrl):
    """Every run of the estimate at one lock point, and what each gives.

    Any failed run or missing figure raises spice.SimulationError or measure.MeasureError.
    """
    workdir = Path(workdir)
    vdd = measure._scalar("vdd", vdd, positive=True)
    fref = measure._scalar("fref", fref, positive=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # the pump beside the nominal line, the buffer and the rails beside the kicks
    with ThreadPoolExecutor(BESIDE) as pool:
        pumped = pool.submit(pump_noise, workdir / "pump", header, netlist, fref, band, vctrl)
        timing, waveforms = nominal(workdir / "nominal", header, netlist, vdd, fref, band, vctrl)
        buffered = pool.submit(buffer_noise, workdir / "tapbuf", header, netlist, vdd, fref, waveforms)
        rails = pool.submit(bias_noise, workdir / "rbias", header, netlist, band, vctrl, timing)
        phases, isf_p, isf_n, bias_points = kicks(workdir / "kicks", header, netlist, vdd, fref, band, vctrl,
                                                  timing)
        cell = cell_noise(workdir / "cell", header, netlist, phases, isf_p, isf_n, bias_points)
        buffer_variance, buffer_amplitude, drive = buffered.result()
        bias = rails.result()
        pump_frequency, pump_density, pump_current, pulse = pumped.result()
    np.savetxt(workdir / "isf.csv", np.column_stack([phases, isf_p, isf_n]), delimiter=",",
               header="phase_s,isf_outp_s_per_c,isf_outn_s_per_c", comments="")
    return {
        "fref": fref, "band": band, "vctrl": vctrl, "timing": timing, "phases": phases, "isf_p": isf_p,
        "isf_n": isf_n, "cell": cell, "tapbuf": (buffer_variance, buffer_amplitude), "drive": drive,
        "bias": bias, "pump": (pump_frequency, pump_density, pump_current), "pulse": pulse,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before,
    }


def summarise(runs, gain, lag=None, pulse_gain=1.0):
    """The random-jitter estimate at tap7, labelled as one: rj_ps and its parts in ps rms over
    10 kHz to 250 MHz (or fref/2 where lower), the figures behind them, and the phase noise of
    each part in dBc/Hz on frequency_hz.

    gain is the loop gain at the lock point, lag the model's bias lag sampled once a period (None
    for no lag), and pulse_gain the charge of a net pump pulse over its DC current times its length.
    """
    fref, timing = runs["fref"], runs["timing"]
    pulse_gain = measure._scalar("pulse gain", pulse_gain, positive=True)
    transit = (LINE_CELLS + 1) * timing["cell_delay"]
    pump_frequency, pump_density, pump_current = runs["pump"]
    grid, densities, rms = combine(fref, gain, runs["cell"], runs["tapbuf"], runs["bias"],
                                   (pump_frequency, pump_density, pump_current * pulse_gain), transit, lag)

    isf = np.concatenate([runs["isf_p"], runs["isf_n"]])
    quiet = np.abs(np.concatenate([runs["isf_p"][[0, -1]], runs["isf_n"][[0, -1]]])).max()
    result = {f"rj_{part}_ps": value * 1e12 for part, value in rms.items()}
    result["rj_ps"] = float(np.sqrt(sum(value ** 2 for value in rms.values()))) * 1e12
    result.update({
        "line_periods": (timing["tap7_rise"] - timing["ref0_rise"]) * fref,
        "cell_delay_ps": timing["cell_delay"] * 1e12,
        "delay_per_vbn_ps_per_mv": timing["delay_per_vbn"] * 1e9,
        "delay_per_vbp_ps_per_mv": timing["delay_per_vbp"] * 1e9,
        "isf_peak_ps_per_fc": np.abs(isf).max() * 1e-3,
        "isf_quiet_ratio": quiet / np.abs(isf).max(),
        "cell_edge_jitter_fs": np.sqrt(runs["cell"][0]) * 1e15,
        "tapbuf_edge_jitter_fs": np.sqrt(runs["tapbuf"][0]) * 1e15,
        "tapbuf_drive_ua": runs["drive"] * 1e6,
        "icp_ua": pump_current * 1e6,
        "pump_pulse_ps": runs["pulse"] * 1e12,
        "kicks": 2 * runs["phases"].size,
        "estimate_cpu_s": runs["cpu_s"],
    })
    for name, value in result.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
    result["frequency_hz"] = grid
    result["phase_noise_dbc_hz"] = {part: phase_noise_dbc(density, fref) for part, density in densities.items()}
    result["phase_noise_dbc_hz"]["total"] = phase_noise_dbc(sum(densities.values()), fref)
    return result


# PLOT

LABELS = {
    "cell_thermal": "cells, thermal",
    "cell_flicker": "cells, flicker",
    "bias": "vbn and vbp",
    "pump": "pump and vctrl",
    "tapbuf": "tap7 buffer",
    "total": "total",
}


def plot(result, output, title="Phase noise at tap7, estimate"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = result["frequency_hz"]
    figure, axis = plt.subplots(figsize=(5.6, 3.8))
    for part, label in LABELS.items():
        style = {"color": "black", "lw": 1.6} if part == "total" else {"lw": 1}
        axis.semilogx(frequency, result["phase_noise_dbc_hz"][part], label=label, **style)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"{title}\n{result['rj_ps']:.2f} ps rms, 10 kHz to 250 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100, metadata={"Description": f"Generated by hilat/jitter.py: {title}"})
    plt.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hilat.jitter")
    parser.add_argument("--fit", required=True, help="a stored fit, whose lock point, loop gain and lag are used")
    parser.add_argument("--fref", type=float, default=5e8)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--title", default=None, help="the run's name in the plot's title")
    args = parser.parse_args(argv)
    from hilat import model
    try:
        fit = analog.Fit.load(args.fit)
        point = model.choose(fit, args.fref)
    except analog.ModelError as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    corner = fit.corner
    workdir = Path(args.dir or spice.ROOT / "runs" / "jitter" / corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    header, netlist = spice.environment(workdir, corner)
    lag = fit.bias_lag.per_cycle(1.0 / args.fref)
    print(f"# {corner} corner, {args.fref / 1e6:.0f} MHz, band {point.band}, vctrl {point.vctrl:.4f} V, "
          f"loop gain {point.gain:.4f} with the bias lag of {args.fit}: random jitter estimate from .noise "
          f"and the cells' sensitivity, schematic")
    try:
        loop_terms([BAND[0]], args.fref, point.gain, lag)
        runs = simulate(workdir, header, netlist, vdd, args.fref, point.band, point.vctrl)
        result = summarise(runs, point.gain, lag, fit.pulse_gain(point.band))
        plain = summarise(runs, point.gain, None, fit.pulse_gain(point.band))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if np.isscalar(value):
            print(f"{name} = {value:.6g}")
    print("# the same runs shaped without the bias lag: " + ", ".join(
        f"{name} {value:.3f}" for name, value in plain.items() if name.startswith("rj_")))
    if args.plot:
        plot(result, args.plot, f"Phase noise at tap7, estimate, {args.title or corner}, schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
