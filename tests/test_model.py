import cmath
import dataclasses
import json
import math
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

from hilat import fit as blocks
from hilat.measure import MeasureError
from hilat.analog import (
    BAND0_EDGE, LINE_EDGE, Analog, Fit, Lag, ModelError, agreement, bandwidth_ratio, first_order, fit_lag, gain_limit,
    gains, near_lock, pcmp_threshold, phase_step_changes, race_edge, reads_fast, stable, widest_bandwidth,
)
from hilat.model import GAP, choose, fit_gap, print_gap, step_response
from hilat.sequence import WATCHDOG, Outcome, Sequence, cold_start, lock_time, search_band

CASES = Path(__file__).parent / "cases"
PS = 1e-12
CLAMPED = (1.3e-9, 1.65e-9, 2.1e-9, 2.85e-9)
FULL = blocks.line.CYCLES  # a line level's full run


# FITS

NO_LAG = {"lag_tau": 0.0, "trim_period": 22e-9, "trim_damping": 0.2, "trim_share": 0.0, "phase_step": []}
BIAS_LAG = {"lag_tau": 1.3e-9, "trim_period": 22e-9, "trim_damping": 0.2, "trim_share": 0.4, "phase_step": []}


def synthetic(clamped=CLAMPED, icp=200e-6, cap=2e-12, offset=-20e-12, lag=NO_LAG, pulse_gain=1.0, blind=0.76e-9,
              offset_band0=-4e-12):
    """Bands whose 1/delay falls linearly from the clamp level, a flat pump and a 2 pF capacitor.

    icp is one current for every band or a current per band.
    """
    vctrl = np.linspace(0.175, 0.93, 151)
    delays = [(c / (1.0 - 0.7 * (0.854 - vctrl))).tolist() for c in clamped]
    pump = np.linspace(0.1, 1.1, 101)
    currents = [np.full(pump.size, i) for i in np.broadcast_to(icp, 4)]
    return Fit(corner="synthetic", vdd=1.2, line_vctrl=[vctrl.tolist()] * 4, line_delay=delays,
               pump_vctrl=pump, band_icp_up=currents, band_icp_down=list(currents),
               band_pulse_gain=[pulse_gain] * 4, cap=cap,
               clamp=0.854, clamp_tau=4.6e-9, limiter=0.175, vfast_trip=0.8795, vslow_trip=0.3195,
               pcmp_offset=offset, pcmp_offset_band0=offset_band0, release_delay=300e-12, clk_delay=132e-12, pfd_blind=blind, **lag,
               generated="test case")


def settle_near(fit, fref, offset, cycles, **knobs):
    """e[n] of a released loop preset a little away from its lock point in band 1."""
    point = choose(fit, fref)
    analog = Analog(fit, fref, vctrl=point.vctrl + offset, released=True, **knobs)
    errors = []
    for _ in range(cycles):
        analog.cycle(point.band, 0, 0)
        errors.append(analog.error)
    return np.array(errors), point


# LOOP DYNAMICS

def test_first_order_loop_follows_its_closed_form():
    fit = synthetic()
    e, point = settle_near(fit, 5e8, 0.004, 40, cell0_share=False)
    start = 3
    expected = first_order(e[start], point.gain, 30)
    assert point.band == 1 and 0.1 < point.gain < 0.2
    assert np.allclose(e[start:start + 30], expected, rtol=0.02, atol=0.01 * PS)
    assert abs(e[start]) > 2 * PS


def test_lock_point_takes_the_pump_of_its_band():
    flat = choose(synthetic(), 5e8)
    point = choose(synthetic(icp=(360e-6, 240e-6, 180e-6, 150e-6)), 5e8)
    assert point.band == flat.band == 1
    assert point.icp == pytest.approx(240e-6)
    assert point.gain == pytest.approx(1.2 * flat.gain)


def test_pump_pulses_use_the_current_of_the_band():
    e_flat, _ = settle_near(synthetic(), 5e8, 0.004, 30, cell0_share=False)
    e_other, _ = settle_near(synthetic(icp=(400e-6, 200e-6, 100e-6, 50e-6)), 5e8, 0.004, 30, cell0_share=False)
    e_scaled, point = settle_near(synthetic(icp=(200e-6, 300e-6, 200e-6, 200e-6)), 5e8, 0.004, 30,
                                  cell0_share=False)
    assert np.allclose(e_other, e_flat, rtol=0, atol=1e-3 * PS)
    expected = first_order(e_scaled[3], point.gain, 20)
    assert np.allclose(e_scaled[3:23], expected, rtol=0.02, atol=0.01 * PS)
    assert abs(e_scaled[10]) < abs(e_flat[10])


def test_cell0_share_adds_the_second_term():
    fit = synthetic()
    e, point = settle_near(fit, 5e8, 0.004, 40)
    start = 3
    expected = near_lock(e[start - 1], e[start], point.gain, 30)
    assert np.allclose(e[start:start + 30], expected, rtol=0.02, atol=0.01 * PS)
    # the slower root sits near 1 - g, not at the plain first-order 1 - 7g/8
    ratio = e[start + 20] / e[start + 19]
    assert ratio == pytest.approx(1 - point.gain, abs=0.01)


def test_step_reaction_starts_at_seven_eighths_of_g():
    fit = synthetic()
    point = choose(fit, 5e8)
    period = 2e-9
    e = step_response(point, 5e8, -13 * PS, 12)
    assert e[0] == pytest.approx(-13 * PS)
    assert e[1] == pytest.approx(-13 * PS - period / 8, abs=0.05 * PS)
    assert (e[2] + 13 * PS) / (period / 8) == pytest.approx(7 * point.gain / 8, rel=0.03)


def test_loop_gain_doubles_with_half_the_capacitor():
    assert choose(synthetic(cap=1e-12), 5e8).gain == pytest.approx(2 * choose(synthetic(), 5e8).gain, rel=1e-6)


def test_bandwidth_of_a_first_order_loop():
    for gain in (0.05, 0.16, 0.3, 0.8):
        pole = 1.0 - gain
        expected = math.acos((1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)) / (2 * math.pi)
        assert bandwidth_ratio(gain, cell0=False) == pytest.approx(expected, rel=1e-5)


def test_bandwidth_with_cell0_share():
    # small g: the slower root is near 1 - g, so the bandwidth is near g / 2 pi
    assert bandwidth_ratio(0.02) == pytest.approx(0.02 / (2 * math.pi), rel=0.03)
    assert bandwidth_ratio(0.32) > 1.8 * bandwidth_ratio(0.16)
    with pytest.raises(ModelError):
        bandwidth_ratio(0.0)


# BIAS LAG

PERIOD = 2e-9


def test_lag_step_of_its_two_parts():
    fast = Lag(1e-9, 22e-9, 0.2, 0.0)
    t = np.array([0.5e-9, 1e-9, 2e-9, 4e-9])
    assert np.allclose(fast.step(t), 1 - (1 + t / 1e-9) * np.exp(-t / 1e-9), atol=1e-9)

    # a fast path far quicker than the trim loop leaves a damped second-order step
    trim = Lag(1e-12, 20e-9, 0.25, 1.0)
    omega = 2 * math.pi / 20e-9
    turning = omega * math.sqrt(1 - 0.25 ** 2)
    t = np.array([5e-9, 10e-9, 15e-9, 30e-9])
    expected = 1 - np.exp(-0.25 * omega * t) * (np.cos(turning * t) + 0.25 / math.sqrt(1 - 0.25 ** 2) * np.sin(turning * t))
    assert np.allclose(trim.step(t), expected, atol=2e-3)
    assert trim.step([-1e-9])[0] == 0.0


def test_first_reaction_with_a_lag_by_hand():
    # tau = T/2 and no trim share: the taps read the double pole half a period after the pump
    # pulse, cell0 a whole period after it
    lag = Lag(PERIOD / 2, 22e-9, 0.2, 0.0).per_cycle(PERIOD)
    e = near_lock(0.0, 0.0, 0.2, 4, lag, step=1.0)
    assert e[0] == -1.0
    assert e[1] == pytest.approx(0.2 * ((1 - 2 / math.e) - (1 - 3 / math.e ** 2) / 8), rel=1e-6)
    assert near_lock(0.0, 0.0, 0.2, 4, step=1.0)[1] == pytest.approx(0.2 * 7 / 8, rel=1e-9)


def test_recurrence_with_lag_follows_the_event_model():
    fit = synthetic(lag=BIAS_LAG)
    point = choose(fit, 5e8)
    analog = Analog(fit, 5e8, vctrl=point.vctrl, released=True)
    for _ in range(400):
        analog.cycle(point.band, 0, 0)
    settled = analog.error
    step = PERIOD / 64
    analog.step_phase(step)
    event = []
    for _ in range(40):
        analog.cycle(point.band, 0, 0)
        event.append(analog.error - settled)

    expected = near_lock(0.0, 0.0, point.gain, 40, fit.bias_lag.per_cycle(PERIOD), step=step)
    peak = np.abs(expected[1:]).max()
    assert 0.1 < point.gain < 0.2
    assert np.abs(np.array(event) - expected).max() < 0.03 * peak
    plain = near_lock(0.0, 0.0, point.gain, 40, step=step)
    assert np.abs(plain[1:] - expected[1:]).max() > 0.3 * peak


def test_recurrence_with_lag_keeps_the_two_error_start():
    lag = Lag(1.3e-9, 22e-9, 0.2, 0.4).per_cycle(PERIOD)
    e = near_lock(3 * PS, 2 * PS, 0.16, 200, lag)
    assert e[0] == pytest.approx(2 * PS, abs=1e-18)
    assert abs(e[-1]) < 1e-3 * PS


def test_bandwidth_with_a_lag_by_hand():
    tau, gain = PERIOD / 2, 0.2
    q, s = math.exp(-PERIOD / tau), PERIOD / tau
    half, s_half = math.exp(-PERIOD / (2 * tau)), PERIOD / (2 * tau)

    def cancelled(omega):
        w = cmath.exp(-1j * omega)
        first = (1 - q) * w / (1 - q * w)
        second = (s * q * w * first + (1 - q - s * q) * w) / (1 - q * w)
        taps = 1 - half * (s_half + 1) + half * (s_half * first + second)
        reach = taps + second * (1 - 1 / w) / 8
        return abs(gain * w * reach / (1 - w + gain * w * reach))

    low = 1e-4
    while cancelled(low) > math.sqrt(0.5):
        low += 1e-3
    low, high = low - 1e-3, low
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if cancelled(middle) > math.sqrt(0.5) else (low, middle)

    lag = Lag(tau, 22e-9, 0.2, 0.0).per_cycle(PERIOD)
    assert bandwidth_ratio(gain, lag=lag) == pytest.approx(low / (2 * math.pi), rel=1e-5)
    assert abs(bandwidth_ratio(gain, lag=lag) / bandwidth_ratio(gain) - 1) > 0.1


def test_bandwidth_without_lag_is_unchanged_by_a_vanishing_lag():
    lag = Lag(1e-15, 22e-9, 0.2, 0.0).per_cycle(PERIOD)
    assert bandwidth_ratio(0.16, lag=lag) == pytest.approx(bandwidth_ratio(0.16), rel=1e-4)


def test_lag_lowers_the_stable_gain():
    lag = Lag(1.3e-9, 22e-9, 0.2, 0.4).per_cycle(PERIOD)
    limit = gain_limit(lag)
    assert stable(0.16, lag) and not stable(1.2 * limit, lag)
    assert 0.2 < limit < gain_limit(None)
    with pytest.raises(ModelError, match="unstable"):
        bandwidth_ratio(1.2 * limit, lag=lag)


def known_run(change=80e-12, ring=4e-12):
    """Line delays around a step, from a known lag, with the trim loop still ringing before it."""
    lag = Lag(1.3e-9, 22e-9, 0.2, 0.4)
    t = (np.arange(-14, 16) + 0.43) * PERIOD
    omega = 2 * math.pi / 22e-9
    turning = omega * math.sqrt(1 - 0.2 ** 2)
    free = ring * np.exp(-0.2 * omega * t) * np.cos(turning * t + 1.0)
    return t, 2.03e-9 + free + change * lag.step(t)


def test_fit_of_a_known_lag():
    t, delays = known_run()
    found = fit_lag(t, delays, 74e-12)
    assert found["lag_tau"] == pytest.approx(1.3e-9, rel=0.03)
    assert found["trim_period"] == pytest.approx(22e-9, rel=0.02)
    assert found["trim_damping"] == pytest.approx(0.2, rel=0.05)
    assert found["trim_share"] == pytest.approx(0.4, rel=0.03)
    assert found["change"] == pytest.approx(80e-12, rel=0.01)
    assert found["rms"] < 0.05e-12


def test_fit_of_a_lag_rejects_bad_runs():
    t, delays = known_run()
    with pytest.raises(ModelError):
        fit_lag(t[:-1], delays, 74e-12)
    with pytest.raises(ModelError):
        fit_lag(t, np.where(np.arange(t.size) == 20, np.nan, delays), 74e-12)
    with pytest.raises(ModelError):
        fit_lag(t[t > 0], delays[t > 0], 74e-12)
    with pytest.raises(ModelError):
        fit_lag(t, delays, 0.0)


def write_pairs(path, step_time, starts, delays, step=-0.04, vctrl=0.6):
    """A lag_pairs file: vctrl and nine cell pairs that cross zero upward at known edge times."""
    rises = [np.array([s + k * d / 8 for s, d in zip(starts, delays)]) for k in range(9)]
    grid = np.unique(np.concatenate([np.linspace(0, starts[-1] + 2 * PERIOD, 4001), *rises,
                                     [step_time - 10e-12, step_time + 10e-12]]))
    columns = [np.interp(grid, [0, step_time - 10e-12, step_time + 10e-12, grid[-1]], [vctrl, vctrl, vctrl + step, vctrl + step])]
    for edges in rises:
        # a triangle through zero at every rise and half a period later
        knots = np.sort(np.concatenate([edges, edges + PERIOD / 2, edges + PERIOD / 4, edges + 3 * PERIOD / 4]))
        levels = np.tile([0.0, 1.0, 0.0, -1.0], edges.size)
        columns.append(np.interp(grid, knots, levels, left=-1.0, right=-1.0))
    lines = [" ".join(f"{t:.15e} {v:.15e}" for v in values for t in [time])
             for time, values in zip(grid, np.array(columns).T)]
    path.write_text("\n".join(lines) + "\n")


def test_lag_run_is_read_edge_by_edge(tmp_path):
    starts = 0.3e-9 + PERIOD * np.arange(60)
    starts[40:] += PERIOD / 8
    starts[50:] += PERIOD / 16
    delays = 2.03e-9 + 1e-12 * np.arange(60)
    delays[39:43] += np.array([7.0, 10.0, -11.0, -3.0]) * PS
    delays[49:53] += np.array([4.0, 6.0, -5.0, -2.0]) * PS
    step_time = starts[24] + 0.2e-9
    write_pairs(tmp_path / "lag_pairs", step_time, starts, delays)
    with mock.patch.object(blocks, "run_deck", return_value={"time_points": 1234}):
        middles, found, points, phase, half = blocks.lag(tmp_path, None, None, 5e8, 3, 0.6, -0.04)
    assert points == 1234
    assert np.allclose(found, delays[blocks.LAG_SKIP:39], atol=1e-15)
    assert np.allclose(middles, (starts + delays / 2 - step_time)[blocks.LAG_SKIP:39], atol=1e-14)
    # both steps are read from the held delay before the first, the mean of edges 36 to 38, 2.067 ns
    expected = np.array([9.0, 13.0, -7.0, 2.0, 6.0, 7.0]) * PS
    assert np.allclose(phase, expected, atol=1e-15)
    expected_half = np.array([16.0, 19.0, 9.0, 13.0, 16.0, 17.0]) * PS
    assert np.allclose(half, expected_half, atol=1e-15)


def test_lag_run_without_the_second_phase_step_fails(tmp_path):
    starts = 0.3e-9 + PERIOD * np.arange(52)
    starts[40:] += PERIOD / 8
    write_pairs(tmp_path / "lag_pairs", starts[24] + 0.2e-9, starts, np.full(52, 2.03e-9))
    with mock.patch.object(blocks, "run_deck", return_value={"time_points": 1}):
        with pytest.raises(blocks.FitError, match="from the second on"):
            blocks.lag(tmp_path, None, None, 5e8, 3, 0.6, -0.04)


def test_short_line_runs_rerun_a_level_they_did_not_reach(tmp_path):
    calls = []

    def tuning(workdir, header, netlist, vdd, levels, bands, fref=blocks.LINE_DRIVE, cycles=FULL):
        calls.append((Path(workdir), list(levels), cycles))
        if cycles < FULL:
            return {bands[0]: np.array([np.nan, 1.5e-9, 1.4e-9])}
        return {bands[0]: np.array([2.9e-9])}

    logged = []
    with mock.patch.object(blocks, "tuning", side_effect=tuning):
        delays = blocks.short_tuning(tmp_path, None, None, 1.2, [0.2, 0.3, 0.4], 3, 3.8, logged.append)
    assert np.allclose(delays, [2.9e-9, 1.5e-9, 1.4e-9])
    assert calls == [(tmp_path, [0.2, 0.3, 0.4], 3.8), (tmp_path / "full", [0.2], FULL)]
    assert "0.200" in logged[0]


def test_short_line_runs_keep_a_level_that_passes_nowhere(tmp_path):
    def tuning(workdir, header, netlist, vdd, levels, bands, fref=blocks.LINE_DRIVE, cycles=FULL):
        return {bands[0]: np.full(len(levels), np.nan) if cycles < FULL else np.array([np.nan])}

    with mock.patch.object(blocks, "tuning", side_effect=tuning):
        delays = blocks.short_tuning(tmp_path, None, None, 1.2, [0.2], 0, 3.4, lambda text: None)
    assert np.isnan(delays).all()


def test_phase_step_moves_the_edges_in_flight():
    fit = synthetic(lag=dict(NO_LAG, phase_step=[5 * PS, 8 * PS, -6 * PS]))
    plain = synthetic()
    responses = []
    for model_fit in (fit, plain):
        analog = Analog(model_fit, 5e8, vctrl=model_fit.lock_vctrl(2, PERIOD), band=2, released=True)
        for _ in range(300):
            analog.cycle(2, 0, 0)
        analog.step_phase(PERIOD / 8)
        errors = []
        for _ in range(4):
            analog.cycle(2, 0, 0)
            errors.append(analog.error)
        responses.append(np.array(errors))
    # the step's own cycle carries the edge in flight, the next two the launches after it
    assert responses[0][0] - responses[1][0] == pytest.approx(5 * PS, abs=0.5 * PS)
    assert responses[0][1] - responses[1][1] == pytest.approx(8 * PS, abs=2 * PS)


def step_errors(model_fit, step, cycles=4):
    analog = Analog(model_fit, 5e8, vctrl=model_fit.lock_vctrl(2, PERIOD), band=2, released=True)
    for _ in range(300):
        analog.cycle(2, 0, 0)
    analog.step_phase(step)
    errors = []
    for _ in range(cycles):
        analog.cycle(2, 0, 0)
        errors.append(analog.error)
    return np.array(errors)


@pytest.mark.parametrize("share", [1.0, 0.5, 0.0, -0.5])
def test_phase_step_correction_scales_with_the_step(share):
    fit = synthetic(lag=dict(NO_LAG, phase_step=[5 * PS, 8 * PS, -6 * PS]))
    plain = synthetic()
    step = share * PERIOD / 8
    moved = step_errors(fit, step) - step_errors(plain, step)
    # the edge in flight in the step's own cycle, then the first launch after it
    assert moved[0] == pytest.approx(share * 5 * PS, abs=0.5 * PS)
    assert moved[1] == pytest.approx(share * 8 * PS, abs=2 * PS)
    if share == 0.0:
        assert np.abs(moved).max() == 0.0


def test_second_phase_step_adds_to_changes_still_due():
    fit = synthetic(lag=dict(NO_LAG, phase_step=[5 * PS, 8 * PS, -6 * PS]))
    analog = Analog(fit, 5e8, vctrl=fit.lock_vctrl(2, PERIOD), band=2, released=True)
    for _ in range(300):
        analog.cycle(2, 0, 0)
    analog.phase_extra = [1 * PS, 2 * PS, 3 * PS, 4 * PS]
    analog.step_phase(PERIOD / 16)
    assert analog.phase_extra == pytest.approx([5 * PS, -1 * PS, 3 * PS, 4 * PS])


TWO_POINT = dict(NO_LAG, phase_step=[6 * PS, 13 * PS, -11 * PS], phase_step_half=[4 * PS, 7 * PS, -7 * PS])


@pytest.mark.parametrize("step, expected", [
    (0.0, [0.0, 0.0, 0.0]),
    (PERIOD / 8, [6.0, 13.0, -11.0]),
    (PERIOD / 16, [4.0, 7.0, -7.0]),
    (PERIOD / 32, [2.0, 3.5, -3.5]),
    (3 * PERIOD / 32, [5.0, 10.0, -9.0]),
    (PERIOD / 4, [10.0, 25.0, -19.0]),
    (-PERIOD / 16, [-4.0, -7.0, 7.0]),
])
def test_phase_step_changes_follow_the_two_fitted_steps(step, expected):
    fit = synthetic(lag=TWO_POINT)
    assert phase_step_changes(fit, step, PERIOD) == pytest.approx(np.array(expected) * PS, abs=1e-18)


def test_phase_step_changes_without_the_small_step_are_linear():
    fit = synthetic(lag=dict(NO_LAG, phase_step=[6 * PS, 13 * PS, -11 * PS]))
    assert fit.phase_step_half == pytest.approx([3 * PS, 6.5 * PS, -5.5 * PS])
    assert phase_step_changes(fit, PERIOD / 16, PERIOD) == pytest.approx([3 * PS, 6.5 * PS, -5.5 * PS])
    assert phase_step_changes(fit, PERIOD / 4, PERIOD) == pytest.approx([12 * PS, 26 * PS, -22 * PS])


def test_small_phase_step_moves_the_edges_by_its_own_changes():
    moved = step_errors(synthetic(lag=TWO_POINT), PERIOD / 16) - step_errors(synthetic(), PERIOD / 16)
    assert moved[0] == pytest.approx(4 * PS, abs=0.5 * PS)
    assert moved[1] == pytest.approx(7 * PS, abs=2 * PS)


def test_fit_without_the_small_step_changes_loads_as_linear(tmp_path):
    values = synthetic(lag=dict(NO_LAG, phase_step=[6 * PS, 13 * PS])).to_dict()
    values.pop("phase_step_half")
    again = Fit.load(write(tmp_path / "fit_old.json", values))
    assert again.phase_step_half == pytest.approx([3 * PS, 6.5 * PS])


def test_small_step_changes_must_match_the_edges(tmp_path):
    values = synthetic(lag=TWO_POINT).to_dict()
    values["phase_step_half"].pop()
    with pytest.raises(ModelError, match="phase_step_half holds 2 edges and phase_step 3"):
        Fit.load(write(tmp_path / "fit_bad.json", values))


def test_lag_run_without_a_step_or_a_file_fails(tmp_path):
    starts = 0.3e-9 + PERIOD * np.arange(50)
    write_pairs(tmp_path / "lag_pairs", starts[24], starts, np.full(50, 2.03e-9), step=0.0)
    with mock.patch.object(blocks, "run_deck", return_value={"time_points": 1}):
        with pytest.raises(blocks.FitError, match="crosses half its step"):
            blocks.lag(tmp_path, None, None, 5e8, 3, 0.6, -0.04)
        with pytest.raises(MeasureError):
            blocks.lag(tmp_path / "missing", None, None, 5e8, 3, 0.6, -0.04)


# BAND SEARCH

def test_pcmp_turns_at_eight_ninths_of_the_period():
    # 2 ns and an offset of -9 ps put the turn at 8/9 of 1.991 ns, 1.76978 ns
    assert pcmp_threshold(2e-9, -9 * PS) == pytest.approx(1.76978e-9, abs=0.01 * PS)
    assert reads_fast(1.769e-9, 2e-9, -9 * PS)
    assert not reads_fast(1.771e-9, 2e-9, -9 * PS)
    assert reads_fast(1.777e-9, 2e-9, 0.0)
    assert not reads_fast(1.779e-9, 2e-9, 0.0)


def test_pcmp_turns_at_the_period_in_band_0():
    assert race_edge(0) == BAND0_EDGE == 1.0
    assert race_edge(1) == race_edge(3) == LINE_EDGE
    assert pcmp_threshold(2e-9, -9 * PS, race_edge(0)) == pytest.approx(1.991e-9, abs=0.01 * PS)
    assert reads_fast(1.990e-9, 2e-9, -9 * PS, race_edge(0))
    assert not reads_fast(1.992e-9, 2e-9, -9 * PS, race_edge(0))
    assert reads_fast(2.004e-9, 2e-9, 5 * PS, race_edge(0))
    assert not reads_fast(2.006e-9, 2e-9, 5 * PS, race_edge(0))


@pytest.mark.parametrize("band1, band2, expected", [
    (1.769e-9, 1.771e-9, 1),
    (1.771e-9, 1.9e-9, 0),
    (1.5e-9, 1.769e-9, 2),
])
def test_search_keeps_the_slowest_band_inside_eight_ninths(band1, band2, expected):
    clamped = {0: 1.3e-9, 1: band1, 2: band2, 3: 2.6e-9}
    assert search_band(clamped.get, 2e-9, -9 * PS, 0.0) == expected


@pytest.mark.parametrize("band0, offset_band0, expected", [
    (1.771e-9, 0.0, 0),
    (1.995e-9, 0.0, 0),
    (1.995e-9, -6 * PS, None),
    (2.003e-9, 4 * PS, 0),
    (2.005e-9, 4 * PS, None),
])
def test_band_0_is_kept_while_tap7_leads_the_period(band0, offset_band0, expected):
    # bands 1 to 3 read slow, so band 0 alone decides, raced at T with its own offset
    clamped = {0: band0, 1: 2.0e-9, 2: 2.3e-9, 3: 2.6e-9}
    assert search_band(clamped.get, 2e-9, -9 * PS, offset_band0) == expected


def test_band_0s_offset_does_not_move_the_other_bands():
    clamped = {0: 1.3e-9, 1: 1.771e-9, 2: 1.9e-9, 3: 2.6e-9}
    assert search_band(clamped.get, 2e-9, -9 * PS, 1e-9) == 0
    assert search_band(clamped.get, 2e-9, 1 * PS, -1e-9) == 1


@pytest.mark.parametrize("clamped, slow", [(1.769e-9, False), (1.771e-9, True)])
def test_analog_pcmp_uses_the_same_rule(clamped, slow):
    fit = synthetic(clamped=(1.3e-9, clamped, 2.3e-9, 2.85e-9), offset=-9 * PS)
    analog = Analog(fit, 5e8)
    for _ in range(8):
        analog.cycle(1, 1, 0)
    samples = [analog.cycle(1, 1, 1) for _ in range(3)]
    assert samples[0].slow
    assert samples[1].slow == slow and samples[2].slow == slow


@pytest.mark.parametrize("clamped, slow", [(1.993e-9, False), (1.997e-9, True)])
def test_analog_pcmp_races_tap7_in_band_0(clamped, slow):
    fit = synthetic(clamped=(clamped, 2.2e-9, 2.5e-9, 2.85e-9), offset=-9 * PS, offset_band0=-5 * PS)
    analog = Analog(fit, 5e8)
    for _ in range(8):
        analog.cycle(0, 1, 0)
    samples = [analog.cycle(0, 1, 1) for _ in range(3)]
    assert samples[0].slow
    assert samples[1].slow == slow and samples[2].slow == slow


# DETECTOR BLIND TIME

def net_pulse(blind, late, cycles=20):
    """Net up time a cycle of a released loop whose line is late by `late`, with a pump too weak to move it."""
    fit = synthetic(icp=1e-9, blind=blind)
    band = 2 if late < 0.8e-9 else 3
    analog = Analog(fit, 5e8, vctrl=fit.lock_vctrl(band, PERIOD + late), band=band, released=True,
                    cell0_share=False)
    for _ in range(5):
        analog.cycle(band, 0, 0)
    start = analog.vctrl
    for _ in range(cycles):
        analog.cycle(band, 0, 0)
    return (analog.vctrl - start) * fit.cap / (1e-9 * cycles)


@pytest.mark.parametrize("blind, late, pulse", [
    # tap7's next edge comes inside the blind time after ref0 closed the down pulse, so it is lost
    # and ref0 pairs with the one after: up for the lateness
    (0.76e-9, 0.70e-9, 0.70e-9),
    (0.76e-9, 0.50e-9, 0.50e-9),
    # outside it the down pairing of the release holds: down for T minus the lateness
    (0.76e-9, 0.80e-9, -1.20e-9),
    (0.38e-9, 0.50e-9, -1.50e-9),
    (0.0, 0.50e-9, -1.50e-9),
])
def test_detector_drops_edges_in_its_blind_time(blind, late, pulse):
    # fails on a blind time counted from the early edge (never lost), halved or ignored
    assert net_pulse(blind, late) == pytest.approx(pulse, abs=1 * PS)


def test_reduced_fit_refuses_an_edge_it_cannot_judge():
    fit = dataclasses.replace(synthetic(icp=1e-9), pfd_blind=None, clamp_tau=None, limiter=None,
                              release_delay=None, clk_delay=None)
    band = 2
    analog = Analog(fit, 5e8, vctrl=fit.lock_vctrl(band, PERIOD + 0.7e-9), band=band, released=True,
                    cell0_share=False)
    with pytest.raises(ModelError, match="no blind time"):
        for _ in range(10):
            analog.cycle(band, 0, 0)


def test_reduced_fit_near_lock_runs_without_a_blind_time():
    fit = dataclasses.replace(synthetic(), pfd_blind=None, clamp_tau=None, limiter=None,
                              release_delay=None, clk_delay=None)
    e_reduced, _ = settle_near(fit, 5e8, 0.004, 40)
    e_full, _ = settle_near(synthetic(), 5e8, 0.004, 40)
    assert np.allclose(e_reduced, e_full, rtol=0, atol=1e-6 * PS)


# START-UP

def test_release_above_one_period_locks_to_a_harmonic():
    fit = synthetic()
    period = 2e-9
    assert fit.clamped_delay(3) > 1.4 * period
    analog = Analog(fit, 1 / period)
    for n in range(600):
        analog.cycle(3, int(n < 20), 0)
    assert not analog.start
    # settled with each tap7 edge on the ref0 edge two periods on, so e is one period
    assert analog.periods == pytest.approx(2.0, abs=0.01)
    assert analog.error == pytest.approx(period, abs=1 * PS)


def test_forced_slow_band_read_as_fast_counts_as_harmonic_lock():
    fit = synthetic()
    outcome = cold_start(fit, 5e8, force=3, pcmp_force=False)
    assert outcome.harmonic
    assert outcome.lock_time is None
    assert outcome.err == 0b11


def test_search_locks_on_one_period():
    fit = synthetic()
    outcome = cold_start(fit, 5e8)
    assert not outcome.harmonic and outcome.err == 0
    assert outcome.band == 1
    assert outcome.periods == pytest.approx(1.0, abs=1e-3)
    assert 0.3e-6 < outcome.lock_time < 3e-6


def test_forced_band_too_slow_ends_with_err_11():
    outcome = cold_start(synthetic(), 5e8, force=3)
    assert outcome.err == 0b11 and not outcome.harmonic


# LOGIC SEQUENCE

def run_sequence(fit, fref, count, writes=None, change=None, **knobs):
    """The model's sequence on the analog model, one clk_div edge every four reference cycles."""
    analog = Analog(fit, fref, **knobs)
    sequence = Sequence()
    trace = []
    for edge in range(count):
        if change and edge in change:
            for name, value in change[edge].items():
                setattr(analog, name, value)
        for _ in range(4):
            sample = analog.cycle(sequence.band, sequence.start_req, sequence.arm)
        if writes and edge in writes:
            sequence.write(*writes[edge])
        sequence.clock(sample)
        trace.append((sequence.band, sequence.start_req, sequence.lock, sequence.err, analog.periods))
    return trace


def edges(trace, field, rising):
    return [k for k in range(1, len(trace)) if bool(trace[k][field]) == rising and bool(trace[k - 1][field]) != rising]


def test_watchdog_ends_a_harmonic_release_with_err_11():
    trace = run_sequence(synthetic(), 5e8, 800, pcmp_force=False)
    releases, clamps = edges(trace, 1, False), edges(trace, 1, True)
    assert len(releases) == 3 and [c - r for r, c in zip(releases, clamps)] == [WATCHDOG] * 3
    assert max(t[4] for t in trace) > 1.9
    assert not edges(trace, 2, True)
    assert trace[-1][:4] == (3, 1, 0, 0b11)


def test_search_locks_well_inside_the_watchdog():
    # lockcnt 64 written on the third edge, the first that the registers take
    trace = run_sequence(synthetic(), 4e8, 400, writes={2: (2, 3)})
    (release,), (lock,) = edges(trace, 1, False), edges(trace, 2, True)
    assert 64 < lock - release < WATCHDOG - 32
    assert lock * 4 / 4e8 < 3e-6


def test_forced_band_past_vslow_ends_with_err_10():
    fit = synthetic(icp=20e-6)
    trace = run_sequence(fit, 1 / fit.line(1, fit.vslow_trip - 0.003), 600, writes={2: (0, 0x07 | 1 << 3)})
    assert edges(trace, 2, True), "the loop should lock before it reaches vslow"
    assert len(edges(trace, 1, False)) == 1
    assert trace[-1][:4] == (1, 1, 0, 0b10)


def test_searched_band_locked_while_it_creeps_past_vslow_ends_with_err_10():
    fit = dataclasses.replace(synthetic(icp=20e-6), vslow_trip=0.6)
    trace = run_sequence(fit, 1 / fit.line(3, fit.vslow_trip - 0.003), 600)
    assert edges(trace, 2, True), "the loop should lock before it reaches vslow"
    assert len(edges(trace, 1, False)) == 1
    assert trace[-1][:4] == (3, 1, 0, 0b10)


def test_flag_after_calibration_is_a_loss_and_relocks():
    # band 1 locked at 500 MHz, then a reference that band 1 can't reach
    trace = run_sequence(synthetic(), 5e8, 700, change={300: {"fref": 6.3e8}})
    assert trace[299][:4] == (1, 0, 1, 0)
    assert len(edges(trace, 1, False)) == 2
    assert trace[-1][:4] == (0, 0, 1, 0)


# WORST-CASE PICKERS

RATIOS = {0.11: 0.031, 0.25: 0.052, 0.17: 0.064}   # the lag can widen a lower gain's bandwidth most


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_widest_bandwidth_in_any_order(order):
    # fails on the narrowest taken (max as min), on the first or last point taken, or on the
    # highest gain's point taken as the widest
    points = [(4.1e8, 0, 0.5, 0.11), (5.0e8, 1, 0.5, 0.17), (6.0e8, 2, 0.5, 0.25)]
    ordered = [points[k] for k in order]
    with mock.patch("hilat.analog.bandwidth_ratio", side_effect=lambda g, lag: RATIOS[g]):
        ratio, fref, band = widest_bandwidth(synthetic(), ordered)
    assert (ratio, fref, band) == (0.064, 5.0e8, 1)


def test_widest_bandwidth_of_real_points_in_both_orders():
    fit = synthetic(lag=BIAS_LAG)
    points = [p for p in gains(fit, frequencies=np.linspace(4e8, 6e8, 9)) if p[1] in (1, 2)]
    ratios = [bandwidth_ratio(g, lag=fit.bias_lag.per_cycle(1 / f)) for f, _, _, g in points]
    assert max(ratios) > 1.05 * min(ratios)
    assert widest_bandwidth(fit, points)[0] == max(ratios)
    assert widest_bandwidth(fit, points[::-1])[0] == max(ratios)


def outcomes(times):
    return [Outcome(t, False, 0, 1, 1.0, 100) for t in times]


@pytest.mark.parametrize("times", [(1.1e-6, 2.3e-6, 1.7e-6), (2.3e-6, 1.7e-6, 1.1e-6), (1.7e-6, 1.1e-6, 2.3e-6)])
def test_lock_time_takes_the_slowest_start_in_any_order(times):
    # fails on the fastest start taken (max as min) and on the first or last start taken as the worst
    with mock.patch("hilat.sequence.cold_start", side_effect=outcomes(times)):
        worst, failed = lock_time(synthetic(), 5e8, starts=3)
    assert worst == 2.3e-6 and failed is None


@pytest.mark.parametrize("position", [0, 2])
def test_lock_time_of_a_start_that_never_locks_is_none(position):
    times = [1.1e-6, 2.3e-6, 1.7e-6]
    times[position] = None
    with mock.patch("hilat.sequence.cold_start", side_effect=outcomes(times)):
        worst, failed = lock_time(synthetic(), 5e8, starts=3)
    assert worst is None and failed.lock_time is None


# MODEL AGREEMENT

def reaction(peak, factor, cycles, before=-13 * PS):
    step = [before, before - 250 * PS]
    return np.array(step + [before + peak * factor ** n for n in range(cycles)])


def test_agreement_of_a_known_gap():
    transistor = reaction(10 * PS, 0.8, 40)
    model = transistor.copy()
    model[5] += 2 * PS
    assert agreement(transistor, model, 1) == pytest.approx(20.0, rel=1e-9)


def test_agreement_takes_its_own_baseline_for_each():
    transistor = reaction(10 * PS, 0.8, 40)
    model = reaction(10 * PS, 0.8, 40, before=0.0)
    assert agreement(transistor, model, 1) == pytest.approx(0.0, abs=1e-9)


def test_agreement_window_and_scale_in_both_orders():
    slow, fast = reaction(10 * PS, 0.85, 60), reaction(8 * PS, 0.8, 60)
    n = np.arange(math.ceil(3 / -math.log(0.85)))
    gap = np.max(np.abs(10 * 0.85 ** n - 8 * 0.8 ** n)) * PS
    assert agreement(slow, fast, 1) == pytest.approx(100 * gap / (10 * PS), rel=1e-6)
    assert agreement(fast, slow, 1) == pytest.approx(100 * gap / (8 * PS), rel=1e-6)


def test_agreement_needs_three_time_constants_of_data():
    short = reaction(10 * PS, 0.95, 30)
    with pytest.raises(ModelError):
        agreement(short, short, 1)


def test_agreement_rejects_bad_inputs():
    good = reaction(10 * PS, 0.8, 40)
    with pytest.raises(ModelError):
        agreement(good, good[:-1], 1)
    with pytest.raises(ModelError):
        agreement(good, np.where(np.arange(good.size) == 4, np.nan, good), 1)
    with pytest.raises(ModelError):
        agreement(good, good, 0)


# FIT FILES

def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_fit_round_trip(tmp_path):
    fit = synthetic()
    fit.save(tmp_path / "fit.json")
    again = Fit.load(tmp_path / "fit.json")
    assert again.clamped_delay(2) == pytest.approx(fit.clamped_delay(2))
    assert again.pcmp_offset == fit.pcmp_offset
    assert again.pcmp_offset_band0 == fit.pcmp_offset_band0


def test_fit_round_trip_keeps_the_lag(tmp_path):
    fit = synthetic(lag=BIAS_LAG)
    fit.save(tmp_path / "fit.json")
    again = Fit.load(tmp_path / "fit.json")
    assert [getattr(again, name) for name in BIAS_LAG] == list(BIAS_LAG.values())
    assert np.allclose(again.bias_lag.per_cycle(PERIOD).decay, fit.bias_lag.per_cycle(PERIOD).decay)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(ModelError, match="fit_nokey.json"):
        Fit.load(tmp_path / "fit_nokey.json")


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("cap"), "'cap' is missing"),
    (lambda v: v.update(cap="2p"), "'cap' is not a number"),
    (lambda v: v.update(clamp=float("nan")), "'clamp' is not finite"),
    (lambda v: v["band_icp_up"][1].pop(), r"band_icp_up\[1\] has 100 currents"),
    (lambda v: v["band_icp_down"].pop(), "band_icp_down must hold 4 bands"),
    (lambda v: v["band_icp_down"][3].__setitem__(7, 0.0), "not positive"),
    (lambda v: v.update(icp_up=v.pop("band_icp_up")[0], icp_down=v.pop("band_icp_down")[0]),
     "'band_icp_up' is missing .*pump currents by band.*make fits"),
    (lambda v: v["line_delay"][2].pop(), "band 2"),
    (lambda v: v["line_delay"][1].__setitem__(3, None), "not a number"),
    (lambda v: v.update(pcmp_offset=None), "'pcmp_offset' is empty"),
    (lambda v: v.pop("pcmp_offset_band0"), "'pcmp_offset_band0' is missing"),
    (lambda v: v.pop("lag_tau"), "'lag_tau' is missing .*make fits"),
    (lambda v: v.pop("trim_share"), "'trim_share' is missing"),
    (lambda v: v.update(trim_period="22n"), "'trim_period' is not a number"),
    (lambda v: v.update(lag_tau=-1e-9), "lag_tau must not be negative"),
    (lambda v: v.update(trim_damping=0.0), "must be positive"),
    (lambda v: v.update(trim_share=0.4), "needs a lag_tau"),
    (lambda v: v.update(trim_damping=None), "'trim_damping' is empty"),
    (lambda v: v.pop("pfd_blind"), "'pfd_blind' is missing .*blind time.*make fits"),
    (lambda v: v.update(pfd_blind=-1e-10), "pfd_blind must not be negative"),
    (lambda v: v.update(pfd_blind="760p"), "'pfd_blind' is not a number"),
])
def test_garbled_fit_file_fails(tmp_path, change, message):
    values = synthetic().to_dict()
    change(values)
    path = write(tmp_path / "fit_bad.json", values)
    with pytest.raises(ModelError, match=message) as error:
        Fit.load(path)
    assert "fit_bad.json" in str(error.value)


def test_fit_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "fit_text.json"
    path.write_text("corner = typical\n")
    with pytest.raises(ModelError, match="fit_text.json"):
        Fit.load(path)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_fits_load(corner):
    fit = Fit.load(CASES / f"fit_{corner}.json")
    assert fit.corner == corner
    assert f"--corner {corner} --out tests/cases/fit_{corner}.json" in fit.generated
    assert fit.vslow_trip < fit.vfast_trip
    assert all(fit.clamped_delay(band) < fit.clamped_delay(band + 1) for band in range(3))


def test_pulse_gain_scales_the_loop_gain_and_the_pump_charge():
    full, lossy = synthetic(), synthetic(pulse_gain=0.9)
    assert choose(lossy, 5e8).gain == pytest.approx(0.9 * choose(full, 5e8).gain, rel=1e-9)
    moves = []
    for model_fit in (full, lossy):
        analog = Analog(model_fit, 5e8, vctrl=0.5, band=2, released=True)
        analog.pfd = 1
        analog._integrate(100e-12)
        moves.append(analog.vctrl - 0.5)
    assert moves[1] == pytest.approx(0.9 * moves[0], rel=1e-6)


def test_pulse_gain_that_is_not_positive_fails():
    with pytest.raises(ModelError, match="band_pulse_gain"):
        synthetic(pulse_gain=-0.5)


# FIT GAP

@pytest.mark.parametrize("swap", [False, True])
def test_fit_gap_takes_the_largest_change_of_each_kind(swap):
    # fails on the smallest change taken, on a signed change, or on a gap taken in the wrong unit
    fresh = synthetic()
    first = dataclasses.replace(fresh, clamp=fresh.clamp + 1.5e-3, vslow_trip=fresh.vslow_trip - 3e-3)
    second = dataclasses.replace(fresh, clamp=fresh.clamp - 3e-3, vslow_trip=fresh.vslow_trip + 1.5e-3)
    committed = second if swap else first
    clamped = (CLAMPED[0] + 2 * PS, CLAMPED[1] - 5 * PS, *CLAMPED[2:])
    if swap:
        clamped = (CLAMPED[0] - 5 * PS, CLAMPED[1] + 2 * PS, *CLAMPED[2:])
    moved = synthetic(clamped=clamped, offset=-21.5 * PS, cap=2.1e-12, blind=0.70e-9)
    gap = fit_gap(fresh, committed)
    assert gap["fit_gap_levels_mv"] == pytest.approx(3.0, rel=1e-9)
    gap = fit_gap(fresh, moved)
    assert gap["fit_gap_delay_ps"] == pytest.approx(5.0, rel=1e-6)
    assert gap["fit_gap_pcmp_ps"] == pytest.approx(1.5, rel=1e-9)
    # band 0's offset moved by more than the others' in one order and by less in the other
    band0 = dataclasses.replace(moved, pcmp_offset_band0=fresh.pcmp_offset_band0 + (1.0 if swap else 2.5) * PS)
    assert fit_gap(fresh, band0)["fit_gap_pcmp_ps"] == pytest.approx(1.5 if swap else 2.5, rel=1e-9)
    assert gap["fit_gap_blind_ps"] == pytest.approx(60.0, rel=1e-9)
    assert gap["fit_gap_cap_pct"] == pytest.approx(100 * 0.1 / 2.1, rel=1e-9)
    assert fit_gap(fresh, fresh) == dict.fromkeys(GAP, 0.0)


def test_fit_gap_of_another_corner_fails():
    with pytest.raises(ModelError, match="corner"):
        fit_gap(synthetic(), dataclasses.replace(synthetic(), corner="nokit"))


@pytest.mark.parametrize("change", [None, lambda v: v.pop("pfd_blind")])
def test_fit_gap_without_a_committed_fit_prints_no_figure(tmp_path, capsys, change):
    path = tmp_path / "fit_synthetic.json"
    if change:
        values = synthetic().to_dict()
        change(values)
        write(path, values)
    print_gap(synthetic(), path)
    out, err = capsys.readouterr()
    assert "fit_gap_" not in "".join(line for line in out.splitlines() if not line.startswith("#"))
    assert "not printed, fit gap" in err and "fit_synthetic.json" in err
