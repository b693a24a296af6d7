from pathlib import Path

import numpy as np
import pytest

from hilat import jitter, spice
from hilat.analog import CycleLag, Lag, closed_loop, gain_limit
from hilat.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREF = 5e8
GAIN = 0.16
# a bias lag of the fitted kind: both fast poles near half a period, a trim loop ringing over
# several periods that carries part of the move
LAG = Lag(1.0e-9, 16e-9, 0.7, 0.5).per_cycle(1 / FREF)


def write_spectrum(path, frequency, density):
    """One (frequency, value) pair as ngspice's wrdata writes it, value in units/sqrt(Hz)."""
    np.savetxt(path, np.column_stack([frequency, np.sqrt(density)]), fmt="% .8e")


# LOOP SHAPING

def response(source, frequency, gain=GAIN, lag=None, cycles=3000, kept=2000):
    """Power at tap7 (against the source's edges) and at the detector of a unit sinusoid placed at
    one source, from the model's recurrence near lock (as near_lock in hilat/analog.py), run cycle
    by cycle and fitted over its last cycles."""
    lag = lag or CycleLag(Lag(0.0, 1.0, 1.0, 0.0), 1.0)
    omega = 2 * np.pi * frequency / FREF
    wave = np.cos(omega * np.arange(cycles + 1))
    x, p = [0.0] * 4, 0.0
    tap7, detector = np.empty(cycles), np.empty(cycles)
    for n in range(cycles):
        following = lag.follow(x, p)
        taps, cell0, cell0_next = lag.taps(x, p), lag.seen(x) / 8, lag.seen(following) / 8
        now, later = wave[n], wave[n + 1]
        line = {"line": now, "head": 0.0, "bias": 8 * now / 9}.get(source, 0.0)
        head = {"head": (now, later), "bias": (now / 9, later / 9)}.get(source, (0.0, 0.0))
        tap7[n] = taps + cell0 + line + head[0]
        detector[n] = taps + cell0 - cell0_next + line + head[0] - head[1]
        noise = now if source == "pump" else 0.0
        x, p = following, p - gain * (detector[n] + noise)
    n = np.arange(cycles)[-kept:]
    rows = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(n.size)])

    def power(series):
        (a, b, _), *_ = np.linalg.lstsq(rows, series[-kept:], rcond=None)
        return a ** 2 + b ** 2

    return power(tap7), power(detector)


@pytest.mark.parametrize("lag", [None, LAG], ids=["no lag", "lag"])
@pytest.mark.parametrize("f", [3e6, 27e6, 45e6, 1.2e8, 2.3e8])
@pytest.mark.parametrize("source", ["line", "head", "bias", "pump"])
def test_transfers_follow_the_model_cycle_by_cycle(source, f, lag):
    expected = jitter.transfers([f], FREF, GAIN, lag)[source][0]
    assert response(source, f, lag=lag)[0] == pytest.approx(expected, rel=1e-3, abs=1e-9)


@pytest.mark.parametrize("lag", [None, LAG], ids=["no lag", "lag"])
@pytest.mark.parametrize("f", [3e6, 45e6, 2.3e8])
def test_line_noise_left_at_the_detector_is_one_minus_the_closed_loop(f, lag):
    left = abs(1 - closed_loop(GAIN, 2 * np.pi * f / FREF, lag=lag)) ** 2
    assert response("line", f, lag=lag)[1] == pytest.approx(left, rel=1e-3)
    w, share, _, _ = jitter.loop_terms([f], FREF, GAIN, lag)
    assert share[0] == pytest.approx(closed_loop(GAIN, 2 * np.pi * f / FREF, lag=lag), rel=1e-12)


@pytest.mark.parametrize("f", [1e4, 3e6, 45e6, 2.3e8])
def test_transfers_without_lag_in_closed_form(f):
    # tap7 takes the correction through nine cells, (8 + w)/8, the detector through (7 + w)/8
    w = np.exp(-2j * np.pi * f / FREF)
    correction = closed_loop(GAIN, 2 * np.pi * f / FREF) * (8 + w) / (7 + w)
    shape = jitter.transfers([f], FREF, GAIN)
    assert shape["line"][0] == pytest.approx(abs(1 - correction) ** 2, rel=1e-9)
    assert shape["head"][0] == pytest.approx(abs(1 - correction * (1 - 1 / w)) ** 2, rel=1e-9)
    assert shape["bias"][0] == pytest.approx(abs(1 - correction * (1 - 1 / (9 * w))) ** 2, rel=1e-9, abs=1e-12)
    assert shape["pump"][0] == pytest.approx(abs(correction) ** 2, rel=1e-9)


@pytest.mark.parametrize("lag", [None, LAG], ids=["no lag", "lag"])
def test_transfers_at_low_frequency(lag):
    # the loop holds ref0 to tap7 at T, so tap7 against the source keeps an eighth of a line
    # disturbance, not 2/7 of it, and the pump's error reaches tap7 through nine cells of eight
    shape = jitter.transfers([1e3], FREF, GAIN, lag)
    assert shape["line"][0] == pytest.approx((1 / 8) ** 2, rel=1e-3)
    assert shape["pump"][0] == pytest.approx((9 / 8) ** 2, rel=1e-3)
    assert shape["head"][0] == pytest.approx(1.0, rel=1e-3)
    assert shape["bias"][0] < 1e-6
    assert shape["tapbuf"][0] == 1.0


def test_lag_peaks_the_noise_left_at_tap7():
    # with the lag the line's noise at tap7 peaks near twice its power some tens of MHz up, and
    # without it near 1.2 times above 80 MHz
    f = np.geomspace(1e6, 2.5e8, 2000)
    lagged = jitter.transfers(f, FREF, GAIN, LAG)["line"]
    plain = jitter.transfers(f, FREF, GAIN)["line"]
    assert 1.6 < lagged.max() < 2.8 and 15e6 < f[np.argmax(lagged)] < 60e6
    assert 1.1 < plain.max() < 1.4 and f[np.argmax(plain)] > 8e7


@pytest.mark.parametrize("gain", [0.0, -0.1, np.nan, "x"])
def test_loop_gain_out_of_range_fails(gain):
    with pytest.raises(MeasureError):
        jitter.transfers([1e6], FREF, gain)


@pytest.mark.parametrize("lag", [None, LAG], ids=["no lag", "lag"])
def test_unstable_loop_fails(lag):
    limit = gain_limit(lag)
    jitter.transfers([1e6], FREF, 0.98 * limit, lag)
    with pytest.raises(MeasureError, match="unstable"):
        jitter.transfers([1e6], FREF, 1.02 * limit, lag)


# INTEGRATION

def test_white_density_over_the_band():
    grid = jitter.band_grid(FREF)
    assert grid[0] == 1e4 and grid[-1] == pytest.approx(2.5e8)
    density = np.full(grid.size, 3e-30)
    assert jitter.integrate(grid, density) == pytest.approx(3e-30 * (2.5e8 - 1e4), rel=1e-9)


def test_flicker_density_over_the_band():
    grid = jitter.band_grid(FREF)
    assert jitter.integrate(grid, 2e-22 / grid) == pytest.approx(2e-22 * np.log(2.5e8 / 1e4), rel=1e-4)


def test_band_stops_at_half_the_reference():
    assert jitter.band_grid(4e8)[-1] == pytest.approx(2e8)


def test_sampled_edge_noise_integrates_to_its_variance():
    # white across edges fills 0 to fref/2, so the band holds all but 10 kHz of it
    grid = jitter.band_grid(FREF)
    sigma = 0.3e-12
    density = jitter.edge_density(grid, FREF, sigma ** 2, 0.0)
    expected = sigma ** 2 * (1 - 1e4 / (FREF / 2))
    assert jitter.integrate(grid, density) == pytest.approx(expected, rel=1e-9)


def test_phase_noise_of_white_timing():
    density = 1e-30
    expected = 10 * np.log10(0.5 * (2 * np.pi * FREF) ** 2 * density)
    assert jitter.phase_noise_dbc(np.array([density]), FREF)[0] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5, 1e6], [1.0, -1.0, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, np.nan, 1.0]),
    ([1e4, 1e5, 1e6], [1.0, 1.0]),
    ([1e4, 1e6, 1e5], [1.0, 1.0, 1.0]),
    ([1e4], [1.0]),
])
def test_integrate_rejects_bad_input(frequency, density):
    with pytest.raises(MeasureError):
        jitter.integrate(frequency, density)


def test_resample_must_span_the_band():
    grid = jitter.band_grid(FREF)
    with pytest.raises(MeasureError):
        jitter.resample([1e5, 1e9], [1.0, 1.0], grid)
    np.testing.assert_allclose(jitter.resample([1e3, 1e9], [2.0, 2.0], grid), 2.0)


# NOISE FITS

def test_fit_white_and_flicker():
    f = np.geomspace(1e3, 1e10, 71)
    white, flicker, error = jitter.fit_white_flicker(f, 3e-23 + 2e-16 / f)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)
    assert error < 1e-6


def test_fit_rejects_a_shape_it_cannot_follow():
    f = np.geomspace(1e3, 1e10, 71)
    peaked = 1e-23 * (1 + 50 * np.exp(-np.log(f / 3e7) ** 2))
    with pytest.raises(MeasureError):
        jitter.fit_white_flicker(f, peaked)


def test_spectrum_file_round_trip(tmp_path):
    f = np.geomspace(1e3, 1e10, 71)
    write_spectrum(tmp_path / "noise", f, 4e-24 + 1e-17 / f)
    frequency, density = jitter._spectrum(tmp_path / "noise")
    white, flicker, _ = jitter.fit_white_flicker(frequency, density)
    assert white == pytest.approx(4e-24, rel=1e-5)
    assert flicker == pytest.approx(1e-17, rel=1e-5)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "does_not_exist"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(MeasureError):
        jitter._spectrum(CASES / name)


# SENSITIVITY

def test_isf_weighted_variance_of_a_triangle():
    # a kick response rising linearly to h0 and back over 2w, under white noise S:
    # var = S/2 * integral of h^2 = S/2 * h0^2 * 2w/3
    width, peak, density = 200e-12, 5e3, 3e-23
    phases = np.linspace(-width, width, 401)
    isf = peak * (1 - np.abs(phases) / width)
    weighted = jitter.weighted_density(isf, np.zeros_like(isf), np.full((401, 1), density),
                                       np.full((401, 1), 7e-23), np.full((401, 1), 10e-23))[:, 0]
    variance = jitter.white_variance(phases, weighted)
    assert variance == pytest.approx(density / 2 * peak ** 2 * 2 * width / 3, rel=1e-4)


@pytest.mark.parametrize("isf_p, isf_n", [(4e3, -1e3), (-1e3, 4e3)])
def test_weighted_density_keeps_the_correlation(isf_p, isf_n):
    p, n = 3e-23, 5e-23
    for d, expected in (
        (p + n, isf_p ** 2 * p + isf_n ** 2 * n),                         # independent
        (p + n + 2 * np.sqrt(p * n), (isf_p * np.sqrt(p) - isf_n * np.sqrt(n)) ** 2),   # opposite
        (p + n - 2 * np.sqrt(p * n), (isf_p * np.sqrt(p) + isf_n * np.sqrt(n)) ** 2),   # alike
    ):
        weighted = jitter.weighted_density([isf_p], [isf_n], np.array([[p]]), np.array([[n]]), np.array([[d]]))
        assert weighted[0, 0] == pytest.approx(expected, rel=1e-9)


def test_weighted_density_rejects_inconsistent_inputs():
    # i_p - i_n cannot be noisier than both in opposition
    with pytest.raises(MeasureError):
        jitter.weighted_density([1.0], [1.0], np.array([[1.0]]), np.array([[1.0]]), np.array([[9.0]]))


def test_flicker_amplitude_of_a_constant():
    phases = np.linspace(0, 300e-12, 7)
    assert jitter.flicker_amplitude(phases, np.full(7, 4e-10)) == pytest.approx(2e-5 * 300e-12, rel=1e-12)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-12, 2e-12], [1.0, -1.0, 1.0]),
    ([0.0, 1e-12, 2e-12], [1.0, np.nan, 1.0]),
    ([0.0, 2e-12, 1e-12], [1.0, 1.0, 1.0]),
    ([0.0, 1e-12], [1.0, 1.0, 1.0]),
])
def test_variance_and_amplitude_reject_bad_input(times, values):
    with pytest.raises(MeasureError):
        jitter.white_variance(times, values)
    with pytest.raises(MeasureError):
        jitter.flicker_amplitude(times, values)


def test_edge_shifts_in_both_directions():
    period = 2e-9
    clean = 0.3e-9 + np.arange(6) * period
    shifts = np.array([0.0, 2.5e-12, -4e-12, 1e-13, -1e-13, 0.0])
    kicked = clean + shifts
    expected = clean[1:5] + 20e-12
    np.testing.assert_allclose(jitter.edge_shifts(clean, kicked, expected, period), shifts[1:5], rtol=0, atol=1e-18)


def test_edge_shifts_fail_on_a_missing_edge():
    period = 2e-9
    clean = 0.3e-9 + np.arange(6) * period
    with pytest.raises(MeasureError):
        jitter.edge_shifts(clean, np.delete(clean, 3), clean[2:5], period)
    with pytest.raises(MeasureError):
        jitter.edge_shifts(clean, clean, [clean[-1] + period], period)


def test_cell_phases_cover_the_event_and_stay_clear_of_the_other_edge():
    period, cell = 2e-9, 250e-12
    phases = jitter.cell_phases(period, cell, 16)
    assert phases.size == 16 and np.all(np.diff(phases) > 0)
    assert phases[1] == pytest.approx(-1.3 * cell) and phases[-2] == pytest.approx(1.5 * cell)
    assert phases[0] > -period / 2 + 1.5 * cell and phases[-1] < period / 2 - 1.3 * cell
    with pytest.raises(MeasureError):
        jitter.cell_phases(period, period / 3, 16)


# PUMP

@pytest.mark.parametrize("idle, on", [(1e-24, 9e-22), (9e-22, 1e-24)])
def test_switched_density_in_both_orders(idle, on):
    duty = 0.07
    density = jitter.switched_density(np.array([idle, idle]), np.array([on, on]), duty)
    extra = max(on - idle, 0.0)
    np.testing.assert_allclose(density, idle + duty * extra, rtol=1e-12)


def test_switched_density_keeps_duty_squared_of_slow_noise():
    idle = np.array([1e-24, 1e-24])
    on = np.array([1e-20, 1e-22])        # flicker at the low end, white at the top
    density = jitter.switched_density(idle, on, 0.1)
    assert density[0] == pytest.approx(1e-24 + 0.01 * (1e-20 - 1e-24) + 0.09 * (1e-22 - 1e-24), rel=1e-12)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, np.nan])
def test_switched_density_rejects_bad_share(duty):
    with pytest.raises(MeasureError):
        jitter.switched_density(np.ones(2), np.ones(2), duty)


# TOTAL

def parts(cell=0.3e-12, buffer=0.05e-12, bias_level=1e-31, pump_level=1e-20):
    f = np.geomspace(1e3, 1e10, 71)
    return dict(cell=(cell ** 2, 0.0), tapbuf=(buffer ** 2, 0.0), bias=(f, np.full(f.size, bias_level)),
                pump=(f, np.full(f.size, pump_level), 200e-6), transit=0.0)


def test_total_is_the_root_sum_of_squares_in_both_orders():
    big, small = 0.4e-12, 0.05e-12
    _, _, first = jitter.combine(FREF, GAIN, **parts(cell=big, buffer=small))
    _, _, second = jitter.combine(FREF, GAIN, **parts(cell=small, buffer=big))
    assert first["cell_thermal"] > first["tapbuf"] and second["tapbuf"] > second["cell_thermal"]
    assert first["tapbuf"] == pytest.approx(small, rel=1e-3)
    assert second["tapbuf"] == pytest.approx(big, rel=1e-3)
    assert first["cell_thermal"] / second["cell_thermal"] == pytest.approx(big / small, rel=1e-9)


def test_cell_thermal_through_the_line_and_head():
    _, densities, rms = jitter.combine(FREF, GAIN, **parts(cell=0.3e-12))
    grid = jitter.band_grid(FREF)
    shape = jitter.transfers(grid, FREF, GAIN)
    expected = jitter.integrate(grid, (8 * shape["line"] + shape["head"]) * 2 * (0.3e-12) ** 2 / FREF)
    assert rms["cell_thermal"] == pytest.approx(np.sqrt(expected), rel=1e-9)
    # nine cells, little taken off the slow end and a little added near fref/2 by the loop's lag
    assert 0.9 * 3 * 0.3e-12 < rms["cell_thermal"] < 1.15 * 3 * 0.3e-12


def test_pump_noise_is_referred_through_its_current():
    level, current = 1e-20, 200e-6
    _, _, rms = jitter.combine(FREF, GAIN, **parts(pump_level=level))
    grid = jitter.band_grid(FREF)
    shape = jitter.transfers(grid, FREF, GAIN)["pump"]
    expected = jitter.integrate(grid, level / (current * FREF) ** 2 * shape)
    assert rms["pump"] == pytest.approx(np.sqrt(expected), rel=1e-6)


# NOMINAL RUN

def trapezoid(t, rises, falls, vdd=1.2, ramp=60e-12):
    """0 to vdd, crossing vdd/2 exactly at the given times."""
    knots = [(t[0] - 1e-9, 0.0)]
    for time, start, end in sorted([(r, 0.0, vdd) for r in rises] + [(f, vdd, 0.0) for f in falls]):
        knots += [(time - ramp / 2, start), (time + ramp / 2, end)]
    x, y = np.array(knots).T
    return np.interp(t, x, y)


def nominal_case(tmp_path, monkeypatch, drift=0.0):
    """The three-copy line run as wrdata: known edge delays, known rail offsets and tap7 shifts."""
    period, cycles, vdd = 2e-9, 9, 1.2
    t = np.arange(0, cycles * period, 2e-12)
    rises = 40e-12 + np.arange(cycles + 2) * period
    falls = rises + period / 2
    per_vbn, per_vbp = -1e-9, 7e-9
    offsets = {"n": (2.4e-3, 0.0), "p": (-1.1e-3, 1.3e-3)}

    def line(delay, shift=0.0):
        wander = drift * np.arange(rises.size)
        return trapezoid(t, rises + delay + shift + wander, falls + delay + shift + wander, vdd)

    v = {"refsrc": trapezoid(t, rises, falls, vdd), "rref0": line(0.40e-9)}
    for name, delay in (("3", 0.98e-9), ("4", 1.22e-9), ("8", 2.30e-9)):
        v[f"r{name}p"] = line(delay)
        v[f"r{name}n"] = vdd - v[f"r{name}p"]
    v["rtap"] = line(2.45e-9)
    v["rbn"], v["rbp"] = np.full(t.size, 0.60), np.full(t.size, 0.44)
    for copy, (dn, dp) in offsets.items():
        v[f"{copy}tap"] = line(2.45e-9, per_vbn * dn + per_vbp * dp)
        v[f"{copy}bn"], v[f"{copy}bp"] = v["rbn"] + dn, v["rbp"] + dp
    names = ["refsrc", "rref0", "r3p", "r3n", "r4p", "r4n", "r8p", "r8n", "rtap", "rbn", "rbp",
             "ntap", "nbn", "nbp", "ptap", "pbn", "pbp"]
    np.savetxt(tmp_path / "isf_nominal", np.column_stack([x for name in names for x in (t, v[name])]),
               fmt="% .12e")
    monkeypatch.setattr(jitter, "run_deck", lambda *args: {})
    return jitter.nominal(tmp_path, None, None, vdd, 1 / period, 1, 0.57)


def test_nominal_timing_and_rail_sensitivity(tmp_path, monkeypatch):
    timing, _ = nominal_case(tmp_path, monkeypatch)
    assert timing["cell_delay"] == pytest.approx(0.24e-9, abs=1e-14)
    assert timing["tap7_rise"] == pytest.approx(2.45e-9, abs=1e-14)
    assert timing["cell4_fall"] == pytest.approx(1.22e-9, abs=1e-14)
    # vbn alone in one copy, both rails in the other: unequal and of both signs
    assert timing["delay_per_vbn"] == pytest.approx(-1e-9, rel=1e-4)
    assert timing["delay_per_vbp"] == pytest.approx(7e-9, rel=1e-4)


def test_nominal_refuses_a_line_that_has_not_settled(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        nominal_case(tmp_path, monkeypatch, drift=4e-12)


# RUNS

def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "BENCHES", tmp_path)
    with pytest.raises(spice.SimulationError):
        jitter.run_deck("noise_missing", tmp_path, tmp_path / "h", tmp_path / "n", {})


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        jitter._figure({"icp_up_ua": 180.0}, "icp_dn_ua")
    with pytest.raises(MeasureError):
        jitter._figure({"icp_up_ua": float("nan")}, "icp_up_ua")


@pytest.mark.parametrize("band", [-1, 4, 1.5, None])
def test_band_out_of_range_fails(band):
    with pytest.raises(MeasureError):
        jitter._band_params(band, 0.6)


def test_decks_hold_matching_slots():
    kicks = jitter._slots(r"\{kick(\d+)-", "isf_kicks")
    points = jitter._slots(r"\{cell_inp(\d+)\}", "noise_cell")
    assert kicks == 2 * points and kicks <= 50
    assert jitter._slots(r"\{buffer_inp(\d+)\}", "noise_tapbuf") >= 2


# COMMAND

def test_command_without_a_readable_fit_fails(tmp_path, capsys):
    assert jitter.main(["--fit", str(tmp_path / "fit_nokit.json")]) == 1
    assert "fit_nokit.json" in capsys.readouterr().err
