import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilat import fit as blocks
from hilat import jitter, measure, spice
from hilat.analog import (
    BANDS, LAG, NO_LAG, TAPS, Analog, Fit, ModelError, fit_lag, gain_limit, gains, loop_gain, reaction_cycles,
    widest_bandwidth,
)
from hilat.sequence import RUN_LIMIT, cold_starts, lock_time, search_band

COMMAND = "python3 -m hilat.model --fit-only --corner {corner} --out tests/cases/fit_{corner}.json"
COMMITTED = spice.ROOT / "tests" / "cases" / "fit_{corner}.json"
LAG_STEP = 0.04            # V of vctrl in fit_lag.sp where no lock point gives the T/8 step's move
LAG_ROOM = 0.01            # V kept above vslow's trip by a downward step


# LOCK POINT

@dataclass
class LockPoint:
    fref: float
    band: int
    vctrl: float
    kdl: float
    icp: float
    icp_up: float
    icp_down: float
    cap: float
    gain: float
    clamped_delay: float
    clamp: float
    vfast_trip: float
    vslow_trip: float
    pcmp_offset: float           # in the picked band
    fit: Fit


def choose(fit, fref):
    """Band by the logic's rule from the clamped delays and pcmp's threshold, and the loop at its lock point."""
    period = 1.0 / fref
    band = search_band(fit.clamped_delay, period, fit.pcmp_offset, fit.pcmp_offset_band0)
    if band is None:
        raise ModelError(f"band 0 reads slow at {fref / 1e6:.1f} MHz, so the search ends with err 01")
    vctrl = fit.lock_vctrl(band, period)
    if not fit.vslow_trip < vctrl < fit.vfast_trip:
        raise ModelError(f"band {band} locks {fref / 1e6:.1f} MHz at vctrl {vctrl:.3f} V, outside the flag-free "
                         f"range {fit.vslow_trip:.3f} to {fit.vfast_trip:.3f} V")
    up, down = fit.pump_up(band, vctrl), fit.pump_down(band, vctrl)
    kdl = fit.delay_gain(band, vctrl)
    icp = 0.5 * (up + down)
    gain = loop_gain(icp * fit.pulse_gain(band), kdl, fit.cap)
    return LockPoint(fref, band, vctrl, kdl, icp, up, down, fit.cap, gain,
                     fit.clamped_delay(band), fit.clamp, fit.vfast_trip, fit.vslow_trip,
                     fit.pcmp_offset_of(band), fit)


def lock_point(workdir, header, netlist, vdd, fref, corner=None, log=print):
    """The reduced fit for the loop bench and the lock point that the logic's rule gives at fref."""
    def rule(clamped, period, offset, offset_band0):
        band = search_band(clamped, period, offset, offset_band0)
        if band is None:
            raise ModelError(f"band 0 reads slow at {fref / 1e6:.1f} MHz, so the search ends with err 01")
        return band

    corner = corner or os.environ.get("SIGNOFF_CORNER") or "unnamed"
    values, clamped = blocks.reduced(workdir, header, netlist, vdd, fref, corner, rule, log)
    for band, delay in clamped.items():
        if not values["line_vctrl"][band]:
            values["line_vctrl"][band], values["line_delay"][band] = [round(values["clamp"], 3)], [delay]
    values.update(bias_lag(Path(workdir) / "lag", header, netlist, values, fref, log))
    return choose(Fit(**values, generated="reduced fit for the loop bench"), fref)


def bias_lag(workdir, header, netlist, values, fref, log=print):
    """The lag keys of a fit, from fit_lag.sp at the lock point that the logic's rule gives at fref.

    Where the rule finds no lock point, the step is taken in the middle of the flag-free range of
    the band that the search keeps, or of band 0, so the rest of the bench can still run.
    """
    provisional = Fit(**values, **NO_LAG, generated="without the bias lag")
    middle = 0.5 * (provisional.vslow_trip + provisional.vfast_trip)
    try:
        point = choose(provisional, fref)
        band, vctrl = point.band, point.vctrl
        move = point.gain / point.kdl * (0.125 / fref)
    except ModelError as error:
        band = search_band(provisional.clamped_delay, 1.0 / fref, provisional.pcmp_offset,
                           provisional.pcmp_offset_band0) or 0
        vctrl = round(middle, 3)
        move = LAG_STEP
        log(f"# bias lag taken in band {band} at {vctrl:.3f} V, because {error}")
    # The step is the move of vctrl after a T/8 reference step, downward as it is there, because the
    # bias follows a fall of the cell current more slowly than a rise.
    step = -move if vctrl - move > provisional.vslow_trip + LAG_ROOM else move
    times, delays, points, phase, half = blocks.lag(workdir, header, netlist, fref, band, vctrl, step)
    curve = provisional.line(band, vctrl + step) - provisional.line(band, vctrl)
    found = fit_lag(times, delays, curve)
    log(f"# bias lag: band {band}, vctrl {vctrl:.4f} V stepped by {step * 1e3:+.0f} mV at {fref / 1e6:.0f} MHz, "
        f"{points} time points; line delay by edge from the seventh (ps) " + " ".join(f"{x * 1e12:.1f}" for x in delays))
    log(f"# bias lag fitted: held delay {found['held'] * 1e12:.1f} ps, settled change {found['change'] * 1e12:.2f} ps "
        f"against {curve * 1e12:.2f} ps from the tuning curve, rms residual {found['rms'] * 1e12:.2f} ps")
    log("# refclk phase step of T/8 with vctrl held, line delay change from the edge before it (ps) "
        + " ".join(f"{x * 1e12:.1f}" for x in phase))
    log("# then T/16 more, line delay change from the edge before it (ps) " + " ".join(f"{x * 1e12:.1f}" for x in half))
    found["phase_step"] = [float(x) for x in phase]
    found["phase_step_half"] = [float(x) for x in half]
    return {name: found[name] for name in LAG}


def step_response(point, fref, first, count, settle=400):
    """Model e[n] around a T/8 reference phase step from a settled loop at the lock point.

    Index 0 is the last cycle before the step and carries first (the transistors' settled e), index 1
    is the step's own cycle. Every later value is first plus the model's reaction.
    """
    if count < 3:
        raise ModelError("a step response needs at least three cycles")
    analog = Analog(point.fit, fref, vctrl=point.vctrl, band=point.band, released=True)
    for _ in range(settle):
        analog.cycle(point.band, 0, 0)
    settled = analog.error
    if abs(settled) > 0.01e-12:
        raise ModelError(f"the model has not settled at the lock point (e = {settled * 1e12:.3f} ps)")
    e = [settled]
    analog.step_phase(analog.period / TAPS)
    for _ in range(count - 1):
        analog.cycle(point.band, 0, 0)
        e.append(analog.error)
    return first + np.array(e) - settled


# BENCH

def jitter_runs(workdir, header, netlist, vdd, fit):
    """The random-jitter estimate's runs at the 500 MHz lock point of the logic's rule."""
    point = choose(fit, 5e8)
    return jitter.simulate(workdir, header, netlist, vdd, point.fref, point.band, point.vctrl)


def jitter_estimate(runs, point):
    """The estimate shaped by the model's closed loop at the lock point, with the fitted lag."""
    if (runs["band"], runs["vctrl"]) != (point.band, point.vctrl):
        raise ModelError(f"the jitter runs sit in band {runs['band']} at {runs['vctrl']:.4f} V, the lock point "
                         f"in band {point.band} at {point.vctrl:.4f} V")
    lag = point.fit.bias_lag.per_cycle(1.0 / point.fref)
    return jitter.summarise(runs, point.gain, lag, point.fit.pulse_gain(point.band))


# FIT GAP

GAP = ("fit_gap_levels_mv", "fit_gap_delay_ps", "fit_gap_pcmp_ps", "fit_gap_blind_ps", "fit_gap_cap_pct")


def fit_gap(fresh, committed):
    """How far a committed fit has drifted from a fresh one, largest change of each kind."""
    if fresh.corner != committed.corner:
        raise ModelError(f"the committed fit is of the {committed.corner} corner, the fresh one of {fresh.corner}")
    levels = max(abs(getattr(fresh, name) - getattr(committed, name))
                 for name in ("clamp", "limiter", "vfast_trip", "vslow_trip"))
    delays = max(abs(fresh.clamped_delay(band) - committed.clamped_delay(band)) for band in range(BANDS))
    return {
        "fit_gap_levels_mv": levels * 1e3,
        "fit_gap_delay_ps": delays * 1e12,
        "fit_gap_pcmp_ps": max(abs(fresh.pcmp_offset - committed.pcmp_offset),
                               abs(fresh.pcmp_offset_band0 - committed.pcmp_offset_band0)) * 1e12,
        "fit_gap_blind_ps": abs(fresh.pfd_blind - committed.pfd_blind) * 1e12,
        "fit_gap_cap_pct": abs(fresh.cap - committed.cap) / committed.cap * 100.0,
    }


def print_gap(fit, path):
    """The gap to the committed fit that the logic bench uses, or its figures left out with the reason."""
    try:
        committed = Fit.load(path)
        gap = fit_gap(fit, committed)
    except ModelError as error:
        print(f"# not printed, fit gap: {error}")
        print(f"model bench: not printed, fit gap: {error}", file=sys.stderr)
        return
    corner = spice.corners()[fit.corner]
    for name, unit in (("temp", "C"), ("vdd", "V")):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None and float(value) != float(corner[name]):
            print(f"# this run is at {name} {value} {unit} and the committed fit at the corner's own "
                  f"{corner[name]} {unit}, so the gap below holds that change too")
    print(f"# fresh fit against the committed {path}")
    for name, value in gap.items():
        print(f"{name} = {value:.4g}")


def print_fit(fit):
    print(f"clamp_v = {fit.clamp:.4f}")
    print(f"limiter_v = {fit.limiter:.4f}")
    print(f"vfast_trip_v = {fit.vfast_trip:.4f}")
    print(f"vslow_trip_v = {fit.vslow_trip:.4f}")
    print(f"pcmp_offset_ps = {fit.pcmp_offset * 1e12:.2f}")
    print(f"pcmp_offset_band0_ps = {fit.pcmp_offset_band0 * 1e12:.2f}")
    print(f"release_delay_ps = {fit.release_delay * 1e12:.1f}")
    print(f"clk_delay_ps = {fit.clk_delay * 1e12:.1f}")
    print(f"pfd_blind_ps = {fit.pfd_blind * 1e12:.1f}")
    print(f"clamp_tau_ns = {fit.clamp_tau * 1e9:.2f}")
    print(f"loop_cap_pf = {fit.cap * 1e12:.4f}")
    print(f"lag_tau_ns = {fit.lag_tau * 1e9:.3f}")
    print(f"trim_period_ns = {fit.trim_period * 1e9:.2f}")
    print(f"trim_damping = {fit.trim_damping:.3f}")
    print(f"trim_share = {fit.trim_share:.3f}")
    print("# line delay change after a T/8 refclk step, from the edge before it (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in fit.phase_step))
    print("# after a T/16 step (ps): " + " ".join(f"{x * 1e12:.1f}" for x in fit.phase_step_half))
    for band in range(BANDS):
        print(f"band{band}_clamped_ns = {fit.clamped_delay(band) * 1e9:.4f}")
        print(f"band{band}_slow_end_ns = {fit.line(band, fit.vslow_trip) * 1e9:.4f}")


def model_figures(model_fit):
    """Prints the model's figures at the fit's corner and returns the 500 MHz lock point, or None."""
    # A figure that the model cannot give (no lock, no lock point) is left out with its reason, so
    # its row fails while the other rows are still judged. Simulation failures end the bench.
    started = time.thread_time()
    missing = []

    # LOCK POINT AT 500 MHZ
    try:
        point = choose(model_fit, 5e8)
    except ModelError as error:
        point = None
        missing.append(f"500 MHz lock point: {error}")
    else:
        print(f"band_500 = {point.band}")
        print(f"vctrl_lock_500_v = {point.vctrl:.4f}")
        print(f"kdl_500_ns_per_v = {point.kdl * 1e9:.4f}")
        print(f"icp_500_ua = {point.icp * 1e6:.2f}")
        print(f"gain_500 = {point.gain:.4f}")
        lag = model_fit.bias_lag.per_cycle(2e-9)
        print(f"gain_limit_500 = {gain_limit(lag):.4f}")
        try:
            print(f"reaction_cycles_500 = {reaction_cycles(point.gain, lag):.2f}")
        except ModelError as error:
            missing.append(f"reaction_cycles_500: {error}")

    # LOCK TIME
    for fref in (4e8, 6e8):
        name = f"lock_time_{fref / 1e6:.0f}_us"
        worst, failed = lock_time(model_fit, fref)
        if worst is None:
            missing.append(f"{name}: no lock held within {RUN_LIMIT * 1e6:.0f} us (err {failed.err:02b}, "
                           f"band {failed.band}, periods {failed.periods:.2f})")
        else:
            print(f"{name} = {worst * 1e6:.4f}")

    # COLD STARTS
    results = cold_starts(model_fit)
    harmonic = [r for r in results if r[3].harmonic]
    unsettled = [r for r in results if r[3].lock_time is None and r[3].err == 0]
    for fref, force, k, outcome in harmonic[:10]:
        print(f"# harmonic: {fref / 1e6:.0f} MHz, forced band {force}, start {k}, periods {outcome.periods:.2f}")
    for fref, force, k, outcome in unsettled[:10]:
        print(f"# not settled: {fref / 1e6:.0f} MHz, forced band {force}, start {k}, periods {outcome.periods:.2f}")
    for force in (None, 0, 1, 2, 3):
        group = [r[3] for r in results if r[1] == force]
        ends = ", ".join(f"err {err:02b} {sum(o.err == err for o in group)}" for err in (1, 2, 3))
        print(f"# {'search' if force is None else f'forced band {force}'}: "
              f"{sum(o.lock_time is not None for o in group)} of {len(group)} locked, {ends}")
    print(f"harmonic_locks = {len(harmonic)}")
    print(f"cold_starts = {len(results)}")
    print(f"unsettled_starts = {len(unsettled)}")

    # BANDWIDTH
    try:
        points = gains(model_fit)
    except ModelError as error:
        missing.append(f"bw_ratio: {error}")
    else:
        worst = max(points, key=lambda p: p[3])
        lowest = min(points, key=lambda p: p[3])
        print(f"# highest loop gain {worst[3]:.4f} in band {worst[1]} at {worst[0] / 1e6:.0f} MHz, "
              f"vctrl {worst[2]:.3f} V; lowest {lowest[3]:.4f} in band {lowest[1]} at {lowest[0] / 1e6:.0f} MHz")
        print(f"gain_max = {worst[3]:.4f}")
        print(f"gain_min = {lowest[3]:.4f}")
        try:
            widest = widest_bandwidth(model_fit, points)
        except ModelError as error:
            missing.append(f"bw_ratio: {error}")
        else:
            print(f"# widest bandwidth in band {widest[2]} at {widest[1] / 1e6:.0f} MHz")
            print(f"bw_ratio = {widest[0]:.5f}")
    print(f"model_cpu_s = {time.thread_time() - started:.1f}")
    for reason in missing:
        print(f"# not printed, {reason}")
        print(f"model bench: not printed, {reason}", file=sys.stderr)

    return point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hilat.model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fit-only", action="store_true", help="fit the model and write it to --out")
    parser.add_argument("--out", help="JSON file for --fit-only")
    parser.add_argument("--fit", help="by hand only: run the model on a stored fit, with no simulation and no jitter")
    args = parser.parse_args(argv)
    if args.fit_only and not args.out:
        parser.error("--fit-only needs --out")
    if args.fit:
        try:
            model_fit = Fit.load(args.fit)
        except ModelError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        print(f"# model run on the stored fit {args.fit} ({model_fit.corner} corner); no block simulation "
              f"in this run and no random-jitter estimate")
        print_fit(model_fit)
        model_figures(model_fit)
        return 0
    corner = args.corner
    workdir = Path(args.dir or spice.ROOT / "runs" / "model" / corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    header, netlist = spice.environment(workdir, corner)
    print(f"# {corner} corner, vdd {vdd} V: model fitted in this run to block simulations of the schematic "
          f"at this corner ({header})")

    # FIT
    # The random-jitter estimate needs only the 500 MHz lock point, which the bias lag does not move,
    # so it runs beside the lag deck and then beside the model's own figures.
    started = time.process_time() + _children()
    try:
        values, timing = blocks.characterise(workdir / "fit", header, netlist, vdd, corner)
    except (spice.SimulationError, measure.MeasureError, ModelError) as error:
        print(f"model bench failed in the fit: {error}", file=sys.stderr)
        return 1
    provisional = Fit(**values, **NO_LAG, generated="without the bias lag")
    begun = time.time()
    with ThreadPoolExecutor(2) as pool:
        lag = pool.submit(bias_lag, workdir / "fit" / "lag", header, netlist, values, 5e8)
        runs = None if args.fit_only else pool.submit(jitter_runs, workdir / "jitter", header, netlist, vdd,
                                                      provisional)
        try:
            values.update(lag.result())
            timing["lag"] = time.time() - begun
            generated = (f"Generated by `{COMMAND.format(corner=corner)}` (make fits) from block simulations "
                         f"of the schematic at the {corner} corner. Do not edit.") if args.fit_only else \
                        f"fitted by the model bench at the {corner} corner"
            model_fit = Fit(**values, generated=generated)
        except (spice.SimulationError, measure.MeasureError, ModelError) as error:
            print(f"model bench failed in the fit: {error}", file=sys.stderr)
            return 1
        print_fit(model_fit)
        if args.fit_only:
            model_fit.save(args.out)
            print(f"# written to {args.out}")
            return 0
        print_gap(model_fit, str(COMMITTED).format(corner=corner))
        point = model_figures(model_fit)

        try:
            runs = runs.result()
        except (spice.SimulationError, measure.MeasureError, ModelError) as error:
            print(f"model bench failed in the random-jitter estimate: {error}", file=sys.stderr)
            return 1
        timing["jitter"] = time.time() - begun
    for name, seconds in timing.items():
        print(f"# {name} simulations {seconds:.1f} s wall")
    print(f"fit_cpu_s = {time.process_time() + _children() - started:.1f}")   # with the model's figures and the random-jitter estimate

    # RANDOM JITTER
    if point is None:
        print("model bench failed: no 500 MHz lock point for the random-jitter estimate", file=sys.stderr)
        return 1
    try:
        estimate = jitter_estimate(runs, point)
    except (measure.MeasureError, ModelError) as error:
        print(f"model bench failed in the random-jitter estimate: {error}", file=sys.stderr)
        return 1
    if "rj_ps" not in estimate:
        print("model bench failed: the random-jitter estimate returned no rj_ps", file=sys.stderr)
        return 1
    print("# random jitter below is an estimate from .noise densities and the cells' sensitivity, not a noise "
          "simulation, shaped by the model's closed loop with the fitted bias lag at the 500 MHz lock point")
    print("# parts by source, each an estimate: " + ", ".join(f"rj_{part}_ps {label}"
                                                            for part, label in jitter.LABELS.items() if part != "total"))
    for name, value in estimate.items():
        if isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool):
            print(f"{name} = {float(value):.6g}")
    return 0


def _children():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


if __name__ == "__main__":
    sys.exit(main())
