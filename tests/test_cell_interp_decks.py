import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")
TOLERANCE = 1e-3  # figures are straight-line interpolations printed to six digits

# Cell 0 is printed with no prefix, cell 1 as unlatched_ and cell 2, which the deck never measures, as
# plain_. Shares and levels are percent of 1.2 V.
CELL_FIGURES = {
    "points": 2,
    "high_min_pct": 92.5,         # 1.11 V in point 1
    "low_max_pct": 2.5,           # 0.03 V in point 1
    "rail_high_min_pct": 0,       # point 1 stays below 1.14 V
    "rail_low_min_pct": 31.5,     # point 0: 1.88 to 2.51 ns of the period
    "switch_high_min_pct": 29.5,  # point 1: 0.03 + 0.3 (1.11 - 0.03) at the next cell's rise
    "switch_low_max_pct": 70,     # point 0: 1.2 - 0.3 (1.2) at the next cell's fall
    "crossing_min_pct": 47.5,
    "crossing_max_pct": 50,
    "delay_min_ps": 200,
    "delay_max_ps": 400,
    "tap_duty_error_max_pct": 5,      # point 0: high for 45 percent of the period
    "tap_swing_min_pct": 83.3333,     # point 1: 0.1 to 1.1 V
    "unlatched_points": 2,
    "unlatched_high_min_pct": 101.5,  # every high level is above vdd
    "unlatched_low_max_pct": -1,      # every low level is below ground
    "unlatched_rail_high_min_pct": 31.9024,  # point 0: 0.874634 to 1.512683 ns
    "unlatched_rail_low_min_pct": 32.0096,   # point 1
    "unlatched_switch_high_min_pct": 29.35,
    "unlatched_switch_low_max_pct": 71.15,
    "unlatched_crossing_min_pct": 50.25,
    "unlatched_crossing_max_pct": 50.25,
    "unlatched_delay_min_ps": 150,
    "unlatched_delay_max_ps": 500,
    "unlatched_tap_duty_error_max_pct": 3,  # point 1: 47 percent
    "unlatched_tap_swing_min_pct": 90,      # point 0: 0.06 to 1.14 V
    "plain_points": 0,
    "plain_high_min_pct": 0,
    "plain_low_max_pct": 100,
    "plain_rail_high_min_pct": 0,
    "plain_rail_low_min_pct": 0,
    "plain_switch_high_min_pct": 0,
    "plain_switch_low_max_pct": 100,
    "plain_crossing_min_pct": 0,
    "plain_crossing_max_pct": 100,
    "plain_delay_min_ps": 0,
    "plain_delay_max_ps": 0,
    "plain_tap_duty_error_max_pct": 100,
    "plain_tap_swing_min_pct": 0,
}

INTERP_FIGURES = {
    "step_min_ps": 3,        # code 4 to 5
    "step_max_ps": 29,       # code 6 to 7
    "tap_interval_ps": 250,
    "interp_power_uw": 120,
    "ibuf_pair_power_uw": 240,
}
INTERP_DELAYS = [100, 112, 127, 131, 150, 153, 171, 200]


# RUNNING THE DECKS

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on the path, so the bench measurements cannot be checked")
    return path


def project_copy(tmp_path, patch=None):
    """The include files and the test decks in the tree's own layout, with an optional planted bug."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for path in BENCHES.glob("*.inc"):
        shutil.copy(path, tmp_path / "benches")
    for path in CASES.glob("*_measure_*.sp"):
        shutil.copy(path, tmp_path / "tests" / "cases")
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "tests" / "cases"


def run_deck(folder, name):
    result = subprocess.run([ngspice(), "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, log


def misses(figures, expected):
    """Names whose figure is missing or off its known answer."""
    return sorted(name for name, value in expected.items()
                  if name not in figures or abs(figures[name] - value) > TOLERANCE)


# CELL BENCH

def test_cell_measure_known_answers(tmp_path):
    code, figures, log = run_deck(project_copy(tmp_path), "cell_measure_pwl.sp")
    assert code == 0, log[-2000:]
    assert misses(figures, CELL_FIGURES) == []


def test_cell_measure_point_lines(tmp_path):
    code, _, log = run_deck(project_copy(tmp_path), "cell_measure_pwl.sp")
    assert code == 0, log[-2000:]
    points = [line for line in log.splitlines() if line.startswith("cell ")]
    assert len(points) == 4

    def value(line, name):
        return float(re.search(rf"\b{name} (\S+)", line).group(1))

    # point 0 of cell 0: shape A from 0 to 1.2 V, driver crossing 200 ps before its own
    assert value(points[0], "rail_high") == pytest.approx(41.5, abs=TOLERANCE)
    assert value(points[0], "rail_low") == pytest.approx(31.5, abs=TOLERANCE)
    assert value(points[0], "delay_ps") == pytest.approx(200, abs=TOLERANCE)


def test_cell_measure_fails_on_a_cell_that_does_not_switch(tmp_path):
    code, figures, log = run_deck(project_copy(tmp_path), "cell_measure_flat.sp")
    assert code != 0
    assert "does not switch" in log
    assert "high_min_pct" not in figures


@pytest.mark.parametrize("patch, caught", [
    ("cell_measure_passing_start.patch", {"unlatched_high_min_pct", "unlatched_low_max_pct",
                                          "plain_high_min_pct", "plain_low_max_pct"}),
    ("cell_measure_share_twice.patch", {"rail_low_min_pct", "unlatched_rail_high_min_pct",
                                        "unlatched_rail_low_min_pct", "tap_duty_error_max_pct"}),
    ("cell_measure_swapped_rail.patch", {"rail_low_min_pct", "unlatched_rail_high_min_pct",
                                         "unlatched_rail_low_min_pct"}),
])
def test_cell_measure_catches_planted_bug(tmp_path, patch, caught):
    code, figures, log = run_deck(project_copy(tmp_path, patch), "cell_measure_pwl.sp")
    assert code == 0, log[-2000:]
    assert caught <= set(misses(figures, CELL_FIGURES))


# INTERPOLATOR BENCH

def test_interp_measure_known_answers(tmp_path):
    code, figures, log = run_deck(project_copy(tmp_path), "interp_measure_pwl.sp")
    assert code == 0, log[-2000:]
    assert misses(figures, INTERP_FIGURES) == []
    delays = next(line for line in log.splitlines() if line.startswith("delay_ps"))
    assert [float(value) for value in delays.split()[1:]] == pytest.approx(INTERP_DELAYS, abs=TOLERANCE)


def test_interp_measure_fails_on_a_missing_edge(tmp_path):
    folder = project_copy(tmp_path)
    deck = folder / "interp_measure_pwl.sp"
    text = deck.read_text()
    code_five = "+ 42.303n 0 42.403n 1.2 42.853n 1.2 42.953n 0\n"
    assert code_five in text
    deck.write_text(text.replace(code_five, ""))
    code, figures, log = run_deck(folder, deck.name)
    assert code != 0
    assert "code 5: the iphase edge was not found" in log
    assert "step_min_ps" not in figures


def test_interp_measure_starts_on_the_failing_side(tmp_path):
    code, figures, log = run_deck(project_copy(tmp_path, "interp_measure_no_codes.patch"),
                                  "interp_measure_pwl.sp")
    assert code == 0, log[-2000:]
    assert figures["step_min_ps"] < 1  # the interpolator_monotonic row's limit


@pytest.mark.parametrize("patch, caught", [
    ("interp_measure_swapped_edges.patch", {"step_min_ps", "step_max_ps"}),
    ("interp_measure_delay_twice.patch", {"step_min_ps", "step_max_ps"}),
])
def test_interp_measure_catches_planted_bug(tmp_path, patch, caught):
    code, figures, log = run_deck(project_copy(tmp_path, patch), "interp_measure_pwl.sp")
    assert code == 0, log[-2000:]
    assert caught <= set(misses(figures, INTERP_FIGURES))
