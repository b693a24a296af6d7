import numpy as np
import pytest

from hilat import loop
from hilat.measure import MeasureError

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
    run = loop.Timeline(5e8, 0.15, loop.STEP_CHANGE_ERROR, loop.WINDOW_STEPS, code_change=True, restart=True)
    assert run.release == 0 and run.window == run.settle
    text = loop.stimulus(run, 1.2, 3, 0.6, state)
    assert ".ic v(xtop.vctrl)=0.6" in text and "xcl.nbias" not in text and "snapshot=0" in text
