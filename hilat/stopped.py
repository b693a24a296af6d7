"""The whole transistor top locked, with refclk stopped and then restarted.

Each point starts as the loop bench does, from the band that the logic's rule picks on the committed
fit and a preset vctrl, and a start run settles it. Two runs go on from the start run's state side by
side: one leaves out 200 ns of reference cycles and the other two cycles. Where the long stop would
take thousands of fine steps with nothing switching, its middle runs as a run of its own at a tenth
of a period, restarted from the state at its ends.
"""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilat import measure, model, spice
from hilat.analog import Fit, ModelError
from hilat.loop import (
    DECK, MODEL_SPREAD, PRESET_ERROR, SETTLING_STEPS, Run, Timeline, clock_pwl, read_state, stimulus, transient,
)

HELD_CYCLES = 12           # locked reference cycles after the start run, before the stop
PLACE_CYCLES = 8           # the last held cycles, whose tap positions are the places to come back to
LEAD_CYCLES = 10           # fine steps into a long stop, while the last edges leave the line and vctrl lands
GAP_STEPS = 10             # steps a period in the middle of a long stop
LONG_STOP = 200e-9
SHORT_STOP = 2             # cycles
RECOVERY_CYCLES = 150      # reference cycles after the restart
TOLERANCE = 10e-12         # every tap back within this of its place
STAY_CYCLES = 8            # ... and staying there to the end of the run


class Segment:
    """One transient of a stopped-reference run, in cycles from its own t = 0.

    edges lists the cycles whose rising refclk edge is given. The attributes that the loop bench's
    stimulus reads are set so that its sources, state and parameters serve here unchanged.
    """

    def __init__(self, fref, stop, edges, steps=SETTLING_STEPS, snapshot=False):
        self.period = 1.0 / fref
        self.stop = stop
        self.edges = list(edges)
        self.steps = steps
        self.snapshot = snapshot
        self.code = self.step = None

    def seconds(self, cycles):
        return cycles * self.period


def stop_cycles(fref, stop):
    """Reference edges left out: 200 ns rounded to whole cycles, or a count of cycles as given."""
    if isinstance(stop, int):
        return stop
    return int(round(stop * fref))


def segments(fref, missing, recovery=RECOVERY_CYCLES):
    """The transients of one stopped run, each named, with the cycle of the restart edge in the last.

    The held cycles come first, then the missing edges, then the restart and one edge more than the
    cycles that are analysed, because the line runs on its own after the last edge. A stop longer
    than the lead and one cycle is split so that its middle runs at a coarse step.
    """
    held = range(HELD_CYCLES)
    if missing <= LEAD_CYCLES + 1:
        restart = HELD_CYCLES + missing
        edges = list(held) + list(range(restart, restart + recovery + 1))
        return [("stopped", Segment(fref, restart + recovery + 2, edges))], restart
    lead = Segment(fref, HELD_CYCLES + LEAD_CYCLES, held, snapshot=True)
    gap = Segment(fref, missing - LEAD_CYCLES - 1, [], steps=GAP_STEPS, snapshot=True)
    after = Segment(fref, 1 + recovery + 2, range(1, 2 + recovery))
    return [("held", lead), ("gap", gap), ("restart", after)], 1


def reference_pwl(segment, vdd):
    """refclk on the segment's edges, low elsewhere, on the loop bench's grid."""
    return clock_pwl([k * segment.period + 10e-12 for k in segment.edges], vdd, segment.period)


def run_segment(workdir, header, netlist, segment, vdd, band, state, name):
    """One transient from a saved state; returns its run and, where it keeps one, the state at its end."""
    workdir.mkdir(parents=True, exist_ok=True)
    text = stimulus(segment, vdd, band, 0.0, state, reference=reference_pwl(segment, vdd))
    (workdir / "loop_stimulus.spice").write_text(text)
    spice.run(spice.fill(DECK, header, netlist), workdir, "loop")
    run = Run(workdir, name, segment, vdd)
    return run, read_state(workdir / "snapshot.raw") if segment.snapshot else None


# ANALYSIS

def recovery_cycle(distances, tolerance=TOLERANCE, stay=STAY_CYCLES):
    """The first cycle (1 for the restart edge) from which the worst tap stays within tolerance to the end.

    None when the last stay cycles are not all within it, so a run that comes back only at its very
    end does not count as recovered.
    """
    distances = measure._values("tap distances", distances)
    if np.any(distances < 0):
        raise measure.MeasureError("tap distances must be magnitudes")
    if distances.size < stay:
        raise measure.MeasureError(f"{distances.size} cycles after the restart, {stay} needed")
    outside = np.flatnonzero(distances > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if distances.size - first < stay:
        return None
    return first + 1


def tap_places(ref_edges, tap_edges):
    """Each traced ref0 edge and the delay from it to tap0 ... tap7, one row per edge."""
    starts, chain = measure._trace(ref_edges, tap_edges, wrap=False)
    return starts, chain - starts[:, None]


def sampled(t, v, times):
    return np.interp(times, t, v)


def descended_errors(starts, delays):
    """e[n] by descent: tap7's edge from ref0 edge n minus ref0 edge n+1, for a line at any delay.

    The loop bench pairs tap7 with the nearest ref0 edge, which fails once the line is half a period
    off, as it can be right after a restart.
    """
    return delays[:-1, 7] - np.diff(starts)


class Stitched:
    """The segments of one stopped run end to end on one time axis."""

    def __init__(self, runs, vdd):
        self.vdd = vdd
        offset, parts = 0.0, []
        self.starts = []
        for run in runs:
            self.starts.append(offset)
            parts.append((run, offset))
            offset += run.timeline.seconds(run.timeline.stop)
        self.t = np.concatenate([run.t + shift for run, shift in parts])
        self.ref = np.concatenate([run.ref + shift for run, shift in parts])
        self.taps = [np.concatenate([run.taps[k] + shift for run, shift in parts]) for k in range(8)]
        self.wave = {name: np.concatenate([run.data[name][1] for run, _ in parts])
                     for name in ("vctrl", "vfast", "vslow", "start") + tuple(f"smp{k}" for k in range(8))}


def analyse(runs, restart_cycle, missing, vdd, log=print, prefix=""):
    """Figures of one stopped run: lock before the stop, the stop itself, and the cycles after the restart."""
    whole = Stitched(runs, vdd)
    period = runs[0].timeline.period
    t, wave, half = whole.t, whole.wave, vdd / 2

    # BEFORE THE STOP
    held = whole.ref[whole.ref < runs[0].timeline.seconds(HELD_CYCLES)]
    if held.size != HELD_CYCLES:
        raise measure.MeasureError(f"{held.size} ref0 edges before the stop, {HELD_CYCLES} expected")
    starts, delays = tap_places(held, whole.taps)
    if starts.size != held.size:
        raise measure.MeasureError("the held cycles' edges do not all reach tap7")
    e_held = descended_errors(starts, delays)
    places = delays[-PLACE_CYCLES:].mean(axis=0)
    locked_before = measure.is_locked(e_held, last=PLACE_CYCLES)
    stop_time = held[-1]

    # THE STOP
    restart_time = whole.starts[-1] + runs[-1].timeline.seconds(restart_cycle)
    after = whole.ref[whole.ref > restart_time]
    if after.size < STAY_CYCLES + 1:
        raise measure.MeasureError(f"{after.size} ref0 edges after the restart")
    gap_seen = whole.ref[(whole.ref > stop_time) & (whole.ref < restart_time)]
    if gap_seen.size:
        raise measure.MeasureError(f"{gap_seen.size} ref0 edges inside the stop")
    running = sum(int(np.count_nonzero((edges > stop_time + 1.5 * period) & (edges < after[0])))
                  for edges in whole.taps)
    during = (t > stop_time) & (t < after[0])
    vctrl = wave["vctrl"]

    # AFTER THE RESTART
    traced, delays_after = tap_places(after, whole.taps)
    if traced.size < after.size - 1 or traced[0] != after[0]:
        raise measure.MeasureError(f"only {traced.size} of {after.size} ref0 edges after the restart reach tap7")
    traced, delays_after = traced[:after.size - 1], delays_after[:after.size - 1]
    distances = np.max(np.abs(delays_after - places), axis=1)
    cycle = recovery_cycle(distances)
    e_after = delays_after[:, 7] - np.diff(after)[:traced.size]

    figures = {
        "stopped_cycles": missing,
        "stopped_ns": missing * period * 1e9,
        "locked_before": int(locked_before),
        "line_period_before_ps": places[7] * 1e12,
        "vctrl_before_v": float(sampled(t, vctrl, stop_time)),
        "vctrl_stop_min_v": float(vctrl[during].min()),
        "vctrl_stop_max_v": float(vctrl[during].max()),
        "vctrl_restart_v": float(sampled(t, vctrl, after[0])),
        "vfast_in_stop": int(np.any(wave["vfast"][during] > half)),
        "vslow_in_stop": int(np.any(wave["vslow"][during] > half)),
        "start_in_stop": int(np.any(wave["start"][during] > half)),
        "tap_edges_in_stop": running,
        "first_line_period_ps": delays_after[0, 7] * 1e12,
        "first_e_ps": e_after[0] * 1e12,
        "first_comparison_mv": float(sampled(t, vctrl, traced[1]) - sampled(t, vctrl, traced[0])) * 1e3,
        "cycles_after_restart": traced.size,
        "recovered": int(cycle is not None),
    }
    if cycle is not None:
        figures["recovery_cycles"] = cycle
    tail = e_after[-PLACE_CYCLES:]
    figures["locked_at_end"] = int(measure.is_locked(tail, last=PLACE_CYCLES)
                                   and abs(delays_after[-1, 7] / period - 1.0) < 0.1)
    figures["line_period_end_ps"] = delays_after[-1, 7] * 1e12

    log(f"# {prefix}held cycles, e (ps): " + " ".join(f"{x * 1e12:.1f}" for x in e_held))
    log(f"# {prefix}places before the stop, ref0 to tap0 ... tap7 (ps): " + " ".join(f"{x * 1e12:.1f}" for x in places))
    log(f"# {prefix}after the restart: cycle, vctrl (V) at its ref0 edge, line period ref0 to tap7 (ps), e (ps), "
        f"vfast, vslow, smp7..smp0 before the next ref0 edge, lock window (smp5 high, smp1 low), "
        f"worst tap from its place (ps)")
    ends = after[1:traced.size + 1]
    for n in range(traced.size):
        span = (t >= traced[n]) & (t < ends[n])
        before_next = max(int(np.searchsorted(t, ends[n])) - 1, 0)
        smp = [int(wave[f"smp{k}"][before_next] > half) for k in range(8)]
        flags = [int(np.any(wave[name][span] > half)) for name in ("vfast", "vslow")]
        log(f"# {prefix}{n + 1:4d} {sampled(t, vctrl, traced[n]):.4f} {delays_after[n, 7] * 1e12:8.1f} {e_after[n] * 1e12:8.1f} "
            f"{flags[0]} {flags[1]} {''.join(str(s) for s in reversed(smp))} {int(smp[5] == 1 and smp[1] == 0)} "
            f"{distances[n] * 1e12:8.1f}")
    return figures


# RUNS

def stopped_run(workdir, header, netlist, fref, vdd, band, state, stop, recovery):
    missing = stop_cycles(fref, stop)
    plan, restart_cycle = segments(fref, missing, recovery)
    runs = []
    for name, segment in plan:
        run, state = run_segment(workdir / name, header, netlist, segment, vdd, band, state, name)
        runs.append(run)
    return runs, restart_cycle, missing


def read_runs(workdir, fref, vdd, stop, recovery):
    """The runs of a stopped run already made, for analysis alone."""
    missing = stop_cycles(fref, stop)
    plan, restart_cycle = segments(fref, missing, recovery)
    return [Run(workdir / name, name, segment, vdd) for name, segment in plan], restart_cycle, missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fref", type=float, default=5e8)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--cycles", type=int, default=RECOVERY_CYCLES, help="reference cycles after the restart")
    parser.add_argument("--analyse", action="store_true", help="analyse the runs already in the folder")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or spice.ROOT / "runs" / f"stopped_{args.corner}_{args.fref / 1e6:.0f}").resolve()
    vdd = float(spice.corners()[args.corner]["vdd"])
    stops = {"long": LONG_STOP, "short": SHORT_STOP}
    print(f"# {args.corner} corner, {args.fref / 1e6:.0f} MHz, schematic: every block of the top as transistors "
          f"(benches/loop.sp)")
    wall = time.time()

    try:
        fit = Fit.load(model.COMMITTED.with_name(f"fit_{args.corner}.json"))
        point = model.choose(fit, args.fref)
    except ModelError as error:
        print(f"stopped-reference run failed: {error}", file=sys.stderr)
        return 1
    preset = point.vctrl - PRESET_ERROR / point.kdl
    print(f"# committed fit {Path(fit.source).relative_to(spice.ROOT)}")
    print(f"band = {point.band}")
    print(f"vctrl_lock_model_v = {point.vctrl:.4f}")
    print(f"loop_gain_model = {point.gain:.4f}")
    print(f"preset_vctrl_v = {preset:.4f}")
    print(f"vfast_trip_model_v = {fit.vfast_trip:.4f}")
    print(f"vslow_trip_model_v = {fit.vslow_trip:.4f}")
    for name, stop in stops.items():
        missing = stop_cycles(args.fref, stop)
        plan, _ = segments(args.fref, missing, args.cycles)
        print(f"# {name} stop: {missing} refclk edges left out after {HELD_CYCLES} held cycles, then "
              f"{args.cycles} cycles; runs " + ", ".join(f"{n} ({s.stop} cycles at T/{s.steps})" for n, s in plan))

    failed = False
    results = {}
    if args.analyse:
        for name, stop in stops.items():
            results[name] = read_runs(workdir / name, args.fref, vdd, stop, args.cycles)
    else:
        header, netlist = spice.environment(workdir, args.corner, fref=args.fref)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            start = Timeline(args.fref, point.gain, PRESET_ERROR + MODEL_SPREAD, SETTLING_STEPS, until_settled=True)
            print(f"# start run: T/{SETTLING_STEPS}, {start.stop} cycles from the preset")
            state = transient(workdir / "start", header, netlist, start, vdd, point.band, preset, "start")
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"stopped-reference start run failed: {error}", file=sys.stderr)
            return 1
        with ThreadPoolExecutor(max_workers=len(stops)) as pool:
            futures = {name: pool.submit(stopped_run, workdir / name, header, netlist, args.fref, vdd, point.band,
                                         state, stop, args.cycles) for name, stop in stops.items()}
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except (spice.SimulationError, measure.MeasureError) as error:
                    print(f"# {name} stop FAILED: {error}")
                    failed = True
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")

    for name, (runs, restart_cycle, missing) in results.items():
        try:
            figures = analyse(runs, restart_cycle, missing, vdd, prefix=f"{name}: ")
        except measure.MeasureError as error:
            print(f"# {name} stop FAILED in its analysis: {error}")
            failed = True
            continue
        for run in runs:
            print(f"time_points_{name}_{run.name} = {run.time_points}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
        if not figures["recovered"]:
            print(f"# {name} stop: the taps are not back within {TOLERANCE * 1e12:.0f} ps of their places "
                  f"for the last {STAY_CYCLES} of {args.cycles} cycles")
    print(f"# wall time {time.time() - wall:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
