import numpy as np
import pytest

from hilat import stopped
from hilat.measure import MeasureError

PS = 1e-12


# RECOVERY COUNT

def test_recovery_counts_from_the_restart_edge():
    distances = np.array([300, 120, 40, 11, 9, 4, 2, 1, 1, 1, 1, 1, 1]) * PS
    assert stopped.recovery_cycle(distances) == 5


def test_a_late_excursion_restarts_the_count():
    distances = np.array([300, 8, 6, 4, 12, 3, 2, 1, 1, 1, 1, 1, 1]) * PS
    assert stopped.recovery_cycle(distances) == 6


def test_in_place_from_the_first_edge():
    assert stopped.recovery_cycle(np.full(10, 2 * PS)) == 1


def test_back_only_at_the_end_is_not_recovered():
    distances = np.array([300] * 20 + [5] * 7) * PS
    assert stopped.recovery_cycle(distances) is None
    assert stopped.recovery_cycle(np.append(distances, 5 * PS)) == 21


def test_tolerance_is_ten_picoseconds():
    assert stopped.recovery_cycle(np.array([10.5, 9.5] + [1] * 8) * PS) == 2
    assert stopped.recovery_cycle(np.array([20, 10.5] + [1] * 8) * PS) == 3


@pytest.mark.parametrize("distances", [[], [1e-12] * 3, [1e-12, np.nan] * 5, [-1e-12] * 10, "garbled"])
def test_bad_series_fail(distances):
    with pytest.raises(MeasureError):
        stopped.recovery_cycle(distances)


# ERRORS BY DESCENT

def test_errors_follow_the_line_past_half_a_period():
    period = 2e-9
    starts = np.arange(4) * period
    delays = np.zeros((4, 8))
    delays[:, 7] = np.array([3.0, 2.5, 2.1, 2.0]) * 1e-9
    assert np.allclose(stopped.descended_errors(starts, delays), [1e-9, 0.5e-9, 0.1e-9])


# STOPS

def test_long_stop_leaves_out_200_ns_of_edges():
    for fref, missing in ((5e8, 100), (6e8, 120)):
        assert stopped.stop_cycles(fref, stopped.LONG_STOP) == missing
        plan, restart = stopped.segments(fref, missing, 20)
        lengths = [segment.stop for _, segment in plan]
        given = sum(len(segment.edges) for _, segment in plan)
        first_after = lengths[0] + lengths[1] + restart
        assert [name for name, _ in plan] == ["held", "gap", "restart"]
        assert first_after - stopped.HELD_CYCLES == missing
        assert given == stopped.HELD_CYCLES + 21
        assert plan[1][1].steps == stopped.GAP_STEPS and not plan[1][1].edges


def test_short_stop_is_one_run():
    plan, restart = stopped.segments(5e8, 2, 20)
    (name, segment), = plan
    assert name == "stopped" and restart == stopped.HELD_CYCLES + 2
    assert segment.edges[stopped.HELD_CYCLES - 1] == stopped.HELD_CYCLES - 1
    assert segment.edges[stopped.HELD_CYCLES] == restart


def test_reference_has_no_edge_in_the_stop():
    plan, _ = stopped.segments(5e8, 2, 3)
    segment = plan[0][1]
    pairs = stopped.reference_pwl(segment, 1.2).split()
    times = np.array([float(x) for x in pairs[0::2]])
    values = np.array([float(x) for x in pairs[1::2]])
    rises = times[1:][(values[1:] > 0.6) & (values[:-1] < 0.6)] / segment.period
    assert np.allclose(np.floor(rises), list(range(stopped.HELD_CYCLES)) + [14, 15, 16, 17])


def test_segment_stimulus_carries_only_its_own_edges():
    (name, segment), = stopped.segments(5e8, 2)[0]
    text = stopped.stimulus(segment, 1.2, 1, 0.0, [".ic v(xtop.vctrl)=0.5"],
                            reference=stopped.reference_pwl(segment, 1.2))
    vref = next(line for line in text.splitlines() if line.startswith("vref refsrc 0 pwl("))
    values = [float(x) for x in vref[vref.index("(") + 1:vref.rindex(")")].split()]
    rises = values[2::8]
    assert len(rises) == len(segment.edges)
    assert float(rises[stopped.HELD_CYCLES]) == pytest.approx((stopped.HELD_CYCLES + 2) * 2e-9 + 10e-12)
