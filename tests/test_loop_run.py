from pathlib import Path

import numpy as np
import pytest

from hilat import loop

CASES = Path(__file__).parent / "cases"
VDD = 1.2
FREF = 5e8
PERIOD = 1.0 / FREF


# WRITTEN RUN
# Trapezoid clocks on a shared time grid, written as ngspice's wrdata would, so that the loop bench reads
# a run whose static phase error, jitter, flags, samplers and supply current are known.

def clock(edges, ramp=loop.EDGE):
    """Rising crossings of vdd/2 at the given times, each high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - ramp / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + ramp, VDD), (fall, VDD), (fall + ramp, 0.0)]
    return points


def pulse(start, end, high=VDD):
    return [(0.0, 0.0), (start, 0.0), (start + 10e-12, high), (end, high), (end + 10e-12, 0.0)]


def level(value):
    return [(0.0, value)]


def write_run(folder, timeline, e=0.0, ref_wobble=0.0, tap_follows_ref=False, vfast=None, smp5=VDD,
              current=-5e-3, tap3_shift=0.0):
    count = int(timeline.stop) + 3
    cycles = np.arange(count)
    wobble = ref_wobble * np.where(cycles % 2, 0.5, -0.5)
    ref = cycles * PERIOD + 100e-12 + wobble
    error = np.broadcast_to(np.asarray(e, dtype=float), (count,))
    ideal = cycles * PERIOD + 100e-12
    # tap7 that follows the reference lands on the next ref0 edge, as the whole line's delay would carry it
    base = np.append(ref[1:], ref[-1] + PERIOD) - PERIOD if tap_follows_ref else ideal
    taps = [base + (j + 1) * PERIOD / 8 for j in range(7)] + [base + PERIOD + error]
    if timeline.code is not None:
        taps[3] = taps[3] + np.where(taps[3] > timeline.seconds(timeline.code), tap3_shift, 0.0)

    signals = {"ref0": clock(ref)}
    signals.update({f"tap{j}": clock(taps[j]) for j in range(8)})
    signals.update({"vctrl": level(0.6), "vfast": vfast or level(0.0), "vslow": level(0.0)})
    samples = {1: 0.0, 5: smp5}
    signals.update({f"smp{k}": level(samples.get(k, VDD)) for k in range(8)})
    signals.update({"clk_div": level(0.0), "iphase": level(0.0), "start": level(0.0), "i(vsup)": level(current)})

    end = timeline.seconds(timeline.stop + 2)
    grid = np.unique(np.round(np.concatenate([[t for t, _ in points] for points in signals.values()] + [[end]]), 16))
    grid = grid[grid <= end]
    columns = []
    for name in loop.NAMES:
        times, values = zip(*(signals[name] + [(end + 1e-9, signals[name][-1][1])]))
        columns += [grid, np.interp(grid, times, values)]
    np.savetxt(folder / "loop.dat", np.column_stack(columns), fmt="%.15e")
    (folder / "loop.log").write_text(f"Transient timepoints = {grid.size}\nTransient analysis time = 1.5\n")
    return loop.Run(folder, "settling", timeline, VDD)


@pytest.fixture
def timeline():
    return loop.Timeline(FREF, 0.15, loop.STEP_CHANGE_ERROR, loop.PRESET_STEPS, restart=True)


# LOCK CHECK AND WINDOW

@pytest.mark.parametrize("spe", [3e-12, -3e-12])
def test_static_phase_error_and_power_of_a_known_run(tmp_path, timeline, spe):
    run = write_run(tmp_path, timeline, e=spe)
    check = run.lock_check()
    assert check["locked"] == 1 and check["flags_clear"] == 1 and check["taps_in_order"] == 1
    assert check["periods"] == pytest.approx(1.0 + spe / PERIOD, abs=1e-6)
    figures = run.window()
    assert figures["spe_signed_ps"] == pytest.approx(spe * 1e12, abs=0.01)
    assert figures["spe_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert figures["spacing_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["dj_ps"] == pytest.approx(0.0, abs=0.01)


def test_jitter_from_the_error_when_tap7_keeps_its_grid(tmp_path, timeline):
    figures = write_run(tmp_path, timeline, ref_wobble=4e-12).window()
    assert figures["dj_e_ps"] == pytest.approx(4.0, abs=0.01)
    assert figures["dj_source_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["dj_ps"] == pytest.approx(4.0, abs=0.01)


def test_jitter_from_the_source_when_tap7_follows_the_reference(tmp_path, timeline):
    figures = write_run(tmp_path, timeline, ref_wobble=4e-12, tap_follows_ref=True).window()
    assert figures["dj_e_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["dj_source_ps"] == pytest.approx(4.0, abs=0.01)
    assert figures["dj_ps"] == pytest.approx(4.0, abs=0.01)


def test_flag_pulse_in_the_lock_check_clears_flags_clear(tmp_path, timeline):
    middle = timeline.seconds((timeline.window + timeline.check_end) / 2)
    check = write_run(tmp_path, timeline, vfast=pulse(middle, middle + 100e-12)).lock_check()
    assert check["vmon_flags_clear"] == 0 and check["flags_clear"] == 0
    assert check["locked"] == 1


def test_flag_pulse_before_the_lock_check_is_not_counted(tmp_path, timeline):
    early = timeline.seconds(timeline.window - 2)
    check = write_run(tmp_path, timeline, vfast=pulse(early, early + 100e-12)).lock_check()
    assert check["vmon_flags_clear"] == 1 and check["flags_clear"] == 1


def test_low_smp5_fails_the_lock_window(tmp_path, timeline):
    check = write_run(tmp_path, timeline, smp5=0.0).lock_check()
    assert check["smp5"] == 0 and check["lock_window_ok"] == 0 and check["flags_clear"] == 0
    assert check["vmon_flags_clear"] == 1


def test_drifting_error_is_not_locked(tmp_path, timeline):
    count = int(timeline.stop) + 3
    drift = np.arange(count) * 1e-12
    assert write_run(tmp_path, timeline, e=drift).lock_check()["locked"] == 0


def test_reference_edges_keep_the_period_after_100_ns():
    timeline = loop.Timeline(6e8, 0.16, 30e-12, loop.PRESET_STEPS, time_constant=7.9, settled=loop.RING_SETTLED)
    values = np.array(loop.reference_pwl(timeline, VDD).split(), dtype=float)
    times = values[0::2]
    rises = times[1::4][1:] - 10e-12 - timeline.shift(0)
    late = rises[rises > 100e-9]
    cycles = np.round(late / timeline.period)
    assert late.size > 3
    assert np.abs(late - cycles * timeline.period - np.array([timeline.shift(k) for k in cycles])).max() < 1e-15


# BIAS RING
# e of the fast 600 MHz settling run, with its loop gain and first reaction, replayed on the written
# run's grid. Only the count of cycles matters, so the 500 MHz period serves.

def ring_run(folder, settled):
    ring = np.loadtxt(CASES / "loop_ring_fast_600.txt") * 1e-12
    timeline = loop.Timeline(FREF, 0.2095, loop.PRESET_ERROR + loop.MODEL_SPREAD, loop.PRESET_STEPS,
                             time_constant=5.6, settled=settled)
    count = int(timeline.stop) + 3
    e = np.concatenate([ring, np.full(max(count - ring.size, 0), ring[-1])])[:count]
    return write_run(folder, timeline, e=e)


def test_lock_check_waits_for_the_bias_ring(tmp_path):
    run = ring_run(tmp_path, loop.RING_SETTLED)
    assert run.lock_check()["locked"] == 1
    assert loop.noise_share(run.e_check * 1e12, 0.1 * 12.31) < 5.0


def test_first_order_settling_leaves_the_ring_in_the_lock_check(tmp_path):
    run = ring_run(tmp_path, loop.SETTLED)
    run.lock_check()
    assert loop.noise_share(run.e_check * 1e12, 0.1 * 12.31) > 50.0


# CODE CHANGE

@pytest.fixture
def window_timeline():
    return loop.Timeline(FREF, 0.15, loop.STEP_CHANGE_ERROR, loop.WINDOW_STEPS, restart=True, code_change=True)


def test_code_change_comes_after_the_lock_check(window_timeline):
    run = window_timeline
    assert run.check_end < run.code < run.code_window < run.code_window_end < run.stop
    text = loop.stimulus(run, VDD, 1, 0.6, [".ic v(xtop.vctrl)=0.6"])
    assert "vc0 c0 0 pwl(" in text and "vc6 c6 0 pwl(" in text and "vc7 c7 0 0" in text


def test_tap3_step_and_spacing_at_code_7(tmp_path, window_timeline):
    run = write_run(tmp_path, window_timeline, tap3_shift=4e-12)
    check = run.lock_check()
    assert check["locked"] == 1 and check["taps_in_order"] == 1
    figures = run.window()
    assert figures["tap3_step_ps"] == pytest.approx(4.0, abs=0.01)
    assert figures["spacing_c7_2_ps"] == pytest.approx(PERIOD / 8 * 1e12 + 4.0, abs=0.01)
    assert figures["spacing_c0_2_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(4.0, abs=0.01)


def test_drift_in_the_code_window_is_not_locked(tmp_path, window_timeline):
    count = int(window_timeline.stop) + 3
    drift = np.where(np.arange(count) >= window_timeline.code_window, 2e-12 * np.arange(count), 0.0)
    assert write_run(tmp_path, window_timeline, e=drift).lock_check()["locked"] == 0


# OPERATING POINT

def failing_runs(failures):
    """spice.run in place of ngspice: each call writes the log of the next entry and fails where it names one."""
    calls = []

    def run(deck, workdir, name):
        calls.append((workdir / "loop_stimulus.spice").read_text())
        log = failures[len(calls) - 1]
        (workdir / f"{name}.log").write_text(log or "run ended\n")
        if log:
            raise loop.spice.SimulationError(log)
        return {}
    return run, calls


@pytest.mark.parametrize("message", loop.OP_FAILED)
def test_run_without_an_operating_point_is_repeated_with_a_shunt(tmp_path, monkeypatch, timeline, message):
    run, calls = failing_runs([f"Error: {message}\n", None])
    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.spice, "fill", lambda deck, header, netlist: "deck")
    monkeypatch.setattr(loop, "Run", lambda *args: "read")
    notes = []
    assert loop.transient(tmp_path, "header", "cells", timeline, VDD, 2, 0.6, "settling", log=notes.append) == "read"
    assert len(calls) == 2
    assert "rshunt" not in calls[0]
    assert calls[1].rstrip().endswith(f".options rshunt={loop.OP_SHUNT:g}")
    assert message in (tmp_path / "loop_failed_op.log").read_text()
    assert any("no operating point" in note for note in notes)


@pytest.mark.parametrize("failures", [["Error: singular matrix\n"], ["Error: Transient op failed\n"] * 2])
def test_run_failing_otherwise_or_twice_fails(tmp_path, monkeypatch, timeline, failures):
    run, calls = failing_runs(failures)
    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.spice, "fill", lambda deck, header, netlist: "deck")
    with pytest.raises(loop.spice.SimulationError):
        loop.transient(tmp_path, "header", "cells", timeline, VDD, 2, 0.6, "settling", log=lambda text: None)
    assert len(calls) == len(failures)
