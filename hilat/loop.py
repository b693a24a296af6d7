"""The loop bench: the model's lock point at this corner, then the whole transistor top in closed loop.

Every point settles at T/100 from the band that the logic's rule picks and a preset vctrl with a phase
error, holds a 16-cycle lock check once the bias ring has died out, and takes a T/8 reference phase step
followed by three time constants of the reaction. At 500 MHz, which carries the jitter rows, the settling
run holds an 8-cycle check and takes a T/16 step once the first reaction has settled. Beside it a start
run settles from the same preset and keeps the state of every node at its end, and the window run (T/200,
a 16-cycle window at interpolator code 0, then code 7 and an 8-cycle window) goes on from that state.
Each figure says which run it comes from.
"""

import argparse
import math
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilat import analog, measure, model, spice

DECK = spice.ROOT / "benches" / "loop.sp"
EDGE = 80e-12
RELEASE_CYCLES = 1
PRESET_ERROR = 15e-12      # line delay above T at the preset vctrl
MODEL_SPREAD = 15e-12      # the model's lock vctrl against the transistors', as line delay
SETTLED = 1e-12
# A run from the preset starts its lock check once a first-order decay from the preset error would be down
# to 0.01 ps, because the transistors ring with the bias lag (a period of about 10 cycles at fast and
# 600 MHz) long after that decay has reached 1 ps.
RING_SETTLED = 0.01e-12
WINDOW_CYCLES = 16
STEP_TIME_CONSTANTS = 3.0
STEP_MARGIN = 1.3
BEFORE_STEP = 4
FIRST_STEP = 1 / 8         # of the period, the model agreement's own stimulus
SECOND_STEP = 1 / 16       # of the period, once the first step's reaction has settled, at 500 MHz alone
RAMP = 50e-12
CODE = 7                   # the window run's second code, the far end of the interpolator's range
CODE_SETTLE_CYCLES = 4
CODE_WINDOW_CYCLES = 8
SETTLING_STEPS = 50        # T/50 in the stopped-reference runs
PRESET_STEPS = 100         # T/100 in every start and settling run, where T/50 left e a numerical scatter
SETTLING_TRTOL = 14        # twice ngspice's default truncation tolerance, in the settling runs alone (see its note)
WINDOW_STEPS = 200         # T/200 for the jitter rows at 500 MHz
OP_FAILED = ("Transient op failed", "operating point could not be simulated")
OP_SHUNT = 1e12           # ohm on every node, only where no operating point is found without it
SHORT_CHECK_CYCLES = 8     # the 500 MHz settling run's lock check, beside the window run's 16 cycles
STEP_CHANGE_ERROR = 3e-12  # e after a restart at T/200, where the line delay moves by a few ps with the step
# Nodes that a restart leaves to the operating point: those that a source drives, and the taps of the
# resistor ladders in rbias, the clamp and vmon (l1, l2, ...), where only the kit's r3_cmc resistors meet,
# so KLU holds no diagonal element for an .ic there.
SOURCE_NODES = {"vsupply", "refsrc", "rst_n", "start_req", "arm", "band0", "band1"} | {f"c{k}" for k in range(8)}
LADDER_NODE = re.compile(r"\.l\d+$")
NAMES = ["ref0"] + [f"tap{k}" for k in range(8)] + ["vctrl", "vfast", "vslow"] \
    + [f"smp{k}" for k in range(8)] + ["clk_div", "iphase", "start", "i(vsup)"]


def has_window_run(fref):
    """The jitter rows are judged at 500 MHz alone, so only that point runs at T/200."""
    return abs(fref - 5e8) < 1e6



def has_second_step(fref):
    """The second stimulus's agreement is judged at 500 MHz alone."""
    return abs(fref - 5e8) < 1e6


class Timeline:
    """Event times of one loop run, in reference cycles from t = 0.

    The top starts released, in the band that the logic's rule picks and at a preset vctrl, and the
    detector's first comparison pairs ref0 edge 1 with tap7's edge 0. The loop settles from the preset
    and then holds lock through a 16-cycle window. A settling run ends with a T/8 reference phase step
    followed by three time constants of the model's reaction and 30 percent more, because the agreement
    is taken over three time constants of the slower of the two reactions. At 500 MHz a T/16 step and
    the same number of cycles follow. A window run then changes the interpolator code from 0 to 7 and
    holds lock through a second, 8-cycle window, because the interpolator's load on cell4 and cell5 must
    not move the taps with the code.

    A start run stops once settled, on a reference cycle's boundary, and keeps the state of every node.
    A run restarted from that state starts with refclk's next cycle and has no release.
    """

    def __init__(self, fref, gain, start_error, steps, time_constant=None, restart=False, until_settled=False,
                 second_step=False, settled=SETTLED, check_cycles=WINDOW_CYCLES, code_change=False):
        self.period = 1.0 / fref
        self.steps = steps
        self.gain = gain
        self.snapshot = until_settled
        decay = -math.log(1.0 - 7.0 * gain / 8.0)
        self.release = 0 if restart else RELEASE_CYCLES
        self.settle = math.ceil(math.log(max(abs(start_error), settled) / settled) / decay)
        self.window = self.release + self.settle
        self.window_end = self.check_end = self.window + check_cycles
        self.lock_cycles = self.check_end - self.window
        self.step = self.second_step = None
        self.code = self.code_window = self.code_window_end = None
        if until_settled:
            self.stop = self.window
        elif time_constant is None:
            # the last lock-check comparison pairs ref0 edge check_end - 1 with tap7's edge just after it
            self.stop = self.check_end + 0.5
            if code_change:
                self.code = self.check_end + 0.5
                self.code_window = self.check_end + CODE_SETTLE_CYCLES
                self.code_window_end = self.code_window + CODE_WINDOW_CYCLES
                self.stop = self.code_window_end + 0.5
        else:
            self.step = self.check_end
            self.after_step = math.ceil(STEP_MARGIN * STEP_TIME_CONSTANTS * time_constant) + 2
            self.stop = self.step + self.after_step + 1.5
            if second_step:
                self.second_step = self.step + self.after_step
                self.stop = self.second_step + self.after_step + 1.5

    def shift(self, cycle):
        """Reference phase step in force from reference cycle `cycle` on, in seconds."""
        shift = 0.0
        if self.step is not None and cycle >= self.step:
            shift += FIRST_STEP * self.period
        if self.second_step is not None and cycle >= self.second_step:
            shift += SECOND_STEP * self.period
        return shift

    def seconds(self, cycles):
        return cycles * self.period


# STIMULUS

def clock_pwl(rises, vdd, period):
    """refclk with 80 ps ramps, high for half a period from each of the given rise times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    # Write ten digits, because seven leave 0.1 ps steps after 100 ns and the edges of a 600 MHz
    # reference then move by 0.1 ps in a three-cycle pattern.
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def reference_pwl(timeline, vdd):
    """refclk edges, delayed by T/8 from the phase step on and by T/16 more from the second."""
    period = timeline.period
    rises = [k * period + timeline.shift(k) + 10e-12 for k in range(int(timeline.stop) + 2)]
    return clock_pwl(rises, vdd, period)


def stimulus(timeline, vdd, band, preset, state=None, reference=None):
    """Sources for the logic's outputs and refclk, the start state, and the run's step and length.

    The start state is the preset, or the .ic lines of a start run's last time point where given.
    reference, where given, is refclk's PWL in place of the timeline's own edges.
    """
    t = timeline.seconds
    lines = [
        "* generated by hilat/loop.py for one loop run",
        f"vref refsrc 0 pwl({reference or reference_pwl(timeline, vdd)})",
        f"vrst rst_n 0 {vdd}",
    ]
    if state is None:
        lines += [
            "* PRESET",
            "* The start flops hold start with stage1 already set, so start falls on the first clk edge and the",
            "* detector pairs as after a release. The clamp's bias and mirror gates start off, because with them",
            "* on the clamp moved vctrl by 14 mV before that edge (typical corner).",
            f".ic v(xtop.vctrl)={preset:.5f} v(xtop.xcl.xf1.net5)={vdd} v(xtop.xcl.xf2.net5)=0",
            f".ic v(xtop.xcl.nbias)=0 v(xtop.xcl.ca)={vdd} v(xtop.xcl.cb)={vdd} v(xtop.xcl.cc)=0",
        ]
    else:
        lines += ["* STATE AT THE END OF THE START RUN"] + state
    lines += [
        "vreq start_req 0 0",
        "varm arm 0 0",
        f"vb0 band0 0 {vdd if band & 1 else 0}",
        f"vb1 band1 0 {vdd if band >> 1 else 0}",
    ]
    for k in range(8):
        if timeline.code is None or k >= CODE:
            lines.append(f"vc{k} c{k} 0 0")
        else:
            code_time = t(timeline.code)
            lines.append(f"vc{k} c{k} 0 pwl(0 0 {code_time:.6e} 0 {code_time + RAMP:.6e} {vdd})")
    if timeline.steps < WINDOW_STEPS:
        lines.append(f".options trtol={SETTLING_TRTOL}")
    lines += [
        f".csparam tstep={timeline.period / timeline.steps:.5e}",
        f".csparam tstop={t(timeline.stop):.6e}",
        f".csparam snapshot={int(timeline.snapshot)}",
    ]
    return "\n".join(lines) + "\n"


def read_state(path):
    """.ic lines for every circuit node at the last time point of a binary raw file, which is then deleted."""
    path = Path(path)
    try:
        raw = path.read_bytes()
        head, _, body = raw.partition(b"Binary:\n")
        lines = head.decode().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        last = np.frombuffer(body, dtype=np.float64).reshape(points, count)[-1]
    except (OSError, StopIteration, ValueError, IndexError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"cannot read the start run's state from {path}: {error}") from None
    # the file holds every node at every point, far more than the run folder needs to keep
    path.unlink()
    state = []
    for name, value in zip(names[1:], last[1:]):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in SOURCE_NODES or LADDER_NODE.search(node):
            continue
        state.append(f".ic v({node})={value:.9g}")
    if not state:
        raise measure.MeasureError(f"{path} holds no node voltage")
    return state


# ANALYSIS

def window_edges(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


def row_limit(name, key):
    """A limit of a spec row, from the locked limits or the project's own rows."""
    for path in (spice.LIMITS, spice.ROOT / "signoff" / "hilat.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("name") == name and key in row:
                    return float(row[key])
    raise measure.MeasureError(f"no spec row {name} with a {key} in the signoff files")


def model_errors(point, fref, first, count, steps, settle=400):
    """Model e[n] from a settled loop at the lock point, with reference phase steps by index.

    Index 0 is the last cycle before the first step and carries first (the transistors' settled e).
    steps maps an index to a step in seconds, taken just before the cycle that gives that index,
    so the index is the step's own cycle. Every value is first plus the model's reaction.
    """
    if count < 3:
        raise analog.ModelError("a step response needs at least three cycles")
    loop = analog.Analog(point.fit, fref, vctrl=point.vctrl, band=point.band, released=True)
    for _ in range(settle):
        loop.cycle(point.band, 0, 0)
    settled = loop.error
    if abs(settled) > 0.01e-12:
        raise analog.ModelError(f"the model has not settled at the lock point (e = {settled * 1e12:.3f} ps)")
    e = [settled]
    for index in range(1, count):
        if index in steps:
            loop.step_phase(steps[index])
        loop.cycle(point.band, 0, 0)
        e.append(loop.error)
    return first + np.array(e) - settled


def reactions(e, step_index):
    """e after the step's own cycle, relative to its mean over the cycles before the step."""
    e = np.asarray(e, dtype=float)
    if not 1 <= step_index < e.size - 1:
        raise analog.ModelError(f"step index {step_index} leaves no cycle before or after the step")
    return e[step_index + 1:] - e[:step_index].mean()


def first_reaction(e_model, e_transistor, step_index):
    """The model's first reaction after the step's own cycle over the transistors'."""
    model_first = reactions(e_model, step_index)[0]
    transistor_first = reactions(e_transistor, step_index)[0]
    if transistor_first == 0.0:
        raise analog.ModelError("the transistors' first reaction is zero")
    return float(model_first / transistor_first)


def noise_share(e_settled, allowance):
    """e's peak to peak over settled cycles, in percent of a figure's allowance in the same unit."""
    if not allowance > 0.0:
        raise measure.MeasureError(f"an allowance of {allowance} leaves no room for noise")
    return 100.0 * measure.peak_to_peak(e_settled) / allowance


class Points:
    """Time points and analysis time of one run, from its log."""

    def __init__(self, workdir, name):
        self.name = name
        log = (workdir / "loop.log").read_text().splitlines()
        points = [line for line in log if line.startswith("Transient timepoints")]
        seconds = [line for line in log if line.strip().startswith("Transient analysis time")]
        if not points or not seconds:
            raise measure.MeasureError(f"{workdir / 'loop.log'} gives no time points or analysis time")
        self.time_points = int(points[0].split("=")[1])
        self.analysis_s = float(seconds[0].split("=")[1])


class Run(Points):
    """One transient of the top: its waveforms, edges and the figures that every run gives."""

    def __init__(self, workdir, name, timeline, vdd):
        super().__init__(workdir, name)
        self.timeline, self.vdd = timeline, vdd
        data = measure.read_wrdata(workdir / "loop.dat", NAMES)
        self.data = data
        self.t = data["ref0"][0]
        self.ref = measure.crossings(self.t, data["ref0"][1], vdd / 2)
        self.taps = [measure.crossings(self.t, data[f"tap{k}"][1], vdd / 2) for k in range(8)]

    def lock_check(self):
        """Lock, the count of periods, flags, samplers and tap order over the lock check."""
        tl, seconds, data, vdd = self.timeline, self.timeline.seconds, self.data, self.vdd
        t = self.t
        check_end = seconds(tl.check_end)
        ref_check = self.ref[self.ref < check_end][-(tl.lock_cycles + 1):]
        e_check = measure.phase_errors(ref_check, self.taps[7])
        ref_a = window_edges(self.ref, seconds(tl.window), seconds(tl.window_end))[:-1]
        periods = measure.periods(ref_a, self.taps)
        in_order = measure.taps_in_order(ref_a, self.taps)
        locked_code = True
        end = check_end
        if tl.code is not None:
            end = seconds(tl.code_window_end)
            ref_b = window_edges(self.ref, seconds(tl.code_window), end)
            in_order = in_order and measure.taps_in_order(ref_b[:-1], self.taps)
            e_code = measure.phase_errors(ref_b, self.taps[7])
            locked_code = measure.is_locked(e_code, last=e_code.size)
        check = (t >= seconds(tl.window)) & (t <= end)
        flags_set = bool(np.any(data["vfast"][1][check] > vdd / 2) or np.any(data["vslow"][1][check] > vdd / 2))
        at_end = np.searchsorted(t, check_end) - 1
        samples = [int(data[f"smp{k}"][1][at_end] > vdd / 2) for k in range(8)]
        window_ok = samples[5] == 1 and samples[1] == 0
        start_low = bool(np.all(data["start"][1][check] < vdd / 2))
        locked = measure.is_locked(e_check, last=tl.lock_cycles) and locked_code and 0.9 < periods < 1.1 \
            and start_low
        self.e_check = e_check
        figures = {
            "locked": int(locked),
            "flags_clear": int(not flags_set and window_ok),
            "vmon_flags_clear": int(not flags_set),
            "lock_window_ok": int(window_ok),
            "periods": periods,
            "taps_in_order": int(in_order),
        }
        figures.update({f"smp{k}": value for k, value in enumerate(samples)})
        return figures

    def window(self):
        """Static phase error, jitter and power in the 16-cycle window at code 0, tap spacing at both codes."""
        tl, seconds, vdd, t = self.timeline, self.timeline.seconds, self.vdd, self.t
        start, end = seconds(tl.window), seconds(tl.window_end)
        ref_a = window_edges(self.ref, start, end)
        e_a = measure.phase_errors(ref_a, self.taps[7])
        spacing_a = measure.tap_intervals(ref_a[:-1], self.taps)
        tap7_a = window_edges(self.taps[7], start, end)
        in_a = (t >= start) & (t < end)
        current = -np.trapezoid(self.data["i(vsup)"][1][in_a], t[in_a]) / (t[in_a][-1] - t[in_a][0])
        figures = {
            "spe_ps": abs(measure.static_phase_error(e_a)) * 1e12,
            "spe_signed_ps": measure.static_phase_error(e_a) * 1e12,
            "dj_e_ps": measure.peak_to_peak(e_a) * 1e12,
            "dj_source_ps": measure.edge_jitter_pp(tap7_a, tl.period) * 1e12,
            "power_mw": current * vdd * 1e3,
        }
        figures["dj_ps"] = max(figures["dj_e_ps"], figures["dj_source_ps"])
        figures.update({f"spacing_c0_{k}_ps": spacing_a[:, k].mean() * 1e12 for k in range(8)})
        error = measure.spacing_error(spacing_a, tl.period)
        if tl.code is not None:
            ref_b = window_edges(self.ref, seconds(tl.code_window), seconds(tl.code_window_end))
            spacing_b = measure.tap_intervals(ref_b[:-1], self.taps)
            figures.update({f"spacing_c7_{k}_ps": spacing_b[:, k].mean() * 1e12 for k in range(8)})
            error = max(error, measure.spacing_error(spacing_b, tl.period))
            tap3_a = window_edges(self.taps[3], start, end)
            tap3_b = window_edges(self.taps[3], seconds(tl.code_window), seconds(tl.code_window_end))
            phase_a = np.mean(tap3_a - tl.period * np.round(tap3_a / tl.period))
            phase_b = np.mean(tap3_b - tl.period * np.round(tap3_b / tl.period))
            figures["tap3_step_ps"] = (phase_b - phase_a) * 1e12
        figures["spacing_error_ps"] = error * 1e12
        return figures

    def step_errors(self):
        """e from a few settled cycles before the phase step to the end of the run."""
        ref_step = self.ref[self.ref > self.timeline.seconds(self.timeline.step - BEFORE_STEP - 1.5)]
        return measure.phase_errors(ref_step, self.taps[7])


def transient(workdir, header, netlist, timeline, vdd, band, preset, name, state=None, log=print):
    """One run of the top in its own folder; a start run returns the state at its end instead."""
    workdir.mkdir(parents=True, exist_ok=True)
    text = stimulus(timeline, vdd, band, preset, state)
    (workdir / "loop_stimulus.spice").write_text(text)
    try:
        spice.run(spice.fill(DECK, header, netlist), workdir, "loop")
    except spice.SimulationError as error:
        found = (workdir / "loop.log").read_text()
        if state and "KLU mode cannot create" in found:
            raise spice.SimulationError(f"{workdir / 'loop.log'}: an .ic of the start run's state lands on a node "
                                        f"that KLU holds no diagonal element for; leave it out in read_state") from error
        if not any(sign in found for sign in OP_FAILED):
            raise
        # At slow process and -40 C no stepping finds the top's operating point. A shunt of 1 Tohm on every
        # node lets dynamic gmin stepping complete, and moves vctrl by under 1 pA against a 250 uA pump.
        log(f"# {name}: no operating point, so the run is repeated with .options rshunt={OP_SHUNT:g}")
        (workdir / "loop_failed_op.log").write_text(found)
        (workdir / "loop_stimulus.spice").write_text(text + f".options rshunt={OP_SHUNT:g}\n")
        spice.run(spice.fill(DECK, header, netlist), workdir, "loop")
    if timeline.snapshot:
        return read_state(workdir / "snapshot.raw")
    return Run(workdir, name, timeline, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF") or 5e8))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    workdir = Path(args.dir or spice.ROOT / "runs" / f"loop_{args.corner}_{args.fref / 1e6:.0f}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])
    header, netlist = spice.environment(workdir, args.corner, fref=args.fref)
    print(f"# {args.corner} corner, {args.fref / 1e6:.0f} MHz, schematic: every block of the top as transistors")
    wall = time.time()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    try:
        # MODEL AT THIS CORNER
        point = model.lock_point(workdir / "fit", header, netlist, vdd, args.fref)
        print(f"band = {point.band}")
        print(f"vctrl_lock_v = {point.vctrl:.4f}")
        print(f"kdl_ns_per_v = {point.kdl * 1e9:.4f}")
        print(f"icp_ua = {point.icp * 1e6:.3f}")
        print(f"pulse_gain = {point.fit.pulse_gain(point.band):.4f}")
        print(f"loop_cap_pf = {point.cap * 1e12:.4f}")
        print(f"loop_gain = {point.gain:.4f}")
        print(f"headroom_fast_mv = {(point.vfast_trip - point.vctrl) * 1e3:.1f}")
        print(f"headroom_slow_mv = {(point.vctrl - point.vslow_trip) * 1e3:.1f}")

        # TRANSISTOR RUNS
        preset = point.vctrl - PRESET_ERROR / point.kdl
        predicted = model.step_response(point, args.fref, 0.0, 400)
        time_constant = analog.time_constant(predicted[2:])
        print(f"preset_vctrl_v = {preset:.4f}")
        print(f"# preset for a line-delay error of {PRESET_ERROR * 1e12:.0f} ps, settling planned from "
              f"{(PRESET_ERROR + MODEL_SPREAD) * 1e12:.0f} ps")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        settling = Timeline(args.fref, point.gain, PRESET_ERROR + MODEL_SPREAD, PRESET_STEPS,
                            time_constant=time_constant, second_step=has_second_step(args.fref),
                            settled=RING_SETTLED,
                            check_cycles=SHORT_CHECK_CYCLES if has_window_run(args.fref) else WINDOW_CYCLES)
        plans = [("settling", settling)]
        if has_window_run(args.fref):
            start = Timeline(args.fref, point.gain, PRESET_ERROR + MODEL_SPREAD, PRESET_STEPS, until_settled=True,
                             settled=RING_SETTLED)
            windowed = Timeline(args.fref, point.gain, STEP_CHANGE_ERROR, WINDOW_STEPS, restart=True,
                                code_change=True)
            plans += [("start", start), ("window", windowed)]
        for name, timeline in plans:
            print(f"# {name} run: T/{timeline.steps}"
                  + (f", {timeline.stop} cycles from the preset" if timeline.snapshot else
                     f", lock check from cycle {timeline.window} to {timeline.check_end}")
                  + (f", phase step at cycle {timeline.step}" if timeline.step else "")
                  + (f", second step at cycle {timeline.second_step}" if timeline.second_step else "")
                  + (f", code {CODE} at cycle {timeline.code}" if timeline.code else "")
                  + ("" if timeline.snapshot else f", {timeline.stop:.1f} cycles")
                  + (" from the start run's state" if timeline.release == 0 else ""))

        # The settling run goes from the preset beside the start run, because a restart from the start
        # run's state kicks e by about 1 ps and starts another bias ring. The window run follows the start run.
        starts = []
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(transient, workdir, header, netlist, settling, vdd, point.band, preset,
                                   "settling")]
            if has_window_run(args.fref):
                state = transient(workdir / "start", header, netlist, start, vdd, point.band, preset, "start")
                starts = [Points(workdir / "start", "start")]
                futures.append(pool.submit(transient, workdir / "window", header, netlist, windowed, vdd,
                                           point.band, preset, "window", state))
            runs = [future.result() for future in futures]
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        run_s = runs[0]
        lock_s = run_s.lock_check()
        window_s = run_s.window()
        e_step = run_s.step_errors()
        lock_w = window_w = None
        if len(runs) > 1:
            lock_w = runs[1].lock_check()
            window_w = runs[1].window()

        # MODEL AGAINST TRANSISTORS
        # Both start from the transistors' settled error and take the same steps, so only the reactions
        # are compared. Where the transistors' reaction is too slow for the run, the figure is left out
        # with its reason.
        settled = float(np.mean(e_step[:BEFORE_STEP]))
        steps = {1: FIRST_STEP * settling.period}
        if settling.second_step is not None:
            steps[1 + settling.after_step] = SECOND_STEP * settling.period
        reaction = model_errors(point, args.fref, settled, e_step.size - BEFORE_STEP + 1, steps)
        e_model = np.concatenate([np.full(BEFORE_STEP - 1, settled), reaction])
        series = {"model_error_pct": (slice(0, BEFORE_STEP + settling.after_step), "first_peak_ps")}
        if settling.second_step is not None:
            series["model_error_second_pct"] = (slice(settling.after_step, None), "second_peak_ps")
        agreement = {}
        for name, (part, peak) in series.items():
            agreement[peak] = np.abs(reactions(e_step[part], BEFORE_STEP)).max() * 1e12
            try:
                agreement[name] = analog.agreement(e_step[part], e_model[part], BEFORE_STEP)
            except analog.ModelError as error:
                print(f"# {name} not given: {error}")
        agreement["first_reaction_ps"] = reactions(e_step, BEFORE_STEP)[0] * 1e12
        agreement["first_reaction_model_ps"] = reactions(e_model, BEFORE_STEP)[0] * 1e12
        try:
            agreement["first_reaction"] = first_reaction(e_model, e_step, BEFORE_STEP)
        except analog.ModelError as error:
            print(f"# first_reaction not given: {error}")

        # NUMERICAL NOISE
        # e's spread over the lock check, where the loop holds still, against the room that each judged
        # figure of the same run leaves: the agreement rows' share of the peak reaction, the first
        # reaction's tolerance and the static phase error's limit.
        spread = {"settling": run_s.e_check}
        tolerance = min(row_limit("first_reaction", "max") - 1.0, 1.0 - row_limit("first_reaction", "min"))
        allowances = {
            "model_error_pct": ("settling", row_limit("model_agreement", "max") / 100 * agreement["first_peak_ps"]),
            "first_reaction": ("settling", tolerance * abs(agreement["first_reaction_ps"])),
        }
        if "second_peak_ps" in agreement:
            allowances["model_error_second_pct"] = (
                "settling", row_limit("model_agreement_second", "max") / 100 * agreement["second_peak_ps"])
        if len(runs) > 1:
            spread["window"] = runs[1].e_check
            allowances["spe_ps"] = ("window", row_limit("static_phase_error", "max"))
        noise = {f"noise_{name}_ps": measure.peak_to_peak(e) * 1e12 for name, e in spread.items()}
        try:
            shares = {f"noise_pct_{figure}": noise_share(spread[run_name] * 1e12, allowance)
                      for figure, (run_name, allowance) in allowances.items()}
        except measure.MeasureError as error:
            print(f"# numerical_noise_pct not given: {error}")
        else:
            noise.update(shares)
            noise["numerical_noise_pct"] = max(shares.values())
    except (spice.SimulationError, measure.MeasureError, analog.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # FIGURES
    # Lock, periods, flags and tap order hold in every run; spe, jitter, power and spacing come from
    # the window run where there is one.
    figures = {}
    for key, value in lock_s.items():
        figures[f"{key}_settling"] = value
    if lock_w:
        for key, value in lock_w.items():
            figures[f"{key}_window"] = value
    both = [lock_s] + ([lock_w] if lock_w else [])
    figures["locked"] = int(all(f["locked"] for f in both))
    figures["flags_clear"] = int(all(f["flags_clear"] for f in both))
    figures["vmon_flags_clear"] = int(all(f["vmon_flags_clear"] for f in both))
    figures["lock_window_ok"] = int(all(f["lock_window_ok"] for f in both))
    figures["taps_in_order"] = int(all(f["taps_in_order"] for f in both))
    figures["periods"] = lock_s["periods"]
    for k in range(8):
        figures[f"smp{k}"] = (lock_w or lock_s)[f"smp{k}"]
    figures.update(window_w or window_s)
    figures.update(agreement)
    figures.update(noise)
    settling_run = f"settling run (T/{settling.steps})"
    source = f"window run (T/{WINDOW_STEPS})" if window_w else settling_run
    print(f"# locked, flags_clear, taps_in_order: every run; periods, the agreement figures and first_reaction: "
          f"{settling_run}; spe, dj, power and spacing: {source}")
    for run in starts + runs:
        print(f"time_points_{run.name} = {run.time_points}")
        print(f"analysis_s_{run.name} = {run.analysis_s:.1f}")
    for run in runs:
        print(f"# {run.name} run, lock check e (ps): " + " ".join(f"{x * 1e12:.1f}" for x in run.e_check))
    print(f"time_points = {sum(run.time_points for run in starts + runs)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_fit_s = {before - started:.1f}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")
    print(f"# wall time {time.time() - wall:.0f} s")
    print("# after the step, transistors and model e (ps): "
          + " ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(e_step, e_model)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
