import math

import numpy as np
import pytest

from hilat import line
from hilat.measure import MeasureError
from hilat.analog import LINE_EDGE, Fit, bandwidth_ratio, reads_fast
from hilat.sequence import search_band

NS = 1e-9
PERIOD = 2e-9
LEVELS = np.array([0.795, 0.70, 0.61, 0.52, 0.43, 0.325])
CLEAR = np.zeros(LEVELS.size, dtype=bool)


# CURVES

def band_curve(fastest, slowest, levels=LEVELS):
    """Delays whose inverse falls linearly from fastest at the first level to slowest at the last."""
    share = (levels[0] - levels) / (levels[0] - levels[-1])
    return 1.0 / (1.0 / fastest + share * (1.0 / slowest - 1.0 / fastest))


def curves_of(ranges, flags=None):
    flags = flags or {}
    return {band: (band_curve(*ranges[band]), *flags.get(band, (CLEAR, CLEAR))) for band in range(4)}


RANGES = {0: (1.30 * NS, 2.00 * NS), 1: (1.60 * NS, 2.40 * NS), 2: (1.90 * NS, 2.70 * NS), 3: (2.20 * NS, 2.90 * NS)}


# SUMMARY

def test_summary_reach_and_overlap():
    figures = line.summary(curves_of(RANGES), LEVELS)
    assert figures["f_high_mhz"] == pytest.approx(1e3 / 1.30, rel=1e-9)
    assert figures["f_low_mhz"] == pytest.approx(1e3 / 2.90, rel=1e-9)
    assert figures["overlap01_pct"] == pytest.approx((2.00 / 1.60 - 1) * 100, rel=1e-9)
    assert figures["overlap12_pct"] == pytest.approx((2.40 / 1.90 - 1) * 100, rel=1e-9)
    assert figures["overlap23_pct"] == pytest.approx((2.70 / 2.20 - 1) * 100, rel=1e-9)
    assert figures["overlap_min_pct"] == pytest.approx((2.70 / 2.20 - 1) * 100, rel=1e-9)
    assert figures["band3_tuning"] == pytest.approx(2.90 / 2.20, rel=1e-9)


@pytest.mark.parametrize("narrow", [0, 2])
def test_summary_takes_the_smallest_overlap_wherever_it_is(narrow):
    ranges = dict(RANGES)
    fastest, _ = ranges[narrow + 1]
    low, _ = ranges[narrow]
    ranges[narrow] = (low, fastest * 1.02)
    figures = line.summary(curves_of(ranges), LEVELS)
    assert figures["overlap_min_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("slowest_band", [0, 3])
def test_summary_reach_from_the_slowest_and_fastest_band_in_either_order(slowest_band):
    ranges = dict(RANGES)
    ranges[slowest_band] = (ranges[slowest_band][0], 3.10 * NS)
    ranges[3 - slowest_band] = (1.10 * NS, ranges[3 - slowest_band][1])
    figures = line.summary(curves_of(ranges), LEVELS)
    assert figures["f_low_mhz"] == pytest.approx(1e3 / 3.10, rel=1e-9)
    assert figures["f_high_mhz"] == pytest.approx(1e3 / 1.10, rel=1e-9)


def test_summary_leaves_out_flagged_levels():
    fast = CLEAR.copy()
    fast[0] = True
    slow = CLEAR.copy()
    slow[-1] = True
    figures = line.summary(curves_of(RANGES, {0: (fast, CLEAR), 3: (CLEAR, slow)}), LEVELS)
    assert figures["band0_min_ns"] == pytest.approx(band_curve(*RANGES[0])[1] / NS, rel=1e-9)
    assert figures["band3_max_ns"] == pytest.approx(band_curve(*RANGES[3])[-2] / NS, rel=1e-9)


def test_summary_fails_on_a_band_with_one_clear_level():
    fast = np.ones(LEVELS.size, dtype=bool)
    fast[2] = False
    with pytest.raises(MeasureError):
        line.summary(curves_of(RANGES, {1: (fast, CLEAR)}), LEVELS)


def test_summary_fails_on_a_garbled_curve():
    curves = curves_of(RANGES)
    curves[2] = (np.full(LEVELS.size, np.nan), CLEAR, CLEAR)
    with pytest.raises(MeasureError):
        line.summary(curves, LEVELS)


# LOCK POINT

def test_lock_point_in_the_slowest_band_whose_fastest_delay_is_below_the_period():
    band, vlock, gain = line.lock_point(curves_of(RANGES), LEVELS, PERIOD)
    assert band == 2
    delays = band_curve(*RANGES[2])
    assert np.interp(vlock, LEVELS[::-1], delays[::-1]) == pytest.approx(PERIOD, rel=1e-9)
    # the gain is the slope between the neighbouring levels placed at their midpoints
    mid = (LEVELS[1:] + LEVELS[:-1]) / 2
    slopes = np.diff(delays) / np.diff(LEVELS)
    assert gain == pytest.approx(abs(np.interp(vlock, mid[::-1], slopes[::-1])), rel=1e-9)


def test_lock_point_margin_moves_to_a_faster_band():
    band, _, _ = line.lock_point(curves_of(RANGES), LEVELS, PERIOD, margin=0.10)
    assert band == 1


def test_lock_point_fails_when_no_band_reaches_the_period():
    with pytest.raises(MeasureError):
        line.lock_point(curves_of(RANGES), LEVELS, 3.5 * NS)


# RANGE OVER TEMPERATURE AND SUPPLY

def test_range_over_picks_the_shortest_slow_end_and_longest_clamp_level():
    ends = {(-40.0, 1.14): (1.55 * NS, 3.30 * NS), (125.0, 1.26): (1.20 * NS, 2.45 * NS),
            (-40.0, 1.26): (1.62 * NS, 3.10 * NS), (125.0, 1.14): (1.30 * NS, 2.60 * NS)}
    f_low, low_at, f_high, high_at = line.range_over(ends)
    assert f_low == pytest.approx(1e3 / 2.45, rel=1e-12)
    assert low_at == (125.0, 1.26)
    assert f_high == pytest.approx(1e3 / 1.62, rel=1e-12)
    assert high_at == (-40.0, 1.26)


def test_range_over_in_the_other_order():
    ends = {(-40.0, 1.14): (1.20 * NS, 2.45 * NS), (125.0, 1.26): (1.62 * NS, 3.30 * NS)}
    f_low, low_at, f_high, high_at = line.range_over(ends)
    assert (f_low, low_at) == (pytest.approx(1e3 / 2.45), (-40.0, 1.14))
    assert (f_high, high_at) == (pytest.approx(1e3 / 1.62), (125.0, 1.26))


@pytest.mark.parametrize("bad", [(1.2e-9, float("nan")), (-1.2e-9, 2.5e-9), (1.2e-9,)])
def test_range_over_fails_on_a_garbled_end(bad):
    with pytest.raises(MeasureError):
        line.range_over({(-40.0, 1.14): (1.2e-9, 2.6e-9), (125.0, 1.26): bad})


def test_range_over_fails_with_no_condition():
    with pytest.raises(MeasureError):
        line.range_over({})


# KEPT REACH

CLAMPED = {0: 1.30 * NS, 1: 1.60 * NS, 2: 1.90 * NS, 3: 2.20 * NS}
SLOW_ENDS = {0: 2.00 * NS, 1: 2.40 * NS, 2: 2.70 * NS, 3: 2.90 * NS}


def searched(clamped, period):
    return search_band(clamped, period, 0.0, 0.0)


def band_0_with_a_lean(clamped, period):
    return 0 if reads_fast(clamped(0), period, 0.0, LINE_EDGE) else None


def test_kept_reach_top_is_band_0s_clamp_level_and_bottom_band_3s_slow_end():
    high, low = line.kept_reach(searched, CLAMPED.get, SLOW_ENDS.get)
    # band 0 is raced at T, so it is kept up to its own clamp level
    assert 1 / (1.30 * NS) - 1.001 * line.KEPT_STEP <= high < 1 / (1.30 * NS)
    assert 1 / (2.90 * NS) < low <= 1 / (2.90 * NS) + 1.001 * line.KEPT_STEP


def test_kept_reach_top_follows_a_lean_in_the_rule():
    high, _ = line.kept_reach(band_0_with_a_lean, CLAMPED.get, SLOW_ENDS.get)
    assert 8 / (9 * 1.30 * NS) - line.KEPT_STEP < high <= 8 / (9 * 1.30 * NS)


def test_kept_reach_bottom_is_cut_where_band_3_reads_slow():
    clamped = {**CLAMPED, 3: 2.70 * NS}
    slow_ends = {**SLOW_ENDS, 2: 2.50 * NS}
    high, low = line.kept_reach(searched, clamped.get, slow_ends.get)
    # band 3's cell9 edge comes 3.04 ns after ref0, past its own slow end, so band 2 must reach T
    assert 1 / (2.50 * NS) < low <= 1 / (2.50 * NS) + 1.001 * line.KEPT_STEP
    assert 1 / (1.30 * NS) - 1.001 * line.KEPT_STEP <= high < 1 / (1.30 * NS)


def test_kept_reach_fails_when_no_band_is_kept():
    with pytest.raises(MeasureError):
        line.kept_reach(lambda clamped, period: None, CLAMPED.get, SLOW_ENDS.get)


@pytest.mark.parametrize("bad", [{0: float("nan")}, {3: float("nan")}, {0: 3.0 * NS}])
def test_kept_reach_fails_on_garbled_ends(bad):
    clamped = {**CLAMPED, **{k: v for k, v in bad.items() if k == 0}}
    slow_ends = {**SLOW_ENDS, **{k: v for k, v in bad.items() if k == 3}}
    with pytest.raises(MeasureError):
        line.kept_reach(searched, clamped.get, slow_ends.get)


# LOCK BETWEEN TWO LEVELS

def test_lock_between_follows_a_linear_inverse_delay():
    # 1/d = a + b v with b = 0.5 per ns per V
    a, b = 0.1e9, 0.5e9
    levels = [0.55, 0.58]
    delays = [1.0 / (a + b * v) for v in levels]
    vlock, kdl = line.lock_between(levels, delays, PERIOD)
    assert vlock == pytest.approx((1.0 / PERIOD - a) / b, rel=1e-12)
    assert kdl == pytest.approx(b * PERIOD ** 2, rel=1e-12)
    assert line.lock_between(levels[::-1], delays[::-1], PERIOD) == pytest.approx((vlock, kdl), rel=1e-12)


def test_lock_between_fails_when_the_delay_rises_with_vctrl():
    with pytest.raises(MeasureError):
        line.lock_between([0.55, 0.58], [1.9e-9, 2.1e-9], PERIOD)


@pytest.mark.parametrize("delays", [[2.1e-9, float("nan")], [2.1e-9, 0.0]])
def test_lock_between_fails_on_a_garbled_delay(delays):
    with pytest.raises(MeasureError):
        line.lock_between([0.55, 0.58], delays, PERIOD)


# HOLD OVER TEMPERATURE

def test_hold_checks_the_picked_band_at_the_other_end():
    ranges = {(-40.0, 3): (1.95e-9, 3.1e-9), (125.0, 3): (1.9e-9, 2.1e-9),
              (-40.0, 2): (2.05e-9, 2.5e-9), (125.0, 2): (1.6e-9, 2.2e-9)}
    assert line.hold({-40.0: 3, 125.0: 3}, ranges, PERIOD) == {-40.0: 1, 125.0: 1}
    assert line.hold({-40.0: 2, 125.0: 3}, ranges, PERIOD) == {-40.0: 0, 125.0: 1}
    ranges[(-40.0, 2)] = (1.7e-9, 2.5e-9)
    ranges[(-40.0, 3)] = (2.05e-9, 3.1e-9)
    assert line.hold({-40.0: 2, 125.0: 3}, ranges, PERIOD) == {-40.0: 1, 125.0: 0}


def test_hold_fails_a_band_that_cannot_lock_at_its_own_end():
    ranges = {(-40.0, 3): (1.95e-9, 3.1e-9), (125.0, 3): (1.3e-9, 1.9e-9)}
    assert line.hold({-40.0: 3, 125.0: 3}, ranges, PERIOD) == {-40.0: 0, 125.0: 0}


def test_hold_fails_without_both_ends():
    with pytest.raises(MeasureError):
        line.hold({-40.0: 3}, {(-40.0, 3): (2.2e-9, 3.1e-9)}, PERIOD)


# TEMPERATURE ENDS

class Synthetic(line.EndPoints):
    """Range ends without ngspice: 1/delay linear in vctrl, scaled per band, temperature and supply."""

    def __init__(self, speed, flagged=()):
        super().__init__("unused", "unused", "unused")
        self.speed = speed
        self.flagged = set(flagged)
        self.runs = []
        self.need_trips([(27.0, 1.2)])

    def need_trips(self, conditions):
        for c in conditions:
            if c not in self.trips:
                self.trips[c] = (0.83, 0.30, lambda v: 400e-6 + 600e-6 * (np.asarray(v) - 0.33))

    def need(self, points):
        self.need_trips([(t, v) for t, v, _, _ in points])
        for temp, supply, band, level in points:
            volts = self.level(temp, supply, level)
            key = (temp, supply, band, volts)
            if key not in self.delays:
                self.runs.append(key)
                self.delays[key] = (self.true_delay(*key), key in self.flagged, False)

    def true_delay(self, temp, supply, band, volts):
        return 1.0 / (self.speed(temp, supply) * (0.35e9 + 0.9e9 * (volts - 0.33)) / (1.0 + 0.12 * band))


def synthetic_fit(icp=120e-6, cap=2e-12):
    vctrl = np.linspace(0.3, 0.8, 11)
    pump = np.linspace(0.1, 1.1, 21)
    currents = [np.full(pump.size, icp)] * 4
    return Fit(corner="synthetic", vdd=1.2, line_vctrl=[vctrl.tolist()] * 4,
               line_delay=[(2e-9 / (1.0 + vctrl - 0.3)).tolist()] * 4, pump_vctrl=pump,
               band_icp_up=currents, band_icp_down=list(currents), band_pulse_gain=[0.8] * 4, cap=cap,
               clamp=0.8, clamp_tau=4e-9, limiter=0.26, vfast_trip=0.83, vslow_trip=0.30, pcmp_offset=0.0,
               pcmp_offset_band0=0.0,
               release_delay=3e-10, clk_delay=1.3e-10, pfd_blind=None, lag_tau=0.0, trim_period=1e-9, trim_damping=1.0,
               trim_share=0.0, phase_step=[], generated="test case")


def flat(temp, supply):
    return 1.0


def hot_fast(temp, supply):
    return (1.0 + 0.004 * (temp - 27.0)) * (1.0 + 0.5 * (supply - 1.2))


def test_temperature_ends_without_a_temperature_coefficient():
    points = Synthetic(flat)
    figures = line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)
    # clamp level 0.80 V and slow end 0.33 V at every condition
    assert figures["f_high_temp_mhz"] == pytest.approx(1e-6 * 0.35e9 + 1e-6 * 0.9e9 * 0.47, rel=1e-9)
    assert figures["f_low_temp_mhz"] == pytest.approx(1e-6 * 0.35e9 / 1.36, rel=1e-9)
    # the kept top is band 0's clamp level, the kept bottom band 3's slow end
    kept_high = 1e-6 * (0.35e9 + 0.9e9 * 0.47)
    assert kept_high - 1.001e-6 * line.KEPT_STEP <= figures["f_high_kept_mhz"] < kept_high
    kept_low = 1e-6 * 0.35e9 / 1.36
    assert kept_low < figures["f_low_kept_mhz"] <= kept_low + 1.001e-6 * line.KEPT_STEP
    clamped = {b: points.true_delay(125.0, 1.2, b, 0.80) for b in range(4)}
    band = search_band(lambda b: clamped[b], PERIOD, 0.0, 0.0)
    assert figures["cold_band"] == figures["hot_band"] == band
    assert figures["temp_hold"] == 1
    # 1/d is linear in vctrl here, so the two-level lock point is exact
    slope = 0.9e9 / (1.0 + 0.12 * band)
    vlock = 0.33 + (1.0 / PERIOD - 0.35e9 / (1.0 + 0.12 * band)) / slope
    assert figures["hot_lock_vctrl_v"] == pytest.approx(vlock, abs=1e-9)
    assert figures["hot_kdl_ns_per_v"] == pytest.approx(slope * PERIOD ** 2 * 1e9, rel=1e-9)
    gain = 120e-6 * 0.8 * slope * PERIOD ** 2 / 2e-12
    assert figures["cold_loop_gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["cold_bw_ratio"] == pytest.approx(bandwidth_ratio(gain), rel=1e-9)


def test_temperature_ends_take_the_worst_condition_and_lose_the_hold():
    points = Synthetic(hot_fast)
    figures = line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)
    fastest = hot_fast(125.0, 1.26)
    slowest = hot_fast(-40.0, 1.14)
    assert figures["f_low_temp_mhz"] == pytest.approx(1e-6 * fastest * 0.35e9 / 1.36, rel=1e-9)
    assert figures["f_high_temp_mhz"] == pytest.approx(1e-6 * slowest * (0.35e9 + 0.9e9 * 0.47), rel=1e-9)
    kept_high = 1e-6 * slowest * (0.35e9 + 0.9e9 * 0.47)
    assert kept_high - 1.001e-6 * line.KEPT_STEP <= figures["f_high_kept_mhz"] < kept_high
    kept_low = 1e-6 * fastest * 0.35e9 / 1.36
    assert kept_low < figures["f_low_kept_mhz"] <= kept_low + 1.001e-6 * line.KEPT_STEP
    # band 3 reads fast when hot and band 0 only when cold; band 3's clamp level at -40 C is 2.40 ns,
    # so the hot lock is lost on cooling while the cold lock in band 0 holds on heating
    assert figures["hot_band"] == 3
    assert figures["cold_band"] == 0
    assert points.true_delay(-40.0, 1.2, 3, 0.80) > PERIOD
    assert points.true_delay(125.0, 1.2, 0, 0.80) < PERIOD < points.true_delay(125.0, 1.2, 0, 0.33)
    assert figures["temp_hold"] == 0


def test_temperature_ends_take_the_worst_kept_reach_in_the_other_order():
    def cold_fast(temp, supply):
        return (1.0 - 0.002 * (temp - 27.0)) * (1.0 - 0.5 * (supply - 1.2))

    points = Synthetic(cold_fast)
    figures = line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)
    fastest = cold_fast(-40.0, 1.14)
    slowest = cold_fast(125.0, 1.26)
    kept_high = 1e-6 * slowest * (0.35e9 + 0.9e9 * 0.47)
    assert kept_high - 1.001e-6 * line.KEPT_STEP <= figures["f_high_kept_mhz"] < kept_high
    kept_low = 1e-6 * fastest * 0.35e9 / 1.36
    assert kept_low < figures["f_low_kept_mhz"] <= kept_low + 1.001e-6 * line.KEPT_STEP


def test_temperature_ends_give_no_lock_point_where_the_picked_band_cannot_reach_the_period():
    # band 3 reads fast at 125 C but ends at 1.95 ns there, so the 125 C end has no lock point
    def hot_short(temp, supply):
        return 2.12 if temp > 100 else 1.0

    points = Synthetic(hot_short)
    figures = line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)
    assert points.true_delay(125.0, 1.2, 3, 0.33) < PERIOD
    assert figures["hot_band"] == 3
    assert "hot_kdl_ns_per_v" not in figures
    assert "cold_kdl_ns_per_v" in figures
    assert figures["temp_hold"] == 0


def test_temperature_ends_run_only_the_range_ends_and_the_bands_asked_for():
    points = Synthetic(flat)
    line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)
    # the corner's own condition is run here only because Synthetic has no tuning curves to add
    bands = {(t, v, b) for t, v, b, _ in points.runs if t != 27.0}
    assert {b for t, v, b in bands if v != 1.2} == {0, 1, 2, 3}
    assert all(b in (2, 3) for t, v, b in bands if v == 1.2)
    slow_ends = {b for t, v, b, level in points.runs if v != 1.2 and level == 0.33}
    assert slow_ends == {0, 3}
    levels = {level for t, v, b, level in points.runs if v != 1.2}
    assert levels == {0.80, 0.33}


def test_temperature_ends_fail_on_a_flagged_range_end():
    points = Synthetic(flat, flagged=[(125.0, 1.26, 3, 0.33)])
    with pytest.raises(MeasureError):
        line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)


def test_temperature_ends_fail_on_a_garbled_delay():
    points = Synthetic(flat)
    points.true_delay = lambda *key: math.nan
    with pytest.raises(MeasureError):
        line.temperature_ends(points, 27.0, 1.2, synthetic_fit(), PERIOD, log=lambda text: None)


# DECK OUTPUT

def test_level_files_fail_on_a_missing_level(tmp_path):
    (tmp_path / "b3_0.321").write_text("0 0\n")
    (tmp_path / "b3_garbled").write_text("0 0\n")
    assert line.level_files(tmp_path, 3, [0.321]) == [tmp_path / "b3_0.321"]
    with pytest.raises(MeasureError):
        line.level_files(tmp_path, 3, [0.321, 0.414])
