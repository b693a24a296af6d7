from dataclasses import dataclass

from cocotb.triggers import Timer

from hilat.analog import Analog
from hilat.sequence import WATCHDOG, Sequence, search_band

REF_PER_DIV = 4
CTRL, ICODE, LOCKCNT, STATUS = 0, 1, 2, 3
RESTART = 0x01
RELOCK = 0x02
FORCE = 0x04
RESTART_ALONE = 0x1F       # ctrl bits that a restart written alone leaves clear
LOCKCNT_RESET = 1
SYNC_STAGES = 2
CLEAN_CYCLES = 3           # window cycles after a raw flag before lock may return
LOSS_MISSES = 4
SETTLE_CYCLES = 8
ARM_CYCLES = 3
HARMONIC_MARGIN = 1 / 3    # the window's own bounds; a harmonic sits near 2
FIRST_WRITE = 2         # clk_div edges after rst_n rises that the reset synchroniser takes
CALIBRATION = WATCHDOG  # clk_div cycles after a release in which flags still act as calibration


def lock_count(setting):
    return 16 * (setting + 1)


@dataclass
class Sample:
    time: float         # seconds from the release of rst_n
    band: int
    start_req: int
    arm: int
    lock: int
    err: int
    icode: int
    rdata: int
    smp: int
    slow: bool
    vfast: bool
    vslow: bool
    vctrl: float
    periods: float
    error: float


@dataclass
class Outputs:
    band: int
    start_req: int
    arm: int
    lock: int
    err: int


class Case:
    """Failures of one case, each message kept once."""

    def __init__(self, name):
        self.name = name
        self.failures = []
        self.loops = []

    def fail(self, message):
        if message not in self.failures:
            self.failures.append(message)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return condition


class Mirror:
    """The model's sequence closed around its own copy of the analog model, stepped beside the RTL."""

    def __init__(self, analog):
        self.analog = analog
        self.sequence = Sequence()
        self.samples = []

    def reference_cycles(self):
        sequence = self.sequence
        result = None
        for _ in range(REF_PER_DIV):
            result = self.analog.cycle(sequence.band, sequence.start_req, sequence.arm)
        return result

    def reset(self, cycles):
        self.analog.reset()
        self.sequence.reset()
        for _ in range(cycles):
            self.reference_cycles()

    def step(self, write):
        result = self.reference_cycles()
        if write is not None:
            self.sequence.write(*write)
        sequence = self.sequence
        sequence.clock(result)
        self.samples.append(Outputs(sequence.band, sequence.start_req, sequence.arm,
                                    int(sequence.lock_pin(result.vfast, result.vslow)), sequence.err))

    def stopped_cycle(self):
        sequence = self.sequence
        result = self.analog.cycle(sequence.band, sequence.start_req, sequence.arm)
        sequence.flag(result.vfast, result.vslow)


def searched_band(analog):
    """The band that the search rule keeps under the analog model's present knobs, None where err 01 is due."""
    if analog.pcmp_force is not None:
        return None if analog.pcmp_force else 3
    fit = analog.fit
    return search_band(lambda band: analog.line_delay(band, fit.clamp), analog.period, fit.pcmp_offset,
                       fit.pcmp_offset_band0)


def lock_edges(samples):
    return [k for k, s in enumerate(samples) if s.lock and (k == 0 or not samples[k - 1].lock)]


class ClosedLoop:
    """The RTL clocked once every four reference cycles of the phase-domain model."""

    def __init__(self, dut, case, fit, fref, **knobs):
        self.dut = dut
        self.analog = Analog(fit, fref, **knobs)
        self.mirror = Mirror(Analog(fit, fref, **knobs))
        self.case = case
        case.loops.append(self)
        self.time = 0.0
        self.samples = []
        self.pending_write = None
        self.edges = 0
        self.lockcnt = LOCKCNT_RESET
        self.outputs = None
        self.read_address = STATUS

        # lock rule as the sequence states it, fed from the applied inputs
        self.pipeline = []
        self.clean = 0
        self.flagged_while_stopped = False
        self.expect_locked = False
        self.run_length = 0
        self.misses = 0
        self.losses = []

        # sequence checks
        self.frozen = None
        self.grace = 0
        self.settle_left = 0
        self.arm_run = 0
        self.diverged = False

        # searches and the ctrl bits, as the bench wrote them
        self.relock = True
        self.force_bit = False
        self.forced = False          # force bit taken at the last restart
        self.searching = False
        self.search_pending = False

    # OUTPUTS AND INPUTS

    def read_outputs(self):
        values = {}
        for name in ("band", "start_req", "arm", "lock", "err", "icode", "reg_rdata"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.case.fail(f"{name} is unknown ({value}) at {self.time * 1e9:.1f} ns")
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def drive(self, result):
        self.dut.smp.value = result.smp
        self.dut.slow.value = int(result.slow)
        self.dut.vfast.value = int(result.vfast)
        self.dut.vslow.value = int(result.vslow)

    async def reset(self, cycles=4):
        dut = self.dut
        self.analog.reset()
        dut.rst_n.value = 0
        dut.clk_div.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.read_address = STATUS
        await Timer(1, "ns")
        self.outputs = self.read_outputs()
        for _ in range(cycles):
            result = self.reference_cycles()
            self.drive(result)
            await self.clock()
        self.mirror.reset(cycles)
        dut.rst_n.value = 1
        self.edges = 0
        self.time = 0.0
        self.outputs = self.read_outputs()
        self.relock, self.force_bit, self.forced = True, False, False
        self.searching, self.search_pending = True, False

    async def clock(self):
        dut = self.dut
        await Timer(1, "ns")
        dut.clk_div.value = 1
        await Timer(2, "ns")
        dut.clk_div.value = 0
        dut.reg_we.value = 0
        await Timer(1, "ns")

    def reference_cycles(self):
        out = self.outputs
        result = None
        for _ in range(REF_PER_DIV):
            result = self.analog.cycle(out["band"], out["start_req"], out["arm"])
            self.time += 1.0 / self.analog.fref
        return result

    # ONE CLK_DIV CYCLE

    async def step(self):
        dut = self.dut
        before = self.outputs
        result = self.reference_cycles()
        self.drive(result)
        write = None
        dut.reg_addr.value = self.read_address
        if self.pending_write is not None and self.edges >= FIRST_WRITE:
            write = address, data = self.pending_write
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.pending_write = None
            if address == LOCKCNT:
                self.lockcnt = data & 3
            if address == CTRL:
                self.written_ctrl(data)
        self.mirror.step(write)
        await Timer(1, "ns")
        flags = result.vfast or result.vslow
        if flags and int(dut.lock.value) == 1:
            self.case.fail(f"lock high with a raw vmon flag set at {self.time * 1e9:.1f} ns")

        await self.clock()
        self.edges += 1
        self.outputs = out = self.read_outputs()
        self.follow_lock_rule(result, before)
        self.check_sequence(before, out)
        self.check_search(before, out)
        self.check_mirror(out)

        sample = Sample(self.time, out["band"], out["start_req"], out["arm"], out["lock"], out["err"],
                        out["icode"], out["reg_rdata"], result.smp, result.slow, result.vfast, result.vslow,
                        self.analog.vctrl, self.analog.periods, self.analog.error)
        self.samples.append(sample)
        if out["lock"]:
            self.case.check(abs(sample.periods - 1.0) < HARMONIC_MARGIN,
                            f"lock high with the line at {sample.periods:.2f} periods at {self.time * 1e9:.1f} ns")
        return sample

    def write(self, address, data):
        self.pending_write = (address, data)

    def read(self, address):
        """Register read: reg_rdata shows this address from the next clk_div edge on."""
        self.read_address = address

    def set(self, **values):
        """Changes the analog model under both the RTL and the model's sequence."""
        for analog in (self.analog, self.mirror.analog):
            for name, value in values.items():
                setattr(analog, name, value)

    async def run(self, seconds, until=None):
        end = self.time + seconds
        while self.time < end:
            sample = await self.step()
            if until is not None and until(sample):
                return sample
        return None

    async def stop_reference(self, seconds):
        """Reference stopped: no clk_div edge, only the raw flags move."""
        analog = self.analog
        self.set(stopped=True)
        end = self.time + seconds
        while self.time < end:
            result = analog.cycle(self.outputs["band"], self.outputs["start_req"], self.outputs["arm"])
            self.mirror.stopped_cycle()
            self.time += 1.0 / analog.fref
            self.drive(result)
            await Timer(1, "ns")
            self.flagged_while_stopped |= bool(result.vfast or result.vslow)
            if (result.vfast or result.vslow) and int(self.dut.lock.value) == 1:
                self.case.fail("lock high with a raw vmon flag set while the reference is stopped")
        self.set(stopped=False)
        self.outputs = self.read_outputs()

    # LOCK RULE

    def follow_lock_rule(self, result, before):
        """Expected lock pin from the window, two synchroniser stages late, counted from the release."""
        out = self.outputs
        window = bool(result.smp >> 5 & 1) and not result.smp >> 1 & 1 and not result.vfast and not result.vslow
        flagged = bool(result.vfast or result.vslow) or self.flagged_while_stopped
        self.flagged_while_stopped = False
        if before["start_req"] == 0:
            self.pipeline.append(window)
            seen = len(self.pipeline) > SYNC_STAGES and self.pipeline[-1 - SYNC_STAGES]
            self.clean = min(self.clean + 1, CLEAN_CYCLES) if seen else 0
            if not self.expect_locked:
                self.run_length = self.run_length + 1 if seen else 0
                if self.run_length >= lock_count(self.lockcnt):
                    self.expect_locked = True
                    self.misses = 0
            elif seen:
                self.misses = 0
            else:
                self.misses += 1
                if self.misses == LOSS_MISSES:
                    self.losses.append(len(self.samples))
                    self.expect_locked = False
                    self.run_length = 0
                    self.misses = 0
        # a raw flag holds the synchronisers and the fresh-window count in reset
        if flagged or out["start_req"] == 1:
            self.pipeline = []
            self.clean = 0
        if out["start_req"] == 1:
            self.expect_locked = False
            self.run_length = 0
            self.misses = 0
        expected = int(self.expect_locked and self.clean == CLEAN_CYCLES and not result.vfast and not result.vslow)
        self.case.check(out["lock"] == expected,
                        f"lock {out['lock']} where the window rule gives {expected} at {self.time * 1e9:.1f} ns")

    # SEQUENCE CHECKS

    def check_sequence(self, before, out):
        case = self.case
        now = f"at {self.time * 1e9:.1f} ns"
        if out["band"] != before["band"]:
            case.check(out["start_req"] == 1, f"band moved from {before['band']} to {out['band']} unclamped {now}")
            case.check(not before["arm"], f"band moved during a measurement {now}")
            self.settle_left = SETTLE_CYCLES
        elif self.settle_left:
            self.settle_left -= 1
        if out["arm"]:
            case.check(out["start_req"] == 1, f"pcmp armed with the clamp released {now}")
            case.check(self.settle_left == 0, f"pcmp armed within {SETTLE_CYCLES} cycles of a band change {now}")
            self.arm_run += 1
        else:
            if self.arm_run:
                case.check(self.arm_run == ARM_CYCLES, f"arm high for {self.arm_run} cycles, not {ARM_CYCLES} {now}")
            self.arm_run = 0
        if out["lock"]:
            case.check(out["start_req"] == 0 and out["err"] == 0, f"lock high while clamped or with err set {now}")
        if self.grace:
            self.grace -= 1
        elif self.frozen is not None:
            state = (out["band"], out["start_req"], out["arm"], out["err"])
            case.check(state == self.frozen, f"outputs moved after err {self.frozen[3]:02b} {now}")
        elif out["err"]:
            case.check(out["start_req"] == 1, f"err {out['err']:02b} with the clamp released {now}")
            self.frozen = (out["band"], out["start_req"], out["arm"], out["err"])

    def check_mirror(self, out):
        """band, start_req, arm and err as the model's sequence gives them, every cycle until the first gap."""
        if self.diverged:
            return
        mirrored = self.mirror.samples[-1]
        ours = (out["band"], out["start_req"], out["arm"], out["err"])
        theirs = (mirrored.band, mirrored.start_req, mirrored.arm, mirrored.err)
        if ours != theirs:
            self.diverged = True
            self.case.fail(f"band, start_req, arm and err {ours} in the RTL and {theirs} in the model's sequence "
                           f"at {self.time * 1e9:.1f} ns")

    # SEARCH AGAINST THE RULE

    def written_ctrl(self, data):
        if data & RESTART_ALONE != RESTART:
            self.relock, self.force_bit = bool(data & RELOCK), bool(data & FORCE)
        if data & RESTART:
            self.forced = self.force_bit
            self.searching, self.search_pending = not self.forced, False

    def check_search(self, before, out):
        """The band of the release that ends each search, against the search rule on the analog model.

        A search starts at reset, at a restart with the force bit clear, and where the clamp closes in
        band 3 and moves to band 2 on the next edge (a relock, or a new start after the watchdog).
        """
        case = self.case
        now = f"at {self.time * 1e9:.1f} ns"
        if self.search_pending:
            self.search_pending = False
            if out["start_req"] and out["band"] == 2 and not self.forced:
                self.searching = True
        if not before["start_req"] and out["start_req"] and out["band"] == 3:
            self.search_pending = True
        if not self.searching:
            return
        expected = searched_band(self.analog)
        if before["start_req"] and not out["start_req"]:
            self.searching = False
            if expected is None:
                case.fail(f"clamp released in band {out['band']} {now}, where band 0 reads slow and err 01 is due")
            else:
                case.check(out["band"] == expected,
                           f"search released band {out['band']} {now}, where the search rule keeps band {expected}")
        elif out["err"] and not before["err"]:
            self.searching = False
            if expected is None:
                case.check(out["err"] == 0b01, f"search ended with err {out['err']:02b} {now}, where band 0 reads slow "
                                               "and err 01 is due")
            else:
                case.fail(f"search ended with err {out['err']:02b} {now}, where the search rule keeps band {expected}")

    def restarted(self):
        """A restart written by the case may clear err, which takes the write and the sequencer's own cycle."""
        self.frozen = None
        self.grace = 3

    # RTL AGAINST THE MODEL'S SEQUENCE

    def compare(self):
        """Lock edges within one clk_div cycle of each other, and the same band and err at the end."""
        case = self.case
        rtl, model = lock_edges(self.samples), lock_edges(self.mirror.samples)
        if not case.check(len(rtl) == len(model), f"lock rose {len(rtl)} times in the RTL and {len(model)} times "
                                                  f"in the model's sequence"):
            return
        for ours, theirs in zip(rtl, model):
            case.check(abs(ours - theirs) <= 1, f"lock rose at cycle {ours} in the RTL and {theirs} in the model's "
                                                f"sequence")
        if self.samples:
            end, mirrored = self.last, self.mirror.samples[-1]
            case.check((end.band, end.err) == (mirrored.band, mirrored.err),
                       f"band {end.band} and err {end.err:02b} at the end in the RTL, band {mirrored.band} and "
                       f"err {mirrored.err:02b} in the model's sequence")

    # FIGURES OF THE RUN

    def first(self, condition):
        for sample in self.samples:
            if condition(sample):
                return sample
        return None

    @property
    def last(self):
        return self.samples[-1]

