from dataclasses import dataclass

import numpy as np

from hilat.analog import Analog, race_edge, reads_fast

DIVIDE = 4                 # reference cycles per clk_div cycle
CLEAN_CYCLES = 3           # window cycles after a raw vmon flag before the lock pin may rise again
SETTLED = 5e-12            # |e| below which the loop counts as settled for lock time
LOCK_HOLD = 32             # clk_div cycles that a lock must hold before a run ends
RUN_LIMIT = 8e-6           # a cold start still running after this is counted as not settled
HARMONIC = 1.5             # line delay over T above which a running loop sits on a harmonic
WATCHDOG = 128            # clk_div cycles after a release for lock, and for flags to count as calibration


# LOGIC SEQUENCE

class Sequence:
    """The logic's sequence, clocked once per clk_div cycle, register for register as in rtl/.

    clock() takes the raw analog values at a clk_div edge. band, start_req, arm, err and locked are
    the flop outputs after that edge, and lock_pin() adds the raw vmon flags.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        """rst_n asserted: every flop takes its reset value at once."""
        self.reset_meta = self.reset_done = False
        self.writes = []
        self._registers_reset()
        self._sequencer_reset()

    def write(self, address, data):
        """A register write taken at the next clock edge."""
        self.writes.append((address & 3, data & 0xFF))

    @property
    def icode(self):
        return (1 << self.code) - 1

    @property
    def lock(self):
        return self.locked

    def lock_pin(self, vfast, vslow):
        return bool(self.locked) and self.clean == CLEAN_CYCLES and not (vfast or vslow)

    def flag(self, vfast, vslow):
        """A raw vmon flag between clock edges, as while the reference is stopped."""
        if vfast or vslow:
            self._flag_clear()

    # RESET VALUES

    def _registers_reset(self):
        self.restart, self.relock, self.force_band, self.forced_band = False, True, False, 0
        self.code, self.lockcnt = 0, 1

    def _sequencer_reset(self):
        self.state, self.band, self.start_req, self.released, self.err = "start", 3, 1, False, 0
        self.settle_count, self.measure_next, self.searching = 0, False, False
        self.forced, self.forced_choice, self.retries = False, 0, 0
        self.moved_slower = self.locked_once = False
        self.fast_count = self.slow_count = self.lost_count = self.watchdog_count = 0
        self.lock_held = 0
        self.sync_meta = self.sync = (False, False, False, False)
        self.active, self.arm, self.phase, self.index, self.slow_votes = False, 0, 0, 0, 0
        self._detector_reset()

    def _detector_reset(self):
        self._flag_clear()
        self.held = self.missed = 0
        self.locked = 0

    def _flag_clear(self):
        """A raw flag holds the detector's synchronisers and its fresh-window count in reset."""
        self.detector_meta = self.detector_sync = (False, False, False, False)
        self.clean = 0

    # CLOCK EDGE

    def clock(self, sample):
        if not self.reset_done:
            self.reset_done, self.reset_meta = self.reset_meta, True
            self.writes = []
            return
        smp = sample.smp or 0
        raw = (bool(sample.slow), bool(sample.vfast), bool(sample.vslow))
        pin = self.lock_pin(raw[1], raw[2])
        slow, vfast, vslow, lock = self.sync
        writes, self.writes = self.writes, []
        running, held, restart = self.state == "run", self.lock_held, self.restart

        # every right-hand side below reads the values from before the edge
        detector = self._detector_next(smp, raw) if self.released else None
        check = self._check_next(slow)
        filters = self._filters_next(vfast, vslow, lock)
        self._sequencer_next(slow, vfast, vslow, lock)

        # a lock that held for the watchdog time was a calibrated loop, so a later loss gets every retry again
        if running and not restart and held == WATCHDOG - 1:
            self.retries = 0
        self.lock_held = min(held + 1, WATCHDOG - 1) if running and lock else 0
        self.active, self.arm, self.phase, self.index, self.slow_votes = check
        self.fast_count, self.slow_count, self.lost_count, self.watchdog_count = filters
        self.sync_meta, self.sync = (raw[0], raw[1], raw[2], pin), self.sync_meta
        if detector is None or not self.released:
            self._detector_reset()
        else:
            self.detector_meta, self.detector_sync, self.held, self.missed, self.locked, self.clean = detector
            if raw[1] or raw[2]:
                self._flag_clear()
        self._registers_next(writes)

    def _registers_next(self, writes):
        self.restart = False
        for address, data in writes:
            if address == 0:
                self.restart = bool(data & 1)
                if data & 0x1F != 0x01:    # a restart written alone keeps relock and the force bits
                    self.relock, self.force_band, self.forced_band = bool(data & 2), bool(data & 4), (data >> 3) & 3
            elif address == 1:
                self.code = data & 7
            elif address == 2:
                self.lockcnt = data & 3

    def _check_next(self, slow):
        active, arm, phase, index, votes = self.active, self.arm, self.phase, self.index, self.slow_votes
        if self.restart:
            return False, 0, 0, 0, 0
        if self.state == "settle" and self.settle_count == 7 and self.measure_next:
            return True, 1, 0, 0, 0
        if not active:
            return active, arm, phase, index, votes
        if phase == 2:
            return active, 0, 3, index, votes + int(slow)
        if phase == 3:
            if index == 7:
                return False, arm, 0, index, votes
            return active, 1, 0, index + 1, votes
        return active, arm, phase + 1, index, votes

    def _filters_next(self, vfast, vslow, lock):
        if self.state != "run":
            return 0, 0, 0, 0
        fast = 0 if not vfast else min(self.fast_count + 1, 3)
        slow = 0 if not vslow else min(self.slow_count + 1, 3)
        lost = 0 if lock or not self.locked_once else min(self.lost_count + 1, 7)
        watchdog = min(self.watchdog_count + 1, WATCHDOG - 1)
        return fast, slow, lost, watchdog

    def _detector_next(self, smp, raw):
        tap5, tap1, fast, slow = self.detector_sync
        window = tap5 and not tap1 and not fast and not slow
        held, missed, locked = self.held, self.missed, self.locked
        clean = min(self.clean + 1, CLEAN_CYCLES) if window else 0
        if not locked:
            missed = 0
            if not window:
                held = 0
            elif held >= 16 * self.lockcnt + 15:
                locked = 1
            else:
                held += 1
        elif window:
            missed = 0
        elif missed == 3:
            locked, held, missed = 0, 0, 0
        else:
            missed += 1
        meta = (bool(smp >> 5 & 1), bool(smp >> 1 & 1), raw[1], raw[2])
        return meta, self.detector_meta, held, missed, locked, clean

    def _sequencer_next(self, slow, vfast, vslow, lock):
        done = self.active and self.phase == 3 and self.index == 7
        read_slow = self.slow_votes >= 4
        fast_held = vfast and self.fast_count == 3
        slow_held = vslow and self.slow_count == 3
        lost = self.locked_once and not lock and self.lost_count == 7
        timeout = not self.locked_once and not lock and self.watchdog_count == WATCHDOG - 1
        calibrating = not self.locked_once or self.watchdog_count != WATCHDOG - 1

        if self.restart:
            self.state, self.band, self.start_req, self.released, self.err = "start", 3, 1, False, 0
            self.forced, self.forced_choice, self.retries = self.force_band, self.forced_band, 0
            return

        if self.state == "start":
            self.band = self.forced_choice if self.forced else 2
            self.searching, self.measure_next, self.settle_count = not self.forced, True, 0
            self.moved_slower = self.locked_once = False
            self.state = "settle"
        elif self.state == "settle":
            self.settle_count = (self.settle_count + 1) & 7
            if self.settle_count == 0:
                if self.measure_next:
                    self.state = "measure"
                else:
                    self._release()
        elif self.state == "measure" and done:
            self.settle_count = 0
            if not self.searching:
                if read_slow:
                    self.err, self.state = 0b11, "halt"
                else:
                    self._release()
            elif self.band == 2:
                self.band, self.state = (1 if read_slow else 3), "settle"
            elif self.band == 3:
                if read_slow:
                    self.band, self.measure_next, self.state = 2, False, "settle"
                else:
                    self._release()
            elif self.band == 1:
                if read_slow:
                    self.band, self.state = 0, "settle"
                else:
                    self._release()
            elif read_slow:
                self.err, self.state = 0b01, "halt"
            else:
                self._release()
        elif self.state == "run":
            self._run_next(lock, fast_held, slow_held, lost, timeout, calibrating)

    def _release(self):
        self.start_req, self.released, self.state = 0, True, "run"

    def _run_next(self, lock, fast_held, slow_held, lost, timeout, calibrating):
        if lock:
            self.locked_once = True
        # after calibration a searched band takes a flag as a loss, a forced band ends on it at any time
        if fast_held and (self.forced or calibrating):
            self.start_req, self.released = 1, False
            if self.band == 0 or self.forced:
                self.err, self.state = 0b01, "halt"
            elif self.moved_slower or self.retries == 2:
                self.err, self.state = 0b11, "halt"
            else:
                self.band -= 1
                self.retries += 1
                self.measure_next, self.settle_count, self.state = False, 0, "settle"
        elif slow_held and (self.forced or calibrating):
            self.start_req, self.released = 1, False
            if self.band == 3 or self.forced:
                self.err, self.state = 0b10, "halt"
            elif self.retries == 2:
                self.err, self.state = 0b11, "halt"
            else:
                self.band += 1
                self.retries += 1
                self.moved_slower, self.measure_next, self.searching = True, True, False
                self.settle_count, self.state = 0, "settle"
        elif lost and self.relock:
            self.band, self.start_req, self.released, self.state = 3, 1, False, "start"
        elif timeout:
            self.start_req, self.released = 1, False
            if self.retries == 2:
                self.err, self.state = 0b11, "halt"
            else:
                self.band, self.retries, self.state = 3, self.retries + 1, "start"



# SEARCH RULE

def search_band(clamped, period, offset, offset_band0):
    """The band that the search keeps: successive approximation over the band bits on pcmp's answer.

    clamped(band) gives a band's clamped delay, and is asked only for the bands that the search tries.
    offset is pcmp's in bands 1 to 3 and offset_band0 its offset in band 0.
    """
    def fast(band):
        return reads_fast(clamped(band), period, offset_band0 if band == 0 else offset, race_edge(band))

    if fast(2):
        return 3 if fast(3) else 2
    if fast(1):
        return 1
    return 0 if fast(0) else None



# RUNS

@dataclass
class Outcome:
    lock_time: float | None       # s from reset release, None when lock was not held
    harmonic: bool
    err: int
    band: int
    periods: float
    cycles: int


def cold_start(fit, fref, phase=0.0, vctrl=None, divider_phase=0, force=None, limit=RUN_LIMIT, **knobs):
    """One start from reset through the sequence, run until lock has held, the sequence ends, or the limit."""
    analog = Analog(fit, fref, phase=phase, vctrl=vctrl, **knobs)
    sequence = Sequence()
    written = force is None
    period = 1.0 / fref
    cycles = int(limit / period)
    lock_since = None
    settled_since = 0.0
    harmonic = False
    held = 0
    n = 0
    for n in range(1, cycles + 1):
        sample = analog.cycle(sequence.band, sequence.start_req, sequence.arm)
        now = analog.time
        if analog.start or abs(analog.error) >= SETTLED:
            settled_since = None
        elif settled_since is None:
            settled_since = now
        if (n + divider_phase) % DIVIDE:
            continue
        if not written and sequence.reset_done:
            # force bits and restart in one write, at the first edge out of reset
            sequence.write(0, 0x01 | 0x02 | 0x04 | force << 3)
            written = True
        sequence.clock(sample)
        # The watchdog clamps a loop that sits on a harmonic before the run ends, so it is
        # counted whenever it is seen released, locked or not.
        if not analog.start and analog.periods > HARMONIC:
            harmonic = True
        if sequence.state == "halt":
            break
        if sequence.lock:
            lock_since = now if lock_since is None else lock_since
            held += 1
            if held >= LOCK_HOLD and settled_since is not None:
                break
        else:
            lock_since, held = None, 0
    if not analog.start and analog.periods > HARMONIC:
        harmonic = True
    done = lock_since is not None and held >= LOCK_HOLD and settled_since is not None
    return Outcome(max(lock_since, settled_since) if done else None, harmonic, sequence.err,
                   sequence.band, analog.periods, n)


def lock_time(fit, fref, starts=8):
    """Worst lock time from reset over start phases and the divider's phase, with the reset registers."""
    worst = 0.0
    for k in range(starts):
        outcome = cold_start(fit, fref, phase=k / starts, divider_phase=k % DIVIDE)
        if outcome.lock_time is None:
            return None, outcome
        worst = max(worst, outcome.lock_time)
    return worst, None


def cold_starts(fit, frequencies=np.linspace(400e6, 600e6, 21), per_point=10):
    """Starts over every reference, the search and each forced band, start phases and start vctrl."""
    starts = np.linspace(fit.limiter if fit.limiter is not None else fit.vslow_trip, fit.vdd, per_point)
    results = []
    for fref in frequencies:
        for force in (None, 0, 1, 2, 3):
            for k in range(per_point):
                vctrl = starts[(3 * k) % per_point]
                outcome = cold_start(fit, fref, phase=k / per_point, vctrl=vctrl, divider_phase=k % DIVIDE, force=force)
                results.append((fref, force, k, outcome))
    return results
