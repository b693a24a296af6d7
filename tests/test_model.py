import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from hilat.model import (
    WATCHDOG, Analog, Fit, ModelError, Sequence, agreement, bandwidth_ratio, choose, cold_start, first_order,
    near_lock, step_response,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
CLAMPED = (1.45e-9, 1.85e-9, 2.3e-9, 2.85e-9)


# FITS

def synthetic(clamped=CLAMPED, icp=200e-6, cap=2e-12, offset=-20e-12):
    """Bands whose 1/delay falls linearly from the clamp level, a flat pump and a 2 pF capacitor."""
    vctrl = np.linspace(0.175, 0.93, 151)
    delays = [(c / (1.0 - 0.7 * (0.854 - vctrl))).tolist() for c in clamped]
    pump = np.linspace(0.1, 1.1, 101)
    return Fit(corner="synthetic", vdd=1.2, line_vctrl=[vctrl.tolist()] * 4, line_delay=delays,
               pump_vctrl=pump, icp_up=np.full(pump.size, icp), icp_down=np.full(pump.size, icp), cap=cap,
               clamp=0.854, clamp_tau=4.6e-9, limiter=0.175, vfast_trip=0.8795, vslow_trip=0.3195,
               pcmp_offset=offset, release_delay=300e-12, clk_delay=132e-12, generated="test case")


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
    trace = run_sequence(synthetic(), 5e8, 700, change={300: {"fref": 6e8}})
    assert trace[299][:4] == (1, 0, 1, 0)
    assert len(edges(trace, 1, False)) == 2
    assert trace[-1][:4] == (0, 0, 1, 0)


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


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(ModelError, match="fit_nokey.json"):
        Fit.load(tmp_path / "fit_nokey.json")


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("cap"), "'cap' is missing"),
    (lambda v: v.update(cap="2p"), "'cap' is not a number"),
    (lambda v: v.update(clamp=float("nan")), "'clamp' is not finite"),
    (lambda v: v.update(icp_up=v["icp_up"][:-1]), "differ in length"),
    (lambda v: v["line_delay"][2].pop(), "band 2"),
    (lambda v: v["line_delay"][1].__setitem__(3, None), "not a number"),
    (lambda v: v.update(pcmp_offset=None), "'pcmp_offset' is empty"),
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
