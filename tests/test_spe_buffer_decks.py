import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hilat import committed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I | re.M)


# RUNNER

def run_deck(case, tmp_path, edit=None):
    """Runs a known-answer deck with its include taken from benches/, and returns its figures and exit code."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path, so the deck measurements cannot be checked"
    text = (CASES / case).read_text()
    text = re.sub(r"^\.include\s+\.\./\.\./(\S+)", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    assert ".include /" in text, f"{case} includes no measurement file from benches/"
    if edit:
        text = edit(text)
    deck = tmp_path / case
    deck.write_text(text)
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(proc.stdout)}
    return figures, proc.returncode, proc.stdout + proc.stderr


def replace(old, new):
    def edit(text):
        assert old in text, f"{old!r} is not in the deck"
        return text.replace(old, new)
    return edit


# SPE MEASUREMENTS

def q(dv3, dv5, net3, net5):
    return dv3 * (net5 - net3) / (dv5 - dv3) - net3


PFD_NET = (400 - 394) - 3.5
PUMP_MID = q(0.25, 40.25, 1, 400)
PUMP_LOW = q(-0.1, 39.9, -2, 398)
PUMP_HIGH = q(0.5, 40.5, 0, 400)


def test_spe_parts_known_answers(tmp_path):
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path)
    assert code == 0, log[-2000:]
    assert figures["skew_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["pfd_net_ps"] == pytest.approx(PFD_NET, abs=0.01)
    assert figures["pump_net_ps"] == pytest.approx(PUMP_MID, abs=0.01)
    assert figures["pump_net_low_ps"] == pytest.approx(PUMP_LOW, abs=0.01)
    assert figures["pump_net_high_ps"] == pytest.approx(PUMP_HIGH, abs=0.01)
    assert figures["spe_parts_ps"] == pytest.approx(abs(PFD_NET + PUMP_MID + 3.5), abs=0.02)
    assert figures["spe_sum_ps"] == pytest.approx(PFD_NET + PUMP_MID + 3.5, abs=0.02)
    assert figures["overlap_ps"] == pytest.approx(300, abs=0.1)
    assert figures["pfd_gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["full_pulses"] == 1
    assert figures["false_edges"] == 0


def test_spe_range_takes_the_high_end_when_it_is_worst(tmp_path):
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path)
    assert code == 0, log[-2000:]
    assert figures["spe_parts_range_ps"] == pytest.approx(abs(PFD_NET + PUMP_HIGH + 3.5), abs=0.02)


def test_spe_range_takes_the_low_end_when_it_is_worst(tmp_path):
    # the low end's pump charge made the largest: dv3 of 2 mV gives about 18 ps
    edit = replace("d5=302 vc0=0.33 dv3=-0.1m dv4=1m dv5=39.9m", "d5=302 vc0=0.33 dv3=2m dv4=1m dv5=42m")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    low = q(2, 42, -2, 398)
    assert figures["pump_net_low_ps"] == pytest.approx(low, abs=0.01)
    assert figures["spe_parts_range_ps"] == pytest.approx(abs(PFD_NET + low + 3.5), abs=0.02)


def test_spe_skew_has_its_sign(tmp_path):
    # mon8 ahead of mon0 by 3.5 ps
    edit = replace("Vmon8 mon8 0 pwl(0 0 9.1835n 0 9.2235n {vdd})", "Vmon8 mon8 0 pwl(0 0 9.1765n 0 9.2165n {vdd})")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    assert figures["skew_ps"] == pytest.approx(-3.5, abs=0.01)
    assert figures["pfd_net_ps"] == pytest.approx(6 + 3.5, abs=0.01)
    assert figures["spe_sum_ps"] == pytest.approx(6 + PUMP_MID, abs=0.02)


def test_spe_blind_time_takes_the_later_of_reset_and_arm(tmp_path):
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path)
    assert code == 0, log[-2000:]
    assert figures["reset_end_ps"] == pytest.approx(350, abs=0.5)
    assert figures["arm_back_ps"] == pytest.approx(450, abs=0.5)
    assert figures["blind_ps"] == pytest.approx(450, abs=0.5)
    assert figures["ready_ps"] == pytest.approx(450, abs=0.5)


def test_spe_blind_time_is_the_reset_when_the_arm_stays_high(tmp_path):
    edit = replace("Xpfd detector\n", "Xpfd detector arm_min=0.95\n")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    assert figures["arm_back_ps"] == pytest.approx(0, abs=0.5)
    assert figures["blind_ps"] == pytest.approx(350, abs=0.5)
    assert figures["ready_ps"] == pytest.approx(400, abs=0.5)


def test_spe_reset_later_than_arm_counts(tmp_path):
    edit = replace("Xpfd detector\n", "Xpfd detector reset_off=14.40n\n")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    assert figures["blind_ps"] == pytest.approx(550, abs=0.5)


def test_spe_without_the_range_ends_prints_no_range(tmp_path):
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, replace(".param ends=1", ".param ends=0"))
    assert code == 0, log[-2000:]
    assert "spe_parts_range_ps" not in figures
    assert figures["pump_net_ps"] == pytest.approx(PUMP_MID, abs=0.01)


def test_spe_false_edge_is_counted(tmp_path):
    # a pulse on up after rst in each of the three sets
    edit = replace("Bup up 0 v = v(u3p) + v(u4p) + v(u5p)",
                   "Bup up 0 v = v(u3p) + v(u4p) + v(u5p) + (time > 1n ? (time < 1.2n ? vdd : 0) : 0)")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    assert figures["false_edges"] == 3


def test_spe_missing_monitor_edge_fails(tmp_path):
    edit = replace("Vmon8 mon8 0 pwl(0 0 9.1835n 0 9.2235n {vdd})", "Vmon8 mon8 0 0")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code != 0
    assert "spe_parts_ps" not in figures


def test_spe_missing_reset_fall_fails_the_blind_time(tmp_path):
    edit = replace("Xpfd detector\n", "Xpfd detector reset_off=20n\n")
    figures, code, log = run_deck("spe_measure_pwl.sp", tmp_path, edit)
    assert code != 0 or figures.get("blind_ps", 1e12) > 1e6


# BUFFER DUTY MEASUREMENT

DUTIES = [50, 48, 52.5, 49, 51, 47.25, 53, 50.5]


def test_buffer_duties_known_answers(tmp_path):
    figures, code, log = run_deck("buffer_measure_pwl.sp", tmp_path)
    assert code == 0, log[-2000:]
    for tap, duty in enumerate(DUTIES):
        assert figures[f"duty_{tap}"] == pytest.approx(duty, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(47.25, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(53.0, abs=0.01)


def test_buffer_extremes_at_the_first_and_last_taps(tmp_path):
    # the lowest duty on tap0 and the highest on tap7, the other order from the deck's own
    edit = lambda text: replace(".param duty0=50", ".param duty0=46.5")(
        replace(".param duty7=50.5", ".param duty7=54.5")(text))
    figures, code, log = run_deck("buffer_measure_pwl.sp", tmp_path, edit)
    assert code == 0, log[-2000:]
    assert figures["duty_min_pct"] == pytest.approx(46.5, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(54.5, abs=0.01)


def test_buffer_missing_tap_fails(tmp_path):
    edit = lambda text: re.sub(r"^Vtap3 tap3 0 .*$", "Vtap3 tap3 0 0", text, flags=re.M)
    figures, code, log = run_deck("buffer_measure_pwl.sp", tmp_path, edit)
    assert code != 0
    assert "duty_min_pct" not in figures


# BUFFER LOCK POINT

def test_buffer_lock_include_matches_the_committed_fits():
    assert committed.INCLUDE.read_text() == committed.render(), "run python3 -m hilat.committed"


def test_buffer_lock_point_of_the_slow_corner(tmp_path):
    _, fit = committed.load("slow")
    band, vctrl = committed.lock_point(fit, 6e8)
    figures, code, log = run_deck("buffer_lock_pick.sp", tmp_path)
    assert code == 0, log[-2000:]
    assert figures["lock_band"] == band
    assert figures["lock_vctrl"] == pytest.approx(vctrl, abs=1e-5)


@pytest.mark.parametrize("old, new", [(".temp 125", ".temp 27"), (".param fref=6e8", ".param fref=5.5e8"),
                                      (".param vdd=1.14", ".param vdd=1.2")])
def test_buffer_lock_point_off_the_corners_is_left_to_the_search(tmp_path, old, new):
    figures, code, log = run_deck("buffer_lock_pick.sp", tmp_path, replace(old, new))
    assert code == 0, log[-2000:]
    assert figures["lock_band"] == -1
