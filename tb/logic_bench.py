import json
import os
import traceback
from pathlib import Path

import cocotb

from closed_loop import CALIBRATION, CTRL, ICODE, LOCKCNT, Case, ClosedLoop
from hilat import analog
from hilat.analog import Fit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
LOCK_TIME = 3e-6
RUN_TIME = 4e-6
SETTLED_ERROR = 5e-12
STOP_TIME = 200e-9
RELOCK_CYCLES = 16
STEP_SHORTER = 0.97     # the stepped period against the locked band's delay at vfast's trip
STUCK_FAST = 0.28           # V, vfast trip well below any lock point
VMON_OFFSET = 0.03
PAST_VSLOW = 0.003          # V from vslow's trip to a forced band's lock point
PAST_VFAST = 0.02
PAST_REACH = 0.001          # V, small enough for lock to come before vslow at typical
RESTART = 0x01
RELOCK = 0x02
FORCE = 0x04


def load_fit(corner):
    return Fit.load(ROOT / "tests" / "cases" / f"fit_{corner}.json")


# REACH OF EACH BAND

def slow_end_delay(fit, band):
    return fit.line(band, fit.vslow_trip)


def pcmp_threshold(fit, period):
    return period + fit.pcmp_offset


def search_band(fit, period):
    """Slowest band that pcmp reads fast, as the search should find it."""
    fast = [band for band in range(4) if fit.clamped_delay(band) < pcmp_threshold(fit, period)]
    return max(fast) if fast else None


# COMMON CHECKS

def check_locked(loop, case, since=0.0):
    first = loop.first(lambda s: s.lock and s.time >= since)
    if case.check(first is not None, "lock never declared"):
        case.check(first.time - since <= LOCK_TIME,
                   f"lock declared {(first.time - since) * 1e6:.2f} us after the start, over {LOCK_TIME * 1e6:.0f} us")
    end = loop.last
    case.check(end.lock == 1, "lock low at the end of the run")
    case.check(end.err == 0, f"err {end.err:02b} at the end of a run that should lock")
    case.check(abs(end.error) < SETTLED_ERROR, f"phase error {end.error * 1e12:.1f} ps at the end, not settled")


def check_clamped(loop, case, err, within=None, lock_allowed=False):
    end = loop.last
    case.check(end.err == err, f"err {end.err:02b} at the end, expected {err:02b}")
    case.check(end.start_req == 1, "clamp released at the end")
    if not lock_allowed:
        case.check(loop.first(lambda s: s.lock) is None, "lock declared")
    if within is not None:
        flagged = loop.first(lambda s: s.err == err)
        case.check(flagged is not None and flagged.time <= within,
                   f"err {err:02b} not set within {within * 1e6:.0f} us")


async def locked_loop(dut, case, fit, fref, **knobs):
    """A loop locked from reset and past the calibration cycles, after which a flag is a loss of lock."""
    loop = ClosedLoop(dut, case, fit, fref, **knobs)
    await loop.reset()
    await loop.run(RUN_TIME, until=lambda s: s.lock)
    for _ in range(CALIBRATION):
        await loop.step()
    case.check(loop.last.lock == 1, "no lock before the case's own step")
    return loop


def releases(loop, start=0):
    samples = loop.samples
    return sum(1 for k in range(max(start, 1), len(samples)) if samples[k - 1].start_req and not samples[k].start_req)


async def forced_restart(loop, band):
    loop.write(CTRL, RESTART | RELOCK | FORCE | band << 3)
    loop.restarted()
    while loop.pending_write is not None:
        await loop.step()
    return len(loop.samples)


# CASES

def lock_case(corner, fref):
    async def run(dut, case):
        loop = ClosedLoop(dut, case, load_fit(corner), fref)
        await loop.reset()
        await loop.run(RUN_TIME)
        check_locked(loop, case)
    return run


def above_reach(corner):
    async def run(dut, case):
        fit = load_fit(corner)
        loop = ClosedLoop(dut, case, fit, 1.15 / fit.clamped_delay(0))
        await loop.reset()
        await loop.run(RUN_TIME)
        check_clamped(loop, case, 0b01)
    return run


def below_reach(corner):
    async def run(dut, case):
        fit = load_fit(corner)
        loop = ClosedLoop(dut, case, fit, 0.87 / slow_end_delay(fit, 3))
        await loop.reset()
        await loop.run(RUN_TIME)
        check_clamped(loop, case, 0b10)
    return run


async def below_reach_at_edge(dut, case):
    """Band 3's lock point 1 mV past vslow's trip, where the search's band can lock before the flag."""
    fit = load_fit("typical")
    loop = ClosedLoop(dut, case, fit, 1.0 / fit.line(3, fit.vslow_trip - PAST_REACH))
    await loop.reset()
    await loop.run(RUN_TIME)
    check_clamped(loop, case, 0b10, lock_allowed=True)
    count = releases(loop)
    case.check(count == 1, f"{count} releases, expected one and no relock")


def band_gap(width):
    """Reference just beyond band 1's slow end, band 2's clamped delay moved to T plus width release delays."""
    async def run(dut, case):
        fit = load_fit("typical")
        period = 1.03 * slow_end_delay(fit, 1)
        shift = period + width * fit.release_delay - fit.clamped_delay(2)
        loop = ClosedLoop(dut, case, fit, 1.0 / period, gap=(1, shift))
        await loop.reset()
        await loop.run(RUN_TIME)
        check_clamped(loop, case, 0b11, within=LOCK_TIME)
    return run


def band_moves(loop):
    bands = [s.band for s in loop.samples]
    return [b for k, b in enumerate(bands[1:], 1) if b != bands[k - 1]]


async def retries_run_out(dut, case):
    """vfast stuck high, so every release asks for a faster band until the third retry."""
    fit = load_fit("typical")
    loop = ClosedLoop(dut, case, fit, 4e8, vmon_offset=STUCK_FAST - fit.vfast_trip)
    await loop.reset()
    await loop.run(RUN_TIME)
    check_clamped(loop, case, 0b11, within=LOCK_TIME)
    moves = band_moves(loop)
    case.check(moves == [2, 3, 2, 1], f"band moves {moves}, expected the search to 3 and two retries")


async def slower_then_faster(dut, case):
    """pcmp fails after the search, so band 2 is released above T after a vslow in band 1."""
    fit = load_fit("typical")
    period = 1.03 * slow_end_delay(fit, 1)
    shift = period + 0.5 * fit.release_delay - fit.clamped_delay(2)
    loop = ClosedLoop(dut, case, fit, 1.0 / period, gap=(1, shift))
    await loop.reset()
    await loop.run(RUN_TIME, until=lambda s: s.start_req == 0)
    loop.set(pcmp_force=False)
    await loop.run(RUN_TIME)
    check_clamped(loop, case, 0b11, within=LOCK_TIME)
    moves = band_moves(loop)
    case.check(moves == [2, 1, 2], f"band moves {moves}, expected the search to 1 and one retry to 2")


def forced_band(slower):
    """The search's own band forced at 500 MHz, or band 3 forced where pcmp reads it slow."""
    async def run(dut, case):
        fit = load_fit("typical")
        if slower:
            band = 3
            threshold = 0.5 * (fit.clamped_delay(2) + fit.clamped_delay(3))
            fref = 1.0 / (threshold - fit.pcmp_offset)
            case.check(search_band(fit, 1.0 / fref) == 2, "band 3 does not read slow above band 2")
        else:
            fref = 5e8
            band = search_band(fit, 1.0 / fref)
        loop = ClosedLoop(dut, case, fit, fref)
        await loop.reset()
        start = await forced_restart(loop, band)
        await loop.run(RUN_TIME)
        after = loop.samples[start:]
        case.check({s.band for s in after} <= {3, band} and after[-1].band == band,
                   f"bands {sorted({s.band for s in after})} after a restart with band {band} forced")
        case.check(all(s.band == band for s in after if s.arm), f"pcmp ran on a band other than the forced {band}")
        if slower:
            check_clamped(loop, case, 0b11)
        else:
            check_locked(loop, case)
    return run


async def forced_past_vslow(dut, case):
    """Band 2 forced with its lock point just past vslow's trip, where lock can come before the flag."""
    fit = load_fit("typical")
    band = 2
    loop = ClosedLoop(dut, case, fit, 1.0 / fit.line(band, fit.vslow_trip - PAST_VSLOW))
    await loop.reset()
    start = await forced_restart(loop, band)
    await loop.run(RUN_TIME)
    check_clamped(loop, case, 0b10, lock_allowed=True)
    count = releases(loop, start)
    case.check(count == 1, f"{count} releases after the restart, expected one and no relock")


async def forced_past_vfast(dut, case):
    """The search's band forced and locked at 500 MHz, then a reference that puts its lock point past vfast's trip."""
    fit = load_fit("typical")
    band = search_band(fit, 2e-9)
    loop = ClosedLoop(dut, case, fit, 5e8)
    await loop.reset()
    start = await forced_restart(loop, band)
    await loop.run(RUN_TIME, until=lambda s: s.lock)
    case.check(loop.last.lock == 1, "no lock before the step")
    loop.set(fref=1.0 / fit.line(band, fit.vfast_trip + PAST_VFAST))
    await loop.run(RUN_TIME)
    check_clamped(loop, case, 0b01, lock_allowed=True)
    count = releases(loop, start)
    case.check(count == 1, f"{count} releases after the restart, expected one and no relock")


async def pcmp_stuck_fast(dut, case):
    """pcmp reads fast on every trial, so band 3 is released with its clamped delay far above T."""
    fit = load_fit("typical")
    middle = 0.5 * (fit.vslow_trip + fit.clamp)
    period = 0.5 * fit.line(3, middle)
    loop = ClosedLoop(dut, case, fit, 1.0 / period, pcmp_force=False)
    await loop.reset()
    await loop.run(3 * RUN_TIME, until=lambda s: s.err != 0)
    check_clamped(loop, case, 0b11)
    count = releases(loop)
    case.check(count == 3, f"{count} releases, expected three ended by the watchdog")
    released = [s for s in loop.samples if not s.start_req]
    case.check(bool(released) and max(s.periods for s in released) > 1.5,
               "the line never reached the harmonic that this case needs")
    await loop.run(1e-6)
    case.check(loop.last.err == 0b11 and loop.last.start_req == 1, "err 11 or the clamp did not hold")


async def force_while_locked(dut, case):
    fit = load_fit("typical")
    loop = await locked_loop(dut, case, fit, 5e8)
    band = loop.last.band
    other = 3 if band != 3 else 2
    loop.write(CTRL, RELOCK | FORCE | other << 3)
    await loop.run(1e-6)
    written = [s for s in loop.samples if s.time > loop.last.time - 1e-6]
    case.check(all(s.band == band and s.lock and s.start_req == 0 for s in written),
               "force bits acted before a restart")
    loop.write(CTRL, RESTART | RELOCK | FORCE | other << 3)
    loop.restarted()
    start = len(loop.samples)
    await loop.run(RUN_TIME)
    armed = [s.band for s in loop.samples[start:] if s.arm]
    case.check(bool(armed) and set(armed) == {other}, f"pcmp ran on bands {sorted(set(armed))} after the restart, "
                                                         f"expected the forced band {other}")


def duty_case(duty):
    async def run(dut, case):
        loop = ClosedLoop(dut, case, load_fit("typical"), 5e8, duty=duty)
        await loop.reset()
        await loop.run(RUN_TIME)
        check_locked(loop, case)
    return run


def vmon_case(offset, fref):
    async def run(dut, case):
        loop = ClosedLoop(dut, case, load_fit("typical"), fref, vmon_offset=offset)
        await loop.reset()
        await loop.run(RUN_TIME)
        check_locked(loop, case)
    return run


def stopped_reference(relock):
    async def run(dut, case):
        loop = await locked_loop(dut, case, load_fit("typical"), 5e8)
        if not relock:
            loop.write(CTRL, 0)
            await loop.step()
        await loop.stop_reference(STOP_TIME)
        case.check(int(dut.lock.value) == 0, "lock still high at the end of the stopped reference")
        stopped_at = loop.time
        start = len(loop.samples)
        await loop.run(RUN_TIME)
        check_relock(loop, case, relock, start)
        check_locked(loop, case, since=stopped_at)
    return run


def frequency_step(relock):
    """From 500 MHz to a reference just faster than the locked band reaches before vfast trips."""
    async def run(dut, case):
        fit = load_fit("typical")
        loop = await locked_loop(dut, case, fit, 5e8)
        band = loop.last.band
        stepped = 1 / (STEP_SHORTER * fit.line(band, fit.vfast_trip))
        case.check(analog.reads_fast(fit.clamped_delay(0), 1 / stepped, fit.pcmp_offset),
                   f"{stepped / 1e6:.0f} MHz is beyond band 0, so no band could relock")
        if not relock:
            loop.write(CTRL, 0)
            await loop.step()
        loop.set(fref=stepped)
        stepped_at = loop.time
        start = len(loop.samples)
        await loop.run(RUN_TIME)
        case.check(bool(loop.losses), "no loss of lock after the step")
        check_relock(loop, case, relock, start)
        if relock:
            check_locked(loop, case, since=stepped_at)
        else:
            end = loop.last
            case.check(end.lock == 0 and end.err == 0, f"lock {end.lock} and err {end.err:02b} at the end, "
                                                       "expected the loop left running unlocked")
    return run


def check_relock(loop, case, relock, start):
    """A loss restarts the sequence only with relock set."""
    starts = [k for k in range(start, len(loop.samples)) if loop.samples[k].start_req]
    losses = [k for k in loop.losses if k >= start]
    if relock and losses:
        case.check(bool(starts) and starts[0] - losses[0] <= RELOCK_CYCLES,
                   f"no new start within {RELOCK_CYCLES} cycles of the loss with relock set")
    else:
        case.check(not starts, "clamped again with relock clear or with no loss")


def lockcnt_case(setting, corner="typical", fref=5e8):
    async def run(dut, case):
        loop = ClosedLoop(dut, case, load_fit(corner), fref)
        await loop.reset()
        loop.write(LOCKCNT, setting)
        await loop.run(RUN_TIME)
        check_locked(loop, case)
    return run


async def icode_while_locked(dut, case):
    loop = await locked_loop(dut, case, load_fit("typical"), 5e8)
    start = len(loop.samples)
    loop.write(ICODE, 5)
    sample = await loop.step()
    case.check(sample.icode == 0x1F, f"icode {sample.icode:#04x} after writing code 5, expected 0x1f")
    await loop.run(1e-6)
    case.check(all(s.lock for s in loop.samples[start:]), "lock fell after the register write")


CASES = {}
for corner in CORNERS:
    for fref in (4e8, 5e8, 6e8):
        CASES[f"lock_{corner}_{fref / 1e6:.0f}mhz"] = lock_case(corner, fref)
for corner in CORNERS:
    CASES[f"above_reach_{corner}"] = above_reach(corner)
    CASES[f"below_reach_{corner}"] = below_reach(corner)
CASES["below_reach_at_band_3_edge"] = below_reach_at_edge
CASES["band_gap_narrow"] = band_gap(0.5)
CASES["band_gap_wide"] = band_gap(2.0)
CASES["calibration_retries_run_out"] = retries_run_out
CASES["calibration_slower_then_faster"] = slower_then_faster
CASES["forced_band"] = forced_band(False)
CASES["forced_band_too_slow"] = forced_band(True)
CASES["forced_band_past_vslow"] = forced_past_vslow
CASES["forced_band_past_vfast"] = forced_past_vfast
CASES["pcmp_stuck_fast"] = pcmp_stuck_fast
CASES["force_written_while_locked"] = force_while_locked
CASES["duty_40"] = duty_case(0.4)
CASES["duty_60"] = duty_case(0.6)
for offset in (VMON_OFFSET, -VMON_OFFSET):
    for fref in (4e8, 6e8):
        CASES[f"vmon_{offset * 1e3:+.0f}mv_{fref / 1e6:.0f}mhz"] = vmon_case(offset, fref)
CASES["stopped_reference_relock_set"] = stopped_reference(True)
CASES["stopped_reference_relock_clear"] = stopped_reference(False)
CASES["frequency_step_relock_set"] = frequency_step(True)
CASES["frequency_step_relock_clear"] = frequency_step(False)
for setting in range(4):
    CASES[f"lockcnt_{16 * (setting + 1)}"] = lockcnt_case(setting)
for corner in CORNERS:
    for setting in (0, 2, 3):
        CASES[f"lockcnt_{16 * (setting + 1)}_{corner}_400mhz"] = lockcnt_case(setting, corner, 4e8)
CASES["icode_while_locked"] = icode_while_locked


@cocotb.test()
async def logic_bench(dut):
    results = {}
    only = os.environ.get("LOGIC_CASES")
    for name, body in CASES.items():
        if only and name not in only.split(","):
            continue
        case = Case(name)
        try:
            await body(dut, case)
            for loop in case.loops:
                loop.compare()
        except Exception:
            case.fail("the case stopped: " + traceback.format_exc().strip().splitlines()[-1])
        results[name] = case.failures
        dut._log.info("%s %s", name, "passed" if not case.failures else "FAILED")
        for failure in case.failures:
            dut._log.info("    %s", failure)
    Path(os.environ["LOGIC_SUMMARY"]).write_text(json.dumps(results, indent=1))
