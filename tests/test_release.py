import json

import numpy as np
import pytest

from hilat import committed, measure, spice
from hilat.analog import LINE_EDGE, Fit, ModelError
from hilat.release import analyse, from_fit
from hilat.sequence import search_band

PERIOD = 2e-9
PS = 1e-12
VDD = 1.2
STEP = 2 * PS
RAMP = 40 * PS
CYCLES = 10
RELEASE_EDGE = 3


# SIGNALS

def trapezoid(t, rises, falls, low=0.0, high=VDD):
    """A waveform whose mid-level crossings fall exactly on the given times."""
    knots = [(t[0] - 1e-9, low)]
    for when in sorted(list(rises) + list(falls)):
        start, end = (low, high) if when in rises else (high, low)
        knots += [(when - RAMP / 2, start), (when + RAMP / 2, end)]
    x, y = np.array(knots).T
    return np.interp(t, x, y)


def release_run(swap=False, flag=None, slowing=True, start_falls=True):
    """A settled-looking release: ref0 edge 3 passes, start falls, tap7's edge from edge 3 pairs with edge 4."""
    t = np.arange(0, CYCLES * PERIOD, STEP)
    ref = 0.3e-9 + np.arange(CYCLES) * PERIOD
    growth = 10 * PS if slowing else -10 * PS
    delay = PERIOD - 60 * PS + growth * np.clip(np.arange(CYCLES) - RELEASE_EDGE, 0, None)
    data = {"ref0": (t, trapezoid(t, ref, ref + PERIOD / 2))}
    for k in range(8):
        rises = ref + (k + 1) * delay / 8
        data[f"tap{k}"] = (t, trapezoid(t, rises, rises + PERIOD / 2))

    released = ref[RELEASE_EDGE] + 150 * PS
    if start_falls:
        knots = [(t[0], VDD), (released - RAMP / 2, VDD), (released + RAMP / 2, 0.0), (t[-1], 0.0)]
        data["start"] = (t, np.interp(t, *np.array(knots).T))
    else:
        data["start"] = (t, np.full(t.size, VDD))

    # detector pulses, behind the monitor buffers by a fixed 80 ps
    lag = 80 * PS
    tap7_k = ref[RELEASE_EDGE] + delay[RELEASE_EDGE]
    dn_on, up_on = tap7_k + lag, ref[RELEASE_EDGE + 1] + lag
    end = up_on + 60 * PS
    first, second = (up_on, dn_on) if swap else (dn_on, up_on)
    data["dn"] = (t, trapezoid(t, [first], [end]))
    data["up"] = (t, trapezoid(t, [second], [end]))

    knots = [(t[0], 0.79), (released, 0.79), (released + PERIOD, 0.80), (t[-1], 0.70)]
    data["vctrl"] = (t, np.interp(t, *np.array(knots).T))
    data["vfast"] = (t, np.zeros(t.size) if flag != "vfast" else trapezoid(t, [released + PERIOD], []))
    data["vslow"] = (t, np.zeros(t.size) if flag != "vslow" else trapezoid(t, [released + 2 * PERIOD], []))
    data["slow"] = (t, np.zeros(t.size))
    data["vdd"] = (t, np.full(t.size, VDD))
    return data


# FIRST PAIRING

def test_release_pairs_tap7_with_the_next_ref0_edge():
    figures = analyse(release_run(), PERIOD, VDD)
    assert figures["first_pairing"] == 1
    assert figures["first_gap_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["release_after_ref0_ps"] == pytest.approx(150.0, abs=0.5)


def test_release_with_up_ahead_of_dn_is_not_paired():
    assert analyse(release_run(swap=True), PERIOD, VDD)["first_pairing"] == 0


def test_release_whose_delay_falls_is_not_paired():
    assert analyse(release_run(slowing=False), PERIOD, VDD)["first_pairing"] == 0


# VCTRL AND FLAGS

def test_release_peak_and_flags():
    figures = analyse(release_run(), PERIOD, VDD)
    assert figures["flags_clear"] == 1
    assert figures["vctrl_peak_v"] == pytest.approx(0.80, abs=1e-6)
    assert figures["vctrl_held_v"] == pytest.approx(0.79, abs=1e-6)


def test_release_peak_time_follows_the_waveform():
    figures = analyse(release_run(), PERIOD, VDD)
    assert figures["vctrl_peak_after_release_ps"] == pytest.approx(PERIOD / PS, abs=STEP / PS)


def test_release_still_rising_at_the_end_fails():
    data = release_run()
    t = data["vctrl"][0]
    data["vctrl"] = (t, np.linspace(0.70, 0.80, t.size))
    with pytest.raises(measure.MeasureError):
        analyse(data, PERIOD, VDD)


@pytest.mark.parametrize("flag", ["vfast", "vslow"])
def test_release_sees_either_flag(flag):
    assert analyse(release_run(flag=flag), PERIOD, VDD)["flags_clear"] == 0


# BAD INPUT

def test_release_needs_start_to_fall():
    with pytest.raises(measure.MeasureError):
        analyse(release_run(start_falls=False), PERIOD, VDD)


def test_release_needs_every_vector():
    data = release_run()
    del data["dn"]
    with pytest.raises(KeyError):
        analyse(data, PERIOD, VDD)


# BAND FROM THE COMMITTED FIT

def written_fit(tmp_path, offset, offset_band0=None):
    """The committed slow fit with pcmp's offsets replaced, written out and read back."""
    values = json.loads((spice.ROOT / "tests" / "cases" / "fit_slow.json").read_text())
    values["pcmp_offset"] = offset
    if offset_band0 is not None:
        values["pcmp_offset_band0"] = offset_band0
    path = tmp_path / "fit_slow.json"
    path.write_text(json.dumps(values))
    return Fit.load(path)


@pytest.mark.parametrize("tied, lean, expected, tried", [
    (1, 0.01 * PS, 1, [1, 2]),
    (1, -0.01 * PS, 0, [0, 1, 2]),
    (2, 0.01 * PS, 2, [2, 3]),
    (2, -0.01 * PS, 1, [1, 2]),
])
def test_band_from_a_written_fit_follows_the_search_at_a_near_tie(tmp_path, tied, lean, expected, tried):
    # the tied band's clamped delay sits 0.01 ps either side of pcmp's threshold at 600 MHz
    period = 1 / 6e8
    delay = written_fit(tmp_path, 0.0).clamped_delay(tied)
    fit = written_fit(tmp_path, LINE_EDGE * delay - period + lean)
    band, asked = committed.pick_band(fit, 6e8)
    assert band == expected
    assert band == search_band(fit.clamped_delay, period, fit.pcmp_offset, fit.pcmp_offset_band0)
    assert sorted(asked) == tried


@pytest.mark.parametrize("lean, expected", [(0.01 * PS, 0), (-0.01 * PS, None)])
def test_band_0_from_a_written_fit_is_raced_at_the_period(tmp_path, lean, expected):
    # bands 1 to 3 read slow, and band 0's clamped delay sits 0.01 ps either side of T plus its offset
    period = 1 / 6e8
    delay = written_fit(tmp_path, 0.0).clamped_delay(0)
    fit = written_fit(tmp_path, -0.5e-9, delay - period + lean)
    if expected is None:
        with pytest.raises(ModelError):
            committed.pick_band(fit, 6e8)
    else:
        assert committed.pick_band(fit, 6e8)[0] == expected
    assert search_band(fit.clamped_delay, period, fit.pcmp_offset, fit.pcmp_offset_band0) == expected


def test_band_from_a_fit_where_band_0_reads_slow_fails(tmp_path):
    fit = written_fit(tmp_path, -0.5e-9, -0.5e-9)
    with pytest.raises(ModelError):
        committed.pick_band(fit, 6e8)


def test_committed_fits_give_a_band_at_every_frequency():
    for corner in ("typical", "slow", "fast"):
        _, fit = committed.load(corner)
        for fref in committed.FREQUENCIES:
            band, vctrl = committed.lock_point(fit, fref)
            assert band == search_band(fit.clamped_delay, 1 / fref, fit.pcmp_offset, fit.pcmp_offset_band0)
            assert fit.line(band, vctrl) == pytest.approx(1 / fref, rel=1e-4)


def test_release_searches_in_mismatch_samples_and_off_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert from_fit("slow", 1.14)
    assert not from_fit("slow", 1.2)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert not from_fit("slow", 1.14)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert from_fit("slow", 1.14)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert not from_fit("slow", 1.14)
