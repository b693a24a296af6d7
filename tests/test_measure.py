from pathlib import Path

import numpy as np
import pytest

from hilat.measure import (
    MeasureError, crossings, duty_cycles, edge_jitter_pp, interp_steps, is_locked, line_delays,
    mean_period, peak_to_peak, periods, phase_errors, read_wrdata, spacing_error,
    static_phase_error, tap_intervals, taps_in_order,
)

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-9
PS = 1e-12
VDD = 1.2
EXACT = 1e-16  # sampled ramps are straight, so crossings are exact to rounding


# SIGNALS

def clock(rises, falls, t, ramp=100e-12):
    """Trapezoid between 0 and VDD whose vdd/2 crossings fall exactly on the given times."""
    knots = [(t[0] - 1e-9, 0.0)]
    for time in sorted(list(rises) + list(falls)):
        start, end = (0.0, VDD) if time in rises else (VDD, 0.0)
        knots += [(time - ramp / 2, start), (time + ramp / 2, end)]
    x, y = np.array(knots).T
    return np.interp(t, x, y)


def time_grid(cycles, points=100, offset=7.3e-12):
    return offset + np.arange(cycles * points) * PERIOD / points


def ref_edges(count=40, start=0.3e-9):
    return start + np.arange(count) * PERIOD


def line(ref, cell=PERIOD / 8, skew=None):
    """Tap edges for a line of equal cells, with an optional extra delay per tap."""
    skew = np.zeros(8) if skew is None else np.asarray(skew)
    return [ref + (k + 1) * cell + skew[k] for k in range(8)]


def write_wrdata(path, t, columns):
    """One (time, value) pair per vector, in the number format that ngspice uses."""
    table = np.column_stack([array for v in columns for array in (t, v)])
    np.savetxt(path, table, fmt="% .8e", delimiter=" ")


# ERROR CLASS

def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# CROSSINGS

def test_crossings_of_trapezoid_clock():
    t = time_grid(10)
    rises = 0.5e-9 + np.arange(9) * PERIOD + np.arange(9) * 3.1 * PS
    falls = rises + 0.45 * PERIOD
    v = clock(rises, falls, t)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, "rise"), rises, rtol=0, atol=EXACT)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, "fall"), falls, rtol=0, atol=EXACT)
    np.testing.assert_allclose(crossings(t, v, VDD / 2), rises, rtol=0, atol=EXACT)


def test_crossings_follow_the_level():
    t = time_grid(4)
    rises = np.array([0.5e-9, 2.5e-9])
    v = clock(rises, rises + 1e-9, t)
    # 100 ps ramp from 0 to 1.2 V, so a quarter of the swing is 25 ps early
    np.testing.assert_allclose(crossings(t, v, 0.3, "rise"), rises - 25 * PS, rtol=0, atol=EXACT)
    np.testing.assert_allclose(crossings(t, v, 0.3, "fall"), rises + 1e-9 + 25 * PS, rtol=0, atol=EXACT)


def test_crossings_of_sampled_sine():
    frequency = 1 / PERIOD
    phase = 0.7
    t = time_grid(12, points=100)
    v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * t + phase)
    cycles = np.arange(1, 11)
    rises = (cycles - phase / (2 * np.pi)) * PERIOD
    falls = (cycles - 0.5 - phase / (2 * np.pi)) * PERIOD
    np.testing.assert_allclose(crossings(t, v, VDD / 2, "rise")[:10], rises, rtol=0, atol=0.05 * PS)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, "fall")[:10], falls, rtol=0, atol=0.05 * PS)


def test_crossings_count_a_sample_on_the_level_once():
    t = np.arange(5) * 1e-12
    v = np.array([0.0, 0.3, 0.6, 0.9, 1.2])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [2e-12], rtol=0, atol=EXACT)
    assert crossings(t, v, 0.6, "fall").size == 0


def test_crossings_alternate_when_samples_sit_on_the_level():
    t = np.arange(8) * 1e-12
    v = np.array([0.0, 0.6, 0.6, 0.3, 0.6, 1.2, 0.6, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1e-12, 4e-12], rtol=0, atol=EXACT)
    np.testing.assert_allclose(crossings(t, v, 0.6, "fall"), [2e-12, 6e-12], rtol=0, atol=EXACT)


@pytest.mark.parametrize("edge", ["both", "Rise", "rising", None])
def test_crossings_reject_unknown_edge(edge):
    t = time_grid(2)
    v = clock([0.5e-9], [1.5e-9], t)
    with pytest.raises(MeasureError):
        crossings(t, v, VDD / 2, edge)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
    ([0.0, 1e-12, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, np.inf, 0.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, 1e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-12, "x"], [0.0, 1.0, 0.0]),
    ([[0.0, 1e-12]], [[0.0, 1.0]]),
])
def test_crossings_reject_bad_waveform(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_crossings_reject_bad_level():
    with pytest.raises(MeasureError):
        crossings([0.0, 1e-12], [0.0, 1.0], np.nan)


# WRDATA FILES

def test_read_wrdata_ngspice_case():
    data = read_wrdata(CASES / "measure_rc_pulse.txt", ["in", "out"])
    t_in, v_in = data["in"]
    t_out, v_out = data["out"]
    assert np.array_equal(t_in, t_out)
    assert t_in.size == v_in.size == v_out.size == 114

    # Pulse: delay 0.1 ns, 80 ps edges, 0.9 ns flat top, 2 ns period
    np.testing.assert_allclose(crossings(t_in, v_in, 0.6, "rise"), [0.14e-9, 2.14e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(t_in, v_in, 0.6, "fall"), [1.12e-9, 3.12e-9], rtol=0, atol=1e-15)

    # 1 kohm and 100 fF lag the input by about tau ln 2
    lag = crossings(t_out, v_out, 0.6, "rise") - crossings(t_in, v_in, 0.6, "rise")
    assert np.all((lag > 50 * PS) & (lag < 100 * PS))


def test_read_wrdata_keeps_vector_order(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = tmp_path / "three.txt"
    write_wrdata(path, t, [1.0 + t, 2.0 + t, 3.0 + t])
    data = read_wrdata(path, ["a", "b", "c"])
    for offset, name in enumerate(["a", "b", "c"], start=1):
        np.testing.assert_allclose(data[name][0], t, rtol=1e-8)
        np.testing.assert_allclose(data[name][1], offset + t, rtol=1e-8)


def test_read_wrdata_then_phase_error(tmp_path):
    t = time_grid(12)
    ref = ref_edges(11, start=0.4e-9)
    last = ref + PERIOD + 20 * PS
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, [clock(ref, ref + PERIOD / 2, t), clock(last, last + PERIOD / 2, t)])
    data = read_wrdata(path, ["ref0", "tap7"])
    ref_found = crossings(*data["ref0"], VDD / 2)
    last_found = crossings(*data["tap7"], VDD / 2)
    np.testing.assert_allclose(phase_errors(ref_found, last_found), 20 * PS, rtol=0, atol=1e-15)


def sample_lines():
    return (CASES / "measure_rc_pulse.txt").read_text().splitlines()


def edited(tmp_path, lines):
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["in", "out"])


def test_read_wrdata_empty_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, []), ["in", "out"])


@pytest.mark.parametrize("field", ["abc", "1.2e-1o", "1.2.3", "--", "1,2"])
def test_read_wrdata_non_numeric_field(tmp_path, field):
    lines = sample_lines()
    fields = lines[20].split()
    fields[3] = field
    lines[20] = "  ".join(fields)
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


def test_read_wrdata_header_line(tmp_path):
    lines = ["time v(in) time v(out)"] + sample_lines()
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


@pytest.mark.parametrize("names", [["in"], ["in", "out", "extra"]])
def test_read_wrdata_wrong_column_count(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_rc_pulse.txt", names)


def test_read_wrdata_short_row(tmp_path):
    lines = sample_lines()
    lines[50] = " ".join(lines[50].split()[:3])
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_read_wrdata_not_finite(tmp_path, value):
    lines = sample_lines()
    fields = lines[30].split()
    fields[1] = value
    lines[30] = " ".join(fields)
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


def test_read_wrdata_time_not_increasing(tmp_path):
    lines = sample_lines()
    lines[40], lines[41] = lines[41], lines[40]
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


def test_read_wrdata_repeated_time(tmp_path):
    lines = sample_lines()
    lines.insert(41, lines[40])
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


def test_read_wrdata_time_columns_disagree(tmp_path):
    lines = sample_lines()
    fields = lines[60].split()
    fields[2] = f"{float(fields[2]) * 1.001:.8e}"
    lines[60] = " ".join(fields)
    with pytest.raises(MeasureError):
        read_wrdata(edited(tmp_path, lines), ["in", "out"])


@pytest.mark.parametrize("names", [[], ["in", "in"]])
def test_read_wrdata_bad_names(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_rc_pulse.txt", names)


# PHASE ERROR

@pytest.mark.parametrize("offset", [20 * PS, -20 * PS, 0.0, 0.45 * PERIOD, -0.45 * PERIOD])
def test_phase_errors_sign_and_size(offset):
    ref = ref_edges(20)
    last = ref + PERIOD + offset
    e = phase_errors(ref, last)
    assert e.size == ref.size - 1
    np.testing.assert_allclose(e, offset, rtol=0, atol=1e-18)


def test_phase_errors_follow_each_edge():
    ref = ref_edges(10)
    wander = np.array([30, 24, 18, 12, 6, 0, -6, -12, -18, -24]) * PS
    last = ref + PERIOD + wander
    np.testing.assert_allclose(phase_errors(ref, last), wander[:-1], rtol=0, atol=1e-18)


def test_phase_errors_use_the_local_period():
    ref = np.array([0.0, 2.0, 4.2, 6.2]) * 1e-9
    last = np.array([2.03, 4.17, 6.25]) * 1e-9
    np.testing.assert_allclose(phase_errors(ref, last), [30 * PS, -30 * PS, 50 * PS], rtol=0, atol=1e-18)


def test_phase_errors_missing_last_edge():
    ref = ref_edges(10)
    last = np.delete(ref + PERIOD + 20 * PS, 4)
    with pytest.raises(MeasureError):
        phase_errors(ref, last)


def test_phase_errors_nearest_edge_beyond_half_a_period():
    ref = np.arange(4) * PERIOD
    last = np.array([1.0 * PERIOD + 10 * PS, 2.6 * PERIOD, 3.0 * PERIOD + 10 * PS])
    with pytest.raises(MeasureError):
        phase_errors(ref, last)


def test_phase_errors_last_tap_starts_late():
    ref = ref_edges(10)
    last = (ref + PERIOD)[5:]
    with pytest.raises(MeasureError):
        phase_errors(ref, last)


def test_phase_errors_one_edge_paired_twice():
    ref = np.array([0.0, 1.0, 3.0, 3.5]) * PERIOD
    last = np.array([1.01, 3.3]) * PERIOD
    with pytest.raises(MeasureError):
        phase_errors(ref, last)


@pytest.mark.parametrize("ref, last", [
    ([], [1e-9]),
    ([1e-9], [1e-9]),
    ([0.0, 2e-9, 4e-9], []),
    ([0.0, np.nan, 4e-9], [2e-9]),
    ([0.0, 4e-9, 2e-9], [2e-9]),
    ([0.0, 2e-9, 4e-9], [2e-9, np.inf]),
])
def test_phase_errors_bad_input(ref, last):
    with pytest.raises(MeasureError):
        phase_errors(ref, last)


def test_static_phase_error_keeps_sign():
    e = np.array([10, 11, 12, 13, 29]) * PS
    assert static_phase_error(e) == pytest.approx(15 * PS, abs=1e-18)
    assert static_phase_error(-e) == pytest.approx(-15 * PS, abs=1e-18)


# LOCK

def settled(count=40, mean=20 * PS):
    rng = np.random.default_rng(7)
    e = mean + rng.uniform(-1, 1, count) * PS
    e[:count - 32] = np.linspace(400, 100, count - 32) * PS
    return e


def test_is_locked_when_settled():
    assert is_locked(settled())


@pytest.mark.parametrize("position", [-32, -16, -1])
def test_is_locked_sees_one_outlier_anywhere(position):
    e = np.full(40, 20 * PS)
    e[position] += 6.2 * PS  # 6.0 ps from the window mean
    assert not is_locked(e)
    e[position] = 20 * PS + 4.1 * PS  # 4.0 ps from the window mean
    assert is_locked(e)


def test_is_locked_outlier_low_first_or_last():
    e = np.full(32, 20 * PS)
    e[0] -= 6.2 * PS
    assert not is_locked(e)
    assert not is_locked(e[::-1])


def test_is_locked_looks_only_at_the_window():
    e = np.full(40, 20 * PS)
    e[-33] = 300 * PS
    assert is_locked(e)
    assert not is_locked(e, last=33)


def test_is_locked_tolerance_and_window_length():
    e = np.full(40, 20 * PS)
    e[-5] += 6.2 * PS
    assert is_locked(e, tolerance=10 * PS)
    assert is_locked(e, last=4)


@pytest.mark.parametrize("e, last", [(np.zeros(31), 32), (np.zeros(40), 0), (np.zeros(40), 2.5), ([], 32)])
def test_is_locked_bad_input(e, last):
    with pytest.raises(MeasureError):
        is_locked(e, last=last)


def test_is_locked_bad_tolerance():
    with pytest.raises(MeasureError):
        is_locked(np.zeros(40), tolerance=0)
    with pytest.raises(MeasureError):
        is_locked(np.r_[np.zeros(39), np.nan])


# LINE DELAY AND PERIODS

def test_line_delays_at_lock():
    ref = ref_edges()
    delays = line_delays(ref, line(ref))
    assert delays.size == ref.size
    np.testing.assert_allclose(delays, PERIOD, rtol=0, atol=1e-18)
    assert periods(ref, line(ref)) == pytest.approx(1.0, abs=1e-9)


def test_line_delays_slow_line():
    ref = ref_edges()
    taps = line(ref, cell=(PERIOD + 30 * PS) / 8)
    np.testing.assert_allclose(line_delays(ref, taps), PERIOD + 30 * PS, rtol=0, atol=1e-18)
    assert periods(ref, taps) == pytest.approx(1.015, abs=1e-9)


def test_periods_at_harmonic():
    ref = ref_edges()
    taps = line(ref, cell=2 * PERIOD / 8)
    np.testing.assert_allclose(line_delays(ref, taps), 2 * PERIOD, rtol=0, atol=1e-18)
    assert periods(ref, taps) == pytest.approx(2.0, abs=1e-9)


def test_line_delays_skip_chains_past_the_data():
    ref = ref_edges(20)
    taps = line(ref)
    taps[7] = taps[7][:-3]
    delays = line_delays(ref, taps)
    assert delays.size == 17
    np.testing.assert_allclose(delays, PERIOD, rtol=0, atol=1e-18)


def test_line_delays_line_not_yet_running():
    ref = ref_edges(20)
    taps = [edges[5:] for edges in line(ref)]
    with pytest.raises(MeasureError):
        line_delays(ref, taps)


def test_line_delays_no_complete_chain():
    ref = ref_edges(5)
    taps = line(ref)
    taps[7] = np.array([0.1e-9])
    with pytest.raises(MeasureError):
        line_delays(ref, taps)


@pytest.mark.parametrize("count", [0, 7, 9])
def test_line_needs_eight_taps(count):
    ref = ref_edges()
    taps = (line(ref) * 2)[:count]
    with pytest.raises(MeasureError):
        line_delays(ref, taps)
    with pytest.raises(MeasureError):
        tap_intervals(ref, taps)


def test_periods_single_ref_edge():
    ref = ref_edges(1)
    with pytest.raises(MeasureError):
        periods(ref, line(ref))


# TAP SPACING

def test_tap_intervals_at_lock():
    ref = ref_edges(20)
    intervals = tap_intervals(ref, line(ref))
    assert intervals.shape == (19, 8)
    np.testing.assert_allclose(intervals, PERIOD / 8, rtol=0, atol=1e-18)
    assert spacing_error(intervals, PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_tap_intervals_late_tap():
    ref = ref_edges(20)
    skew = np.zeros(8)
    skew[3] = 10 * PS
    intervals = tap_intervals(ref, line(ref, skew=skew))
    expected = np.full(8, PERIOD / 8)
    expected[2] += 10 * PS
    expected[3] -= 10 * PS
    np.testing.assert_allclose(intervals, np.tile(expected, (19, 1)), rtol=0, atol=1e-18)


def test_tap_intervals_wrap_interval():
    ref = ref_edges(20)
    skew = np.zeros(8)
    skew[7] = 20 * PS
    intervals = tap_intervals(ref, line(ref, skew=skew))
    np.testing.assert_allclose(intervals[:, 6], PERIOD / 8 + 20 * PS, rtol=0, atol=1e-18)
    np.testing.assert_allclose(intervals[:, 7], PERIOD / 8 - 20 * PS, rtol=0, atol=1e-18)
    np.testing.assert_allclose(intervals.sum(axis=1), PERIOD, rtol=0, atol=1e-18)
    assert spacing_error(intervals, PERIOD) == pytest.approx(20 * PS, abs=1e-18)


@pytest.mark.parametrize("row, worst", [
    ([-15, 10, 0, 0, 0, 0, 0, 0], 15),
    ([0, 0, 0, 0, 0, 0, 10, -15], 15),
    ([15, -10, 0, 0, 0, 0, 0, 0], 15),
    ([0, 0, 0, 0, 0, 0, -10, 15], 15),
])
def test_spacing_error_picks_the_worst(row, worst):
    intervals = PERIOD / 8 + np.array([np.zeros(8), row, np.zeros(8)]) * PS
    assert spacing_error(intervals, PERIOD) == pytest.approx(worst * PS, abs=1e-18)
    assert spacing_error(intervals[::-1], PERIOD) == pytest.approx(worst * PS, abs=1e-18)


@pytest.mark.parametrize("intervals, period", [
    (np.zeros((0, 8)), PERIOD),
    ([[np.nan] * 8], PERIOD),
    ([["a"] * 8], PERIOD),
    (np.full((2, 8), PERIOD / 8), 0.0),
    (np.full((2, 8), PERIOD / 8), np.inf),
])
def test_spacing_error_bad_input(intervals, period):
    with pytest.raises(MeasureError):
        spacing_error(intervals, period)


# TAP ORDER

def test_taps_in_order_at_lock_and_harmonic():
    ref = ref_edges()
    assert taps_in_order(ref, line(ref))
    assert taps_in_order(ref, line(ref, cell=2 * PERIOD / 8))


def test_taps_out_of_order_when_swapped():
    ref = ref_edges()
    taps = line(ref)
    taps[3], taps[4] = taps[4], taps[3]
    assert not taps_in_order(ref, taps)


def test_taps_out_of_order_first_or_last():
    ref = ref_edges()
    for first, second in [(0, 1), (6, 7)]:
        taps = line(ref)
        taps[first], taps[second] = taps[second], taps[first]
        assert not taps_in_order(ref, taps)


def test_taps_out_of_order_when_tap0_is_late():
    ref = ref_edges()
    taps = [edges + 0.6 * PERIOD - PERIOD / 8 for edges in line(ref)]
    assert not taps_in_order(ref, taps)


# WAVEFORMS THROUGH THE WHOLE CHAIN

def test_line_from_waveforms():
    t = time_grid(24)
    ref = ref_edges(20, start=0.35e-9)
    cell = (PERIOD + 20 * PS) / 8
    taps = line(ref, cell=cell)
    ref_found = crossings(t, clock(ref, ref + PERIOD / 2, t), VDD / 2)
    taps_found = [crossings(t, clock(edges, edges + PERIOD / 2, t), VDD / 2) for edges in taps]

    np.testing.assert_allclose(phase_errors(ref_found, taps_found[7]), 20 * PS, rtol=0, atol=1e-15)
    assert periods(ref_found, taps_found) == pytest.approx(1.01, abs=1e-9)
    assert taps_in_order(ref_found, taps_found)

    # The wrap interval takes 7/8 of the static phase error
    intervals = tap_intervals(ref_found, taps_found)
    np.testing.assert_allclose(intervals[:, :7], cell, rtol=0, atol=1e-15)
    np.testing.assert_allclose(intervals[:, 7], PERIOD / 8 - 17.5 * PS, rtol=0, atol=1e-15)
    assert spacing_error(intervals, PERIOD) == pytest.approx(17.5 * PS, abs=1e-15)


# PEAK TO PEAK AND JITTER

@pytest.mark.parametrize("x", [[9, 1, 3, 2, -4], [-4, 2, 3, 1, 9], [1, 9, -4, 3]])
def test_peak_to_peak(x):
    assert peak_to_peak(np.array(x) * PS) == pytest.approx(13 * PS, abs=1e-18)


def test_edge_jitter_of_ideal_grid_is_zero():
    edges = 123 * PS + np.arange(32) * PERIOD
    assert edge_jitter_pp(edges, PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_edge_jitter_of_periodic_pattern():
    n = np.arange(32)
    edges = 0.5e-9 + n * PERIOD + 2 * PS * np.sin(2 * np.pi * n / 16) + 7 * PS
    assert edge_jitter_pp(edges, PERIOD) == pytest.approx(4 * PS, abs=1e-17)


@pytest.mark.parametrize("spike", [0, 16, 31])
def test_edge_jitter_single_late_edge(spike):
    edges = 0.5e-9 + np.arange(32) * PERIOD
    edges[spike] += 3 * PS
    assert edge_jitter_pp(edges, PERIOD) == pytest.approx(3 * PS, abs=1e-17)


def test_edge_jitter_holds_the_period():
    edges = np.arange(17) * PERIOD * (1 + 1e-4)
    assert edge_jitter_pp(edges, PERIOD) == pytest.approx(16 * PERIOD * 1e-4, rel=1e-6)


@pytest.mark.parametrize("edges, period", [
    (np.delete(np.arange(32) * PERIOD, 10), PERIOD),
    (np.arange(32) * PERIOD / 2, PERIOD),
    ([1e-9], PERIOD),
    ([], PERIOD),
    (np.arange(32) * PERIOD, 0.0),
    (np.arange(32) * PERIOD, -PERIOD),
])
def test_edge_jitter_bad_input(edges, period):
    with pytest.raises(MeasureError):
        edge_jitter_pp(edges, period)


@pytest.mark.parametrize("x", [[], [1.0], [1.0, np.nan], [np.inf, 1.0]])
def test_peak_to_peak_bad_input(x):
    with pytest.raises(MeasureError):
        peak_to_peak(x)


# DUTY CYCLE

def test_duty_cycles_of_fixed_clock():
    t = time_grid(10)
    rises = 0.4e-9 + np.arange(9) * PERIOD
    v = clock(rises, rises + 0.45 * PERIOD, t)
    np.testing.assert_allclose(duty_cycles(t, v, VDD / 2), 0.45, rtol=0, atol=1e-9)


@pytest.mark.parametrize("duties", [
    [0.47, 0.50, 0.53, 0.50, 0.46],
    [0.46, 0.50, 0.53, 0.50, 0.47],
    [0.54, 0.50, 0.47, 0.50, 0.48],
])
def test_duty_cycles_per_cycle(duties):
    t = time_grid(8)
    rises = 0.4e-9 + np.arange(6) * PERIOD
    falls = rises[:-1] + np.array(duties) * PERIOD
    found = duty_cycles(t, clock(rises, falls, t), VDD / 2)
    np.testing.assert_allclose(found, duties, rtol=0, atol=1e-9)
    assert found.min() == pytest.approx(min(duties), abs=1e-9)
    assert found.max() == pytest.approx(max(duties), abs=1e-9)


def test_duty_cycles_clock_starting_high():
    t = time_grid(6)
    falls = 0.2e-9 + np.arange(5) * PERIOD
    rises = falls[:-1] + 0.6 * PERIOD
    found = duty_cycles(t, VDD - clock(falls, rises, t), VDD / 2)
    np.testing.assert_allclose(found, 0.4, rtol=0, atol=1e-9)
    assert found.size == 3


def test_duty_cycles_too_few_edges():
    t = time_grid(2)
    with pytest.raises(MeasureError):
        duty_cycles(t, clock([0.5e-9], [1.5e-9], t), VDD / 2)
    with pytest.raises(MeasureError):
        duty_cycles(t, np.full(t.size, VDD), VDD / 2)


def test_duty_cycles_runt_pulse_is_its_own_cycle():
    t = time_grid(4, points=200)
    rises = np.array([0.4e-9, 1.2e-9, 2.4e-9])
    falls = np.array([1.0e-9, 1.4e-9])
    np.testing.assert_allclose(duty_cycles(t, clock(rises, falls, t), VDD / 2), [0.75, 0.2 / 1.2], rtol=0, atol=1e-9)


# MEAN PERIOD

def test_mean_period():
    n = np.arange(33)
    edges = 0.2e-9 + n * 1.6e-9 + np.where(n % 2, 3 * PS, 0.0)
    assert mean_period(edges) == pytest.approx(1.6e-9, abs=1e-20)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9], [0.0, np.nan]])
def test_mean_period_bad_input(edges):
    with pytest.raises(MeasureError):
        mean_period(edges)


# INTERPOLATOR

def test_interp_steps():
    delays = 80 * PS + np.arange(8) * 31.25 * PS
    np.testing.assert_allclose(interp_steps(delays), 31.25 * PS, rtol=0, atol=1e-18)


@pytest.mark.parametrize("steps", [
    [12, 31, 31, 31, 31, 31, 31],
    [31, 31, 31, 31, 31, 31, 12],
    [31, 31, 31, -5, 31, 31, 31],
])
def test_interp_steps_smallest(steps):
    delays = np.concatenate([[0.0], np.cumsum(steps)]) * PS
    found = interp_steps(delays)
    np.testing.assert_allclose(found, np.array(steps) * PS, rtol=0, atol=1e-18)
    assert found.min() == pytest.approx(min(steps) * PS, abs=1e-18)


@pytest.mark.parametrize("delays", [[], [1e-10], [1e-10, np.nan], [1e-10, "x"]])
def test_interp_steps_bad_input(delays):
    with pytest.raises(MeasureError):
        interp_steps(delays)


def test_static_phase_error_empty():
    with pytest.raises(MeasureError):
        static_phase_error([])
