"""The loop bench: delay gain and pump current at the lock point, then the whole transistor top in closed loop."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from hilat import line, measure, spice

LF_CAP = 2e-12
EDGE = 80e-12
RESET_CYCLES = 3
RELEASE_CYCLES = 8.3
SETTLE_CYCLES = 20
STEP_SETTLE_CYCLES = 20
LOCK_CYCLES = 32
WINDOW_CYCLES = 16
CODE_SETTLE_CYCLES = 8
# one step size for the whole run: a change of step moves the simulated line delay by a few ps,
# which the loop then corrects inside the measurement window as if it were a phase step
STEPS = 200
LOCK_LEVELS = (0.85, 0.35)
NAMES = ["ref0"] + [f"tap{k}" for k in range(8)] + ["vctrl", "vfast", "vslow"] \
    + [f"smp{k}" for k in range(8)] + ["clk_div", "iphase", "i(vsup)"]


class Timeline:
    """Event times of one loop run, in reference periods from t = 0."""

    def __init__(self, fref):
        self.period = 1.0 / fref
        self.reset = RESET_CYCLES
        self.release = RELEASE_CYCLES
        self.step = self.release + SETTLE_CYCLES
        self.check = self.step + STEP_SETTLE_CYCLES
        self.window = self.check + LOCK_CYCLES - WINDOW_CYCLES
        self.window_end = self.window + WINDOW_CYCLES
        self.code = self.window_end + 0.5
        self.code_window = self.code + CODE_SETTLE_CYCLES
        self.stop = self.code_window + WINDOW_CYCLES + 1

    def seconds(self, cycles):
        return cycles * self.period


# CHARACTERISATION

def characterise(workdir, header, netlist, vdd, fref):
    """Band from coarse tuning curves, then the delay gain and pump current at that band's lock point."""
    period = 1.0 / fref
    saved = line.VCTRL_STEPS
    try:
        line.VCTRL_STEPS = np.array(LOCK_LEVELS)
        coarse = line.tuning_curves(workdir / "coarse", header, netlist, vdd)
        reach = {}
        for band, (delays, fast, slow) in coarse.items():
            if np.all(np.isfinite(delays)):
                reach[band] = (delays.min(), delays.max())
        inside = [b for b, (low, high) in reach.items() if low < period < high]
        if not inside:
            raise measure.MeasureError(f"no band spans {period * 1e9:.3f} ns between {LOCK_LEVELS} V")

        # deepest inside its range, on a log scale since delay falls roughly as 1/current
        band = max(inside, key=lambda b: min(np.log(period / reach[b][0]), np.log(reach[b][1] / period)))
        delays = coarse[band][0]
        # delays rise as vctrl falls, so both arrays are taken in order of rising delay
        order = np.argsort(delays)
        vlock = float(np.interp(np.log(period), np.log(delays[order]), np.array(LOCK_LEVELS)[order]))
        line.VCTRL_STEPS = np.array([vlock + 0.04, vlock - 0.04])
        spice.run(line.deck(header, netlist, band), workdir / "gain", f"line_band{band}")
        near = line.band_curve(workdir / "gain", band, vdd)[0]
        gain = float((near[1] - near[0]) / 0.08)
    finally:
        line.VCTRL_STEPS = saved
    icp_up, icp_down, cap = pump(workdir / "pump", header, netlist, vlock, vdd)
    return band, vlock, gain, icp_up, icp_down, cap


def pump(workdir, header, netlist, vlock, vdd):
    deck = f"""hilat pump at the lock point
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vc vctrl 0 {vlock:.4f}
Xbias vctrl vbn vbp vdd 0 rbias
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
Xcp up upb dn dnb vctrl vbn vdd 0 cp
vlf lfp 0 dc 0 ac 1
Xlf lfp 0 lf
.control
op
let current = i(vc)
echo "i_idle = $&current"
alter vup dc = {vdd}
alter vupb dc = 0
op
let current = i(vc)
echo "i_up = $&current"
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let current = i(vc)
echo "i_down = $&current"
ac lin 1 1e6 1e6
let cap = abs(imag(i(vlf)))/(2*3.14159265*1e6)
echo "cap = $&cap"
.endc
.end
"""
    found = spice.run(deck, workdir, "pump")
    for name in ("i_idle", "i_up", "i_down", "cap"):
        if name not in found:
            raise spice.SimulationError(f"pump bench printed no {name}")
    return found["i_up"] - found["i_idle"], found["i_idle"] - found["i_down"], found["cap"]


# CLOSED LOOP

def reference_pwl(timeline, vdd):
    """refclk edges with 80 ps ramps, delayed by T/8 from the phase step on."""
    period = timeline.period
    points = [(0.0, 0.0)]
    for k in range(int(timeline.stop) + 1):
        shift = period / 8 if k >= timeline.step else 0.0
        rise = k * period + shift + 10e-12
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def level_pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def top_deck(header, netlist, timeline, vdd, band, code):
    root = spice.ROOT / "circuits"
    t = timeline.seconds
    ramp = 50e-12
    bits = [f"v_c{k} c{k} 0 pwl({level_pwl([(0, 0), (t(timeline.code), 0), (t(timeline.code) + ramp, vdd if k < code else 0)])})"
            for k in range(8)]
    vectors = "v(ref0) " + " ".join(f"v(tap{k})" for k in range(8)) + " v(xtop.vctrl) v(vfast) v(vslow) " \
        + " ".join(f"v(smp{k})" for k in range(8)) + " v(clk_div) v(iphase) i(vsup)"
    return f"""hilat closed loop, whole transistor top
.include {header}
.include {netlist}
.include {root / 'vcdl.spice'}
.include {root / 'wires.spice'}
.include {root / 'hilat.spice'}

* SUPPLY THROUGH 1 OHM
vsup vsupply 0 {{vdd}}
rsup vsupply vdd 1

* REFERENCE FROM 50 OHM
vref refsrc 0 pwl({reference_pwl(timeline, vdd)})
rref refsrc refclk 50

* LOGIC OUTPUTS
* the logic is not in this run, so its outputs are driven as it would drive them: band fixed, start_req released
vrst rst_n 0 pwl(0 0 {t(timeline.reset):.6e} 0 {t(timeline.reset) + ramp:.6e} {vdd})
vreq start_req 0 pwl(0 {vdd} {t(timeline.release):.6e} {vdd} {t(timeline.release) + ramp:.6e} 0)
varm arm 0 0
vb0 band0 0 {vdd if band & 1 else 0}
vb1 band1 0 {vdd if band >> 1 else 0}
{chr(10).join(bits)}

* TOP
xtop refclk rst_n start_req arm band0 band1 c0 c1 c2 c3 c4 c5 c6 c7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ref0 iphase clk_div
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 slow vfast vslow start vdd 0 hilat

* RECEIVER LOADS
{chr(10).join(f"ct{k} tap{k} 0 20f" for k in range(8))}
ciph iphase 0 20f
cdiv clk_div 0 20f

.ic v(xtop.vctrl)=0.85
.save {vectors}
.tran {timeline.period / STEPS:.4e} {t(timeline.stop):.6e} 0 {timeline.period / STEPS:.4e}
.control
set numdgt=12
run
rusage everything
wrdata loop.dat {vectors}
.endc
.end
"""


def window_edges(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


def analyse(data, timeline, vdd):
    t = data["ref0"][0]
    seconds = timeline.seconds
    ref = measure.crossings(t, data["ref0"][1], vdd / 2)
    taps = [measure.crossings(t, data[f"tap{k}"][1], vdd / 2) for k in range(8)]
    figures = {}

    # LOCK CHECK, last 32 cycles before the code change
    check_start, check_end = seconds(timeline.check - 0.5), seconds(timeline.window_end)
    ref_check = ref[ref < check_end][-(LOCK_CYCLES + 1):]
    e_check = measure.phase_errors(ref_check, taps[7])

    # WINDOW AT CODE 0
    ref_a = window_edges(ref, seconds(timeline.window), seconds(timeline.window_end))
    e_a = measure.phase_errors(ref_a, taps[7])
    ref_a_traced = ref_a[:-1]
    periods = measure.periods(ref_a_traced, taps)
    in_order_a = measure.taps_in_order(ref_a_traced, taps)
    spacing_a = measure.tap_intervals(ref_a_traced, taps)
    tap7_a = window_edges(taps[7], seconds(timeline.window), seconds(timeline.window_end))
    tap3_a = window_edges(taps[3], seconds(timeline.window), seconds(timeline.window_end))

    # WINDOW AT CODE 7
    ref_b = window_edges(ref, seconds(timeline.code_window), seconds(timeline.code_window + WINDOW_CYCLES))
    ref_b_traced = ref_b[:-1]
    in_order_b = measure.taps_in_order(ref_b_traced, taps)
    spacing_b = measure.tap_intervals(ref_b_traced, taps)
    tap3_b = window_edges(taps[3], seconds(timeline.code_window), seconds(timeline.code_window + WINDOW_CYCLES))

    # FLAGS AND LOCK-WINDOW SAMPLERS
    check = (t >= check_start) & (t <= check_end)
    flags_set = bool(np.any(data["vfast"][1][check] > vdd / 2) or np.any(data["vslow"][1][check] > vdd / 2))
    at_end = np.searchsorted(t, check_end) - 1
    samples = [int(data[f"smp{k}"][1][at_end] > vdd / 2) for k in range(8)]
    window_ok = samples[5] == 1 and samples[1] == 0

    # POWER, window at code 0
    in_a = (t >= seconds(timeline.window)) & (t < seconds(timeline.window_end))
    current = -np.trapezoid(data["i(vsup)"][1][in_a], t[in_a]) / (t[in_a][-1] - t[in_a][0])

    locked = measure.is_locked(e_check, last=LOCK_CYCLES) and 0.9 < periods < 1.1
    figures["locked"] = int(locked)
    figures["flags_clear"] = int(not flags_set and window_ok)
    figures["vmon_flags_clear"] = int(not flags_set)
    figures["lock_window_ok"] = int(window_ok)
    for k, value in enumerate(samples):
        figures[f"smp{k}"] = value
    figures["spe_ps"] = abs(measure.static_phase_error(e_a)) * 1e12
    figures["spe_signed_ps"] = measure.static_phase_error(e_a) * 1e12
    figures["dj_e_ps"] = measure.peak_to_peak(e_a) * 1e12
    figures["dj_source_ps"] = measure.edge_jitter_pp(tap7_a, timeline.period) * 1e12
    figures["dj_ps"] = max(figures["dj_e_ps"], figures["dj_source_ps"])
    figures["power_mw"] = current * vdd * 1e3
    figures["periods"] = periods
    figures["taps_in_order"] = int(in_order_a and in_order_b)
    for k in range(8):
        figures[f"spacing_c0_{k}_ps"] = spacing_a[:, k].mean() * 1e12
    for k in range(8):
        figures[f"spacing_c7_{k}_ps"] = spacing_b[:, k].mean() * 1e12
    figures["spacing_error_ps"] = max(measure.spacing_error(spacing_a, timeline.period),
                                      measure.spacing_error(spacing_b, timeline.period)) * 1e12
    phase_a = np.mean((tap3_a - timeline.period * np.round(tap3_a / timeline.period)))
    phase_b = np.mean((tap3_b - timeline.period * np.round(tap3_b / timeline.period)))
    figures["tap3_step_ps"] = (phase_b - phase_a) * 1e12
    return figures, e_check


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF") or 5e8))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, default=None, help="skip the characterisation and force a band")
    parser.add_argument("--code", type=int, default=7)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or spice.ROOT / "runs" / f"loop_{args.corner}_{args.fref / 1e6:.0f}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])
    header, netlist = spice.environment(workdir, args.corner, fref=args.fref)
    print(f"# {args.corner} corner, {args.fref / 1e6:.0f} MHz, schematic: every block of the top as transistors")

    try:
        if args.band is None:
            band, vlock, gain, icp_up, icp_down, cap = characterise(workdir, header, netlist, vdd, args.fref)
            icp = 0.5 * (icp_up + icp_down)
            print(f"band = {band}")
            print(f"vctrl_lock_v = {vlock:.4f}")
            print(f"kdl_ns_per_v = {gain * 1e9:.4f}")
            print(f"icp_up_ua = {icp_up * 1e6:.3f}")
            print(f"icp_down_ua = {icp_down * 1e6:.3f}")
            print(f"loop_cap_pf = {cap * 1e12:.4f}")
            print(f"loop_gain = {icp * gain / cap:.4f}")
        else:
            band = args.band

        timeline = Timeline(args.fref)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        wall = time.time()
        spice.run(top_deck(header, netlist, timeline, vdd, band, args.code), workdir, "loop")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        data = measure.read_wrdata(workdir / "loop.dat", NAMES)
        figures, e_check = analyse(data, timeline, vdd)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    log = (workdir / "loop.log").read_text()
    points = [line for line in log.splitlines() if line.startswith("Transient timepoints")]
    print(f"time_points = {int(points[0].split('=')[1]) if points else len(data['ref0'][0])}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"# wall time {time.time() - wall:.0f} s, last 32 phase errors (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in e_check[-32:]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
