import numpy as np
import pytest

from hilat import loop
from hilat.analog import ModelError
from hilat.measure import MeasureError
from hilat.model import choose, step_response
from test_model import BIAS_LAG, synthetic

NAMES = ["time", "v(tap7)", "v(xtop.vctrl)", "v(xtop.xbias.l3)", "v(n.xtop.xm1.nsg13_lv_nmos#gp)", "v(vsupply)",
         "i(vsup)"]


def write_raw(path, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(NAMES)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(NAMES)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())


# START RUN STATE

def test_state_is_the_last_point_of_circuit_nodes(tmp_path):
    raw = tmp_path / "snapshot.raw"
    write_raw(raw, [[0.0, 0.1, 0.5, 0.2, 0.3, 1.2, -0.01], [1e-9, 1.1, 0.52, 0.21, 0.31, 1.2, -0.011]])
    state = loop.read_state(raw)
    assert state == [".ic v(tap7)=1.1", ".ic v(xtop.vctrl)=0.52"]
    assert not raw.exists()


def test_short_raw_file_fails(tmp_path):
    raw = tmp_path / "snapshot.raw"
    write_raw(raw, [[0.0, 0.1, 0.5, 0.2, 0.3, 1.2, -0.01]], points=2)
    with pytest.raises(MeasureError):
        loop.read_state(raw)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_state(tmp_path / "snapshot.raw")


# TIMELINES

def test_start_run_stops_settled_on_a_cycle_boundary():
    start = loop.Timeline(5e8, 0.15, 30e-12, loop.SETTLING_STEPS, until_settled=True)
    assert start.stop == start.window == loop.RELEASE_CYCLES + start.settle
    assert float(start.stop).is_integer()
    assert "snapshot=1" in loop.stimulus(start, 1.2, 3, 0.6)


def test_restarted_run_has_no_release_and_no_preset():
    state = [".ic v(xtop.vctrl)=0.6"]
    run = loop.Timeline(5e8, 0.15, loop.STEP_CHANGE_ERROR, loop.WINDOW_STEPS, restart=True)
    assert run.release == 0 and run.window == run.settle
    text = loop.stimulus(run, 1.2, 3, 0.6, state)
    assert ".ic v(xtop.vctrl)=0.6" in text and "xcl.nbias" not in text and "snapshot=0" in text


# SECOND STEP

def test_second_step_follows_the_first_reaction():
    run = loop.Timeline(5e8, 0.15, 2e-12, loop.SETTLING_STEPS, time_constant=7.0, restart=True,
                        second_step=True)
    assert run.second_step == run.step + run.after_step
    assert run.stop == run.second_step + run.after_step + 1.5
    assert run.shift(run.step - 1) == 0.0
    assert run.shift(run.step) == pytest.approx(run.period / 8)
    assert run.shift(run.second_step) == pytest.approx(run.period * 3 / 16)
    rises = [float(x) for x in loop.reference_pwl(run, 1.2).split()[::2]][1::4]
    assert rises[run.second_step] - rises[run.second_step - 1] == pytest.approx(run.period * 17 / 16)


def test_one_step_run_has_no_second_step():
    run = loop.Timeline(4e8, 0.15, 30e-12, loop.SETTLING_STEPS, time_constant=7.0)
    assert run.second_step is None
    assert run.shift(10_000) == pytest.approx(run.period / 8)


# MODEL SERIES

def test_model_series_with_one_step_is_the_model_step_response():
    fit = synthetic(lag=dict(BIAS_LAG, phase_step=[5e-12, 8e-12, -6e-12]))
    point = choose(fit, 5e8)
    ours = loop.model_errors(point, 5e8, -3e-12, 60, {1: 2e-9 / 8})
    assert np.allclose(ours, step_response(point, 5e8, -3e-12, 60), atol=1e-18)


def test_second_model_step_reacts_like_half_the_first():
    fit = synthetic(lag=dict(BIAS_LAG, phase_step=[5e-12, 8e-12, -6e-12]))
    point = choose(fit, 5e8)
    e = loop.model_errors(point, 5e8, 0.0, 240, {1: 2e-9 / 8, 120: 2e-9 / 16})
    first = loop.reactions(e[:120], 1)
    second = loop.reactions(e[119:], 1)
    assert np.abs(second[:40] - first[:40] / 2).max() < 0.01 * np.abs(first).max()


# FIRST REACTION AND NOISE

def test_first_reaction_ratio_in_both_orders():
    transistor = np.array([-4.0, -4.2, -3.8, -4.0, -254.0, 6.0, 20.0, 30.0]) * 1e-12
    model_e = np.array([1.0, 1.0, 1.0, 1.0, -249.0, 12.0, 25.0, 30.0]) * 1e-12
    assert loop.first_reaction(model_e, transistor, 4) == pytest.approx(11.0 / 10.0)
    assert loop.first_reaction(transistor, model_e, 4) == pytest.approx(10.0 / 11.0)


def test_first_reaction_against_none_fails():
    flat = np.array([1.0, 1.0, 1.0, 1.0, -249.0, 1.0, 2.0]) * 1e-12
    with pytest.raises(ModelError):
        loop.first_reaction(flat, flat, 4)


def test_noise_is_the_spread_over_the_allowance():
    e = np.array([-4.1, -4.3, -3.9, -4.0, -4.2, -4.1])
    # 0.4 ps against 20 percent of a 40 ps peak
    assert loop.noise_share(e, 0.2 * 40.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        loop.noise_share(e, 0.0)


def test_limits_come_from_the_rows():
    assert loop.row_limit("model_agreement", "max") == 20.0
    assert loop.row_limit("first_reaction", "min") == 0.9
    with pytest.raises(MeasureError):
        loop.row_limit("no_such_row", "max")


def test_preset_runs_take_t_over_100():
    slow = loop.Timeline(4e8, 0.15, 30e-12, loop.PRESET_STEPS, time_constant=7.0)
    assert "trtol=14" in loop.stimulus(slow, 1.2, 3, 0.6) and "tstep=2.50000e-11" in loop.stimulus(slow, 1.2, 3, 0.6)


def test_second_model_step_takes_the_changes_fitted_at_its_size():
    scaled = synthetic(lag=dict(BIAS_LAG, phase_step=[5e-12, 8e-12, -6e-12]))
    fitted = synthetic(lag=dict(BIAS_LAG, phase_step=[5e-12, 8e-12, -6e-12], phase_step_half=[4e-12, 6e-12, -4e-12]))
    series = [loop.model_errors(choose(fit, 5e8), 5e8, 0.0, 240, {1: 2e-9 / 8, 120: 2e-9 / 16})
              for fit in (scaled, fitted)]
    assert np.allclose(series[0][:120], series[1][:120], atol=1e-18)
    # the step's own cycle carries the edge in flight, the next cycle the first launch after it
    assert series[1][120] - series[0][120] == pytest.approx(1.5e-12, abs=0.1e-12)
    assert series[1][121] - series[0][121] == pytest.approx(2e-12, abs=0.3e-12)
