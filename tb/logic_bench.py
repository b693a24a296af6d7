import json
import os
import traceback
from pathlib import Path

import cocotb

from closed_loop import (CALIBRATION, CTRL, FIRST_WRITE, FORCE, ICODE, LOCKCNT, RELOCK, RESTART, STATUS, SYNC_STAGES,
                         Case, ClosedLoop)
from hilat import analog, sequence
from hilat.analog import LINE_EDGE, Fit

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
READ_CYCLES = 2             # clk_div edges from a read address to its data on reg_rdata
LOCK_READ_CYCLES = 3        # the same for the lock bit, which passes a synchroniser too


def load_fit(corner):
    return Fit.load(ROOT / "tests" / "cases" / f"fit_{corner}.json")


# REACH OF EACH BAND

def slow_end_delay(fit, band):
    return fit.line(band, fit.vslow_trip)


def search_band(fit, period):
    return sequence.search_band(fit.clamped_delay, period, fit.pcmp_offset, fit.pcmp_offset_band0)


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
            fref = 1.0 / (LINE_EDGE * threshold - fit.pcmp_offset)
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
        case.check(analog.reads_fast(fit.clamped_delay(0), 1 / stepped, fit.pcmp_offset_band0, analog.BAND0_EDGE),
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


# REGISTERS AND RETRIES

REGISTER_NAMES = {CTRL: "ctrl", ICODE: "icode", LOCKCNT: "lockcnt", STATUS: "status"}


async def read_register(loop, address):
    """reg_rdata one clk_div edge after the address is driven."""
    loop.read(address)
    sample = await loop.step()
    return sample.rdata


def check_status(loop, case, start):
    """Status read back against the outputs: band and err one edge late, lock three edges late.

    The lock bit passes a synchroniser, so it is judged only where the lock pin held for four edges.
    """
    samples = loop.samples
    for k in range(max(start, 4), len(samples)):
        rdata, before = samples[k].rdata, samples[k - 1]
        band, err, lock = rdata >> 3 & 3, rdata >> 1 & 3, rdata & 1
        now = f"at {samples[k].time * 1e9:.1f} ns"
        case.check(rdata >> 5 == 0, f"status {rdata:#04x} sets bits above band {now}")
        case.check((band, err) == (before.band, before.err),
                   f"status reads band {band} and err {err:02b} {now}, the outputs gave band {before.band} "
                   f"and err {before.err:02b}")
        steady = {s.lock for s in samples[k - 4:k]}
        if len(steady) == 1:
            case.check(lock == before.lock, f"status reads lock {lock} {now} after four edges of lock {before.lock}")


async def register_read_back(dut, case):
    """Reset values, written values with the unused bits dropped, and the status through a search, a lock and err 01."""
    fit = load_fit("typical")
    loop = ClosedLoop(dut, case, fit, 5e8)
    await loop.reset()
    for _ in range(FIRST_WRITE):
        await loop.step()
    for address, expected in ((CTRL, RELOCK), (ICODE, 0x00), (LOCKCNT, 0x01)):
        value = await read_register(loop, address)
        case.check(value == expected, f"{REGISTER_NAMES[address]} reads {value:#04x} after reset, "
                                      f"expected {expected:#04x}")

    # every field written, restart and the unused bits left out of the read
    writes = ((CTRL, 0xE0 | RELOCK | FORCE | 1 << 3, RELOCK | FORCE | 1 << 3),
              (ICODE, 0xFD, 0x05), (LOCKCNT, 0xFE, 0x02), (CTRL, RELOCK | 2 << 3, RELOCK | 2 << 3))
    for address, data, expected in writes:
        loop.write(address, data)
        while loop.pending_write is not None:
            await loop.step()
        value = await read_register(loop, address)
        case.check(value == expected, f"{REGISTER_NAMES[address]} reads {value:#04x} after writing {data:#04x}, "
                                      f"expected {expected:#04x}")
    case.check(loop.last.icode == 0x1F, f"icode {loop.last.icode:#04x} after writing code 5, expected 0x1f")

    loop.read(STATUS)
    await loop.step()
    start = len(loop.samples)
    await loop.run(RUN_TIME, until=lambda s: s.lock)
    await loop.run(CALIBRATION / loop.analog.fref * 4)
    case.check(any(s.rdata & 1 for s in loop.samples[start:]), "status never read lock")
    case.check(loop.last.rdata >> 3 & 3 == search_band(fit, 2e-9), "status does not read the searched band at lock")
    check_status(loop, case, start)

    # a reference beyond band 0, so the search ends with err 01
    loop = ClosedLoop(dut, case, fit, 1.15 / fit.clamped_delay(0))
    await loop.reset()
    await loop.run(RUN_TIME, until=lambda s: s.err != 0)
    await loop.run(8 / loop.analog.fref * 4)
    check_clamped(loop, case, 0b01)
    case.check(loop.last.rdata == 0x02, f"status {loop.last.rdata:#04x} with err 01 in band 0, expected 0x02")
    check_status(loop, case, 0)


async def restart_alone_keeps_relock(dut, case):
    """0x01 restarts with relock left set, so a later step past the band's reach still relocks."""
    fit = load_fit("typical")
    loop = await locked_loop(dut, case, fit, 5e8)
    loop.write(CTRL, RESTART)
    loop.restarted()
    start = len(loop.samples)
    await loop.run(RUN_TIME, until=lambda s: s.start_req)
    await loop.run(RUN_TIME, until=lambda s: s.lock)
    case.check(releases(loop, start) == 1, f"{releases(loop, start)} releases after 0x01, expected a restart "
                                           "and one release")
    for _ in range(CALIBRATION):
        await loop.step()
    value = await read_register(loop, CTRL)
    case.check(value == RELOCK, f"ctrl reads {value:#04x} after 0x01, expected {RELOCK:#04x}")

    loop.set(fref=1 / (STEP_SHORTER * fit.line(loop.last.band, fit.vfast_trip)))
    stepped_at = loop.time
    start = len(loop.samples)
    await loop.run(RUN_TIME)
    case.check(bool(loop.losses), "no loss of lock after the step")
    check_relock(loop, case, True, start)
    check_locked(loop, case, since=stepped_at)


async def restart_alone_keeps_force(dut, case):
    """Force bits written without a restart, then 0x01: the restart takes the forced band."""
    fit = load_fit("typical")
    band = search_band(fit, 2e-9) - 1
    if not case.check(band >= 0 and analog.lockable(fit, 5e8, band) is not None,
                      "no band below the searched one locks at 500 MHz"):
        return
    loop = await locked_loop(dut, case, fit, 5e8)
    written = RELOCK | FORCE | band << 3
    loop.write(CTRL, written)
    while loop.pending_write is not None:
        await loop.step()
    loop.write(CTRL, RESTART)
    loop.restarted()
    start = len(loop.samples)
    restarted_at = loop.time
    await loop.run(RUN_TIME)
    armed = {s.band for s in loop.samples[start:] if s.arm}
    case.check(armed == {band}, f"pcmp ran on bands {sorted(armed)} after 0x01, expected the forced {band}")
    case.check(loop.last.band == band, f"band {loop.last.band} at the end, expected the forced {band}")
    check_locked(loop, case, since=restarted_at)
    value = await read_register(loop, CTRL)
    case.check(value == written, f"ctrl reads {value:#04x} after 0x01, expected {written:#04x}")


async def run_to_retry(loop, band):
    """Runs until the clamp closes in the given band straight from a release, as a retry to it does."""
    end = loop.time + RUN_TIME
    while loop.time < end:
        released = bool(loop.samples) and not loop.last.start_req
        sample = await loop.step()
        if released and sample.start_req and sample.band == band:
            return True
    return False


async def retries_cleared_after_lock(dut, case):
    """Three starts that each need a retry, the second and third after lock held for the watchdog time.

    vfast is held set until the retry to the next faster band, which then locks. With the count
    kept across relocks the third retry ends with err 11.
    """
    fit = load_fit("typical")
    fref = 5e8
    searched = search_band(fit, 1 / fref)
    faster = searched - 1 if searched else -1
    if not case.check(faster >= 0 and analog.lockable(fit, fref, faster) is not None,
                      "no band below the searched one locks at 500 MHz"):
        return
    stuck = STUCK_FAST - fit.vfast_trip
    loop = ClosedLoop(dut, case, fit, fref, vmon_offset=stuck)
    await loop.reset()
    for start in range(3):
        if not case.check(await run_to_retry(loop, faster), f"no retry to band {faster} in start {start + 1}"):
            return
        loop.set(vmon_offset=0.0)
        begun = loop.time
        locked = await loop.run(RUN_TIME, until=lambda s: s.lock)
        if not case.check(locked is not None and loop.time - begun <= LOCK_TIME,
                          f"no lock within {LOCK_TIME * 1e6:.0f} us of the retry in start {start + 1}"):
            return
        held = [await loop.step() for _ in range(CALIBRATION + SYNC_STAGES)]
        case.check(all(s.lock for s in held), f"lock did not hold for the watchdog time in start {start + 1}")
        if start < 2:
            loop.set(vmon_offset=stuck)
    case.check(loop.last.err == 0 and loop.last.band == faster,
               f"err {loop.last.err:02b} in band {loop.last.band} at the end, expected a lock in band {faster}")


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
CASES["register_read_back"] = register_read_back
CASES["restart_alone_keeps_relock"] = restart_alone_keeps_relock
CASES["restart_alone_keeps_force"] = restart_alone_keeps_force
CASES["retries_cleared_after_lock"] = retries_cleared_after_lock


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
