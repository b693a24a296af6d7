import argparse
import cmath
import heapq
import itertools
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

from hilat import fit as blocks
from hilat import measure, spice

BANDS = 4
TAPS = 8
LINE_EDGE = 9 / 8          # pcmp races cell9's edge, one cell past tap7
DIVIDE = 4                 # reference cycles per clk_div cycle
CLEAN_CYCLES = 3           # window cycles after a raw vmon flag before the lock pin may rise again
SETTLED = 5e-12            # |e| below which the loop counts as settled for lock time
TABLE_STEP = 1e-3          # vctrl grid of the evaluation tables
PUMP_STEP = 0.2e-9         # longest step when a pump pulse is integrated
LOCK_HOLD = 32             # clk_div cycles that a lock must hold before a run ends
RUN_LIMIT = 8e-6           # a cold start still running after this is counted as not settled
HARMONIC = 1.5             # line delay over T above which a running loop sits on a harmonic
WATCHDOG = 128            # clk_div cycles after a release for lock, and for flags to count as calibration
COMMAND = "python3 -m hilat.model --fit-only --corner {corner} --out tests/cases/fit_{corner}.json"


class ModelError(ValueError):
    pass


# FITTED PARAMETERS

SCALARS = ("vdd", "cap", "clamp", "vfast_trip", "vslow_trip", "pcmp_offset")
OPTIONAL = ("clamp_tau", "limiter", "release_delay", "clk_delay")   # left out of a reduced fit
LAG = ("lag_tau", "trim_period", "trim_damping", "trim_share", "phase_step")
NO_LAG = {"lag_tau": 0.0, "trim_period": 1e-9, "trim_damping": 1.0, "trim_share": 0.0, "phase_step": []}
PUMP = ("band_icp_up", "band_icp_down")
LAG_STEP = 0.04            # V of vctrl in fit_lag.sp where no lock point gives the T/8 step's move
LAG_ROOM = 0.01            # V kept above vslow's trip by a downward step


class Table:
    """A curve sampled on a uniform vctrl grid, cheap to evaluate one point at a time."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        self.start = float(x[0])
        self.values = [float(v) for v in np.atleast_1d(y)]
        self.last = len(self.values) - 1
        self.step = (float(x[-1]) - self.start) / self.last if self.last else 1.0

    def __call__(self, v):
        position = (v - self.start) / self.step
        if position <= 0.0 or self.last == 0:
            return self.values[0]
        index = int(position)
        if index >= self.last:
            return self.values[-1]
        low = self.values[index]
        return low + (position - index) * (self.values[index + 1] - low)


def fine_grid(x):
    points = max(2, int(round((x[-1] - x[0]) / TABLE_STEP)) + 1)
    return np.linspace(x[0], x[-1], points)


@dataclass
class Fit:
    corner: str
    vdd: float
    line_vctrl: list             # per band, vctrl levels (V), rising
    line_delay: list             # per band, ref0 to tap7 (s) at those levels
    pump_vctrl: np.ndarray
    band_icp_up: list            # per band, A into vctrl at pump_vctrl
    band_icp_down: list          # per band, A out of vctrl
    band_pulse_gain: list        # per band, charge of a net pulse over the DC current times its length
    cap: float                   # F on vctrl
    clamp: float                 # V held while start is high
    clamp_tau: float | None      # s, settling toward the clamp level
    limiter: float | None        # V, slow-end limit of vctrl
    vfast_trip: float
    vslow_trip: float
    pcmp_offset: float           # delay of cell9's edge at which pcmp turns slow, minus T (s)
    release_delay: float | None  # s from the second clk edge to start falling
    clk_delay: float | None      # s from ref0 to the samplers' and clamp flops' clock
    lag_tau: float               # s, each of the fast path's two poles
    trim_period: float           # s, ringing of the replica trim loop
    trim_damping: float
    trim_share: float            # share of a vctrl step that the trim loop delivers
    phase_step: list             # s, line delay change after a T/8 refclk step, from the edge before it
    generated: str = ""
    source: str = field(default="", compare=False)

    def __post_init__(self):
        where = self.source or "fit"
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"{where}: corner must be a name")
        if not isinstance(self.generated, str):
            raise ModelError(f"{where}: generated must be text")
        for name in SCALARS:
            setattr(self, name, _number(where, name, getattr(self, name)))
        for name in OPTIONAL:
            if getattr(self, name) is not None:
                setattr(self, name, _number(where, name, getattr(self, name)))
        for name in ("vdd", "cap", "clamp"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{where}: {name} must be positive")
        for name in LAG[:4]:
            setattr(self, name, _number(where, name, getattr(self, name)))
        self.phase_step = _array(where, "phase_step", self.phase_step, minimum=0).tolist()
        self.bias_lag = Lag(self.lag_tau, self.trim_period, self.trim_damping, self.trim_share, where)

        if not isinstance(self.line_vctrl, (list, tuple)) or len(self.line_vctrl) != BANDS \
                or not isinstance(self.line_delay, (list, tuple)) or len(self.line_delay) != BANDS:
            raise ModelError(f"{where}: line_vctrl and line_delay must hold {BANDS} bands each")
        # a reduced fit holds only the bands that the search tried
        least = 0 if self.reduced else 2
        self.line_vctrl = [_rising(where, f"line_vctrl[{b}]", v, least) for b, v in enumerate(self.line_vctrl)]
        self.line_delay = [_array(where, f"line_delay[{b}]", d, positive=True, minimum=least)
                           for b, d in enumerate(self.line_delay)]
        for band in range(BANDS):
            if self.line_vctrl[band].size != self.line_delay[band].size:
                raise ModelError(f"{where}: band {band} has {self.line_vctrl[band].size} vctrl levels "
                                 f"and {self.line_delay[band].size} delays")
        self.pump_vctrl = _rising(where, "pump_vctrl", self.pump_vctrl, minimum=2)
        # the pump's finger count follows the band bits, so every band has its own currents
        for name in PUMP:
            currents = getattr(self, name)
            if not isinstance(currents, (list, tuple)) or len(currents) != BANDS:
                raise ModelError(f"{where}: {name} must hold {BANDS} bands")
            currents = [_array(where, f"{name}[{b}]", c, positive=True) for b, c in enumerate(currents)]
            for band, current in enumerate(currents):
                if current.size != self.pump_vctrl.size:
                    raise ModelError(f"{where}: {name}[{band}] has {current.size} currents and pump_vctrl "
                                     f"{self.pump_vctrl.size} levels")
            setattr(self, name, currents)
        gains = _array(where, "band_pulse_gain", self.band_pulse_gain, positive=True)
        if gains.size != BANDS:
            raise ModelError(f"{where}: band_pulse_gain must hold {BANDS} bands")
        self.band_pulse_gain = gains.tolist()
        self._tables()

    def _tables(self):
        # 1/delay follows the cell current, which is close to linear in vctrl, so 1/delay is
        # interpolated, with PCHIP to keep it monotonic between measured levels
        self._inverse = []
        self._delay = []
        for v, d in zip(self.line_vctrl, self.line_delay):
            if v.size == 0:
                self._inverse.append(None)
                self._delay.append(None)
                continue
            if v.size == 1:
                self._inverse.append(None)
                self._delay.append(Table(v, d))
                continue
            inverse = PchipInterpolator(v, 1.0 / d)
            self._inverse.append(inverse)
            grid = fine_grid(v)
            self._delay.append(Table(grid, 1.0 / inverse(grid)))
        grid = fine_grid(self.pump_vctrl)
        self._up = [Table(grid, np.interp(grid, self.pump_vctrl, c)) for c in self.band_icp_up]
        self._down = [Table(grid, np.interp(grid, self.pump_vctrl, c)) for c in self.band_icp_down]

    @property
    def reduced(self):
        return any(getattr(self, name) is None for name in OPTIONAL)

    # CURVES

    def line(self, band, vctrl):
        table = self._delay[band]
        if table is None:
            raise ModelError(f"band {band} is not in this reduced fit")
        return table(vctrl)

    def pump_up(self, band, vctrl):
        return self._up[band](vctrl)

    def pump_down(self, band, vctrl):
        return self._down[band](vctrl)

    def currents(self, band):
        """The band's up and down currents as tables of vctrl."""
        return self._up[band], self._down[band]

    def pump(self, band, vctrl):
        """Icp: the mean of up and down, as in g."""
        return 0.5 * (self._up[band](vctrl) + self._down[band](vctrl))

    def pulse_gain(self, band):
        return self.band_pulse_gain[band]

    def delay_gain(self, band, vctrl):
        """Kdl: how fast the line delay falls as vctrl rises (s/V, positive)."""
        inverse = self._inverse[band]
        if inverse is None:
            raise ModelError(f"band {band} has one measured level, so no delay gain")
        v = float(np.clip(vctrl, self.line_vctrl[band][0], self.line_vctrl[band][-1]))
        return float(inverse.derivative()(v) / inverse(v) ** 2)

    def clamped_delay(self, band):
        return self.line(band, self.clamp)

    def lock_vctrl(self, band, period):
        """vctrl where the band's line delay equals the period, inside its measured levels."""
        v, d = self.line_vctrl[band], self.line_delay[band]
        if v.size < 2 or not d.min() <= period <= d.max():
            raise ModelError(f"band {band} does not reach a line delay of {period * 1e9:.4f} ns "
                             f"between {v[0]:.3f} and {v[-1]:.3f} V")
        inverse = self._inverse[band]
        return float(brentq(lambda x: inverse(x) - 1.0 / period, v[0], v[-1], xtol=1e-7))

    # FILES

    def to_dict(self):
        if self.reduced:
            raise ModelError("a reduced fit is not written to a file")
        values = {"generated": self.generated}
        for item in fields(self):
            if item.name in ("generated", "source"):
                continue
            value = getattr(self, item.name)
            if item.name in ("line_vctrl", "line_delay") + PUMP:
                value = [array.tolist() for array in value]
            elif isinstance(value, np.ndarray):
                value = value.tolist()
            values[item.name] = value
        return values

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            values = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"cannot read the fit {path}: {error}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} does not hold a JSON object")
        names = [item.name for item in fields(cls) if item.name != "source"]
        for name in names:
            if name not in values:
                hint = ""
                if name in LAG:
                    hint = " (the fit predates the bias lag, so run make fits)"
                elif name in PUMP:
                    hint = " (the fit predates the pump currents by band, so run make fits)"
                raise ModelError(f"{path}: key '{name}' is missing{hint}")
            if values[name] is None:
                raise ModelError(f"{path}: key '{name}' is empty")
        extra = sorted(set(values) - set(names))
        if extra:
            raise ModelError(f"{path}: unknown key '{extra[0]}'")
        return cls(**{name: values[name] for name in names}, source=str(path))


def _number(where, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{where}: '{name}' is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{name}' is not finite")
    return float(value)


def _array(where, name, values, positive=False, minimum=1):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{where}: '{name}' is not a list of numbers")
    for item in values:
        if isinstance(item, bool) or not isinstance(item, (int, float, np.floating, np.integer)):
            raise ModelError(f"{where}: '{name}' holds a value that is not a number: {item!r}")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{where}: '{name}' must be a list of at least {minimum} numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: '{name}' holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{where}: '{name}' holds a value that is not positive")
    return array


def _rising(where, name, values, minimum=1):
    array = _array(where, name, values, minimum=minimum)
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{where}: '{name}' is not strictly rising")
    return array


# BIAS LAG

REST = np.array([1.0, 1.0, 1.0, 0.0])   # lag state settled at a control level of one
REST_LIST = [1.0, 1.0, 1.0, 0.0]


class Lag:
    """The control that the cells see, following vctrl through rbias (times in seconds).

        tau x' = v - x
        tau u' = x - u                                   converter, vbn and the feedforward to vbp
        w'' = omega^2 (u - w) - 2 zeta omega w'          replica trim loop
        control = u + share (w - u)

    A zero tau with a zero share is no lag at all.
    """

    def __init__(self, tau, period, damping, share, where="lag"):
        if tau < 0:
            raise ModelError(f"{where}: lag_tau must not be negative")
        if period <= 0 or damping <= 0:
            raise ModelError(f"{where}: trim_period and trim_damping must be positive")
        if tau == 0 and share != 0:
            raise ModelError(f"{where}: a trim share needs a lag_tau above zero")
        self.tau, self.period, self.damping, self.share = tau, period, damping, share
        self._cycles = {}

    @property
    def none(self):
        return self.tau == 0

    def system(self):
        omega = 2.0 * math.pi / self.period
        a = np.array([
            [-1.0 / self.tau, 0.0, 0.0, 0.0],
            [1.0 / self.tau, -1.0 / self.tau, 0.0, 0.0],
            [0.0, 0.0, 0.0, 1.0],
            [0.0, omega ** 2, -omega ** 2, -2.0 * self.damping * omega],
        ])
        return a, np.array([0.0, 1.0 - self.share, self.share, 0.0])

    def step(self, t):
        """The control at times t after a unit step of vctrl at t = 0."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if self.none:
            return (t >= 0).astype(float)
        later = np.clip(t, 0.0, None)
        rate = 1.0 / self.tau
        fast = 1.0 - (1.0 + rate * later) * np.exp(-rate * later)
        trim = self._trim(later, rate) if self.share else fast
        return np.where(t > 0, fast + self.share * (trim - fast), 0.0)

    def _trim(self, t, rate):
        """The trim loop's output: the fast path's step convolved with its impulse response.

        Done in closed form, one pole at a time, because expm and LAPACK start OpenBLAS threads
        that spin on every core for matrices this small.
        """
        omega = 2.0 * math.pi / self.period
        root = cmath.sqrt(self.damping ** 2 - 1.0)
        poles = ((-self.damping + root) * omega, (-self.damping - root) * omega)
        if abs(poles[0] - poles[1]) < 1e-6 * omega or min(abs(p + rate) for p in poles) < 1e-6 * rate:
            a, c = self.system()
            return np.array([1.0 - np.array([0.0, 0.0, 1.0, 0.0]) @ expm(a * x) @ REST for x in t])

        def part(pole):
            shifted = pole + rate
            own, fast = np.exp(pole * t), np.exp(-rate * t)
            return (own - 1.0) / pole - (own - fast) / shifted - rate * (own - fast - shifted * t * fast) / shifted ** 2

        return (omega ** 2 * (part(poles[0]) - part(poles[1])) / (poles[0] - poles[1])).real

    def per_cycle(self, period):
        """The lag sampled once a reference period, cached by period."""
        if period not in self._cycles:
            self._cycles[period] = CycleLag(self, period)
        return self._cycles[period]


class CycleLag:
    """decay: the state's decay over one period. read: C times its decay over half a period. cell: C."""

    def __init__(self, lag, period):
        if lag.none:
            self.decay = np.zeros((4, 4))
            self.read = np.zeros(4)
            self.cell = np.array([0.0, 1.0, 0.0, 0.0])
        else:
            a, c = lag.system()
            self.decay = expm(a * period)
            self.read = c @ expm(a * period / 2.0)
            self.cell = c
        # plain floats for the event model, which calls these once a cycle
        self._decay = [[float(v) for v in row] for row in self.decay]
        self._read = [float(v) for v in self.read]
        self._cell = [float(v) for v in self.cell]

    def resolvent(self, w):
        """(I - M w)^-1 (I - M) 1 w for an array of w, as four arrays.

        M is block lower triangular, because the fast path does not feel the trim loop, so two
        2 by 2 solves in closed form do, without LAPACK and its threads.
        """
        m = self.decay
        source = (np.eye(4) - m) @ REST

        def solve(block, first, second):
            k00, k01, k10, k11 = 1.0 - w * block[0, 0], -w * block[0, 1], -w * block[1, 0], 1.0 - w * block[1, 1]
            det = k00 * k11 - k01 * k10
            return (k11 * first - k01 * second) / det, (k00 * second - k10 * first) / det

        x0, x1 = solve(m[:2, :2], source[0] * w, source[1] * w)
        x2, x3 = solve(m[2:, 2:], w * (source[2] + m[2, 0] * x0 + m[2, 1] * x1),
                       w * (source[3] + m[3, 0] * x0 + m[3, 1] * x1))
        return x0, x1, x2, x3

    def follow(self, state, level):
        """The state one period on, with vctrl held at level (a list of four floats)."""
        offset = [x - level * r for x, r in zip(state, REST_LIST)]
        return [level * r + sum(m * o for m, o in zip(row, offset)) for row, r in zip(self._decay, REST_LIST)]

    def taps(self, state, level):
        """Control seen by the taps of an edge launched now, with vctrl at level."""
        return level + sum(m * (x - level * r) for m, x, r in zip(self._read, state, REST_LIST))

    def seen(self, state):
        """Control seen by a cell that the edge passes now, cell0 in particular."""
        return sum(m * x for m, x in zip(self._cell, state))


def fit_lag(times, delays, final):
    """The lag fitted to the line delays of a run with one vctrl step, and the settled change.

    times are each edge's midpoint down the line relative to the step (s), delays the line delays
    (s), and final the change that the tuning curve gives for the step, which seeds the fit. The
    edges before the step still carry the trim loop's ringing from the start of switching. That
    ringing is the same mode as the trim loop's part of the step response, so it is fitted along
    with it rather than left in the held delay:

        delay = held + a exp(-zeta omega t) cos(omega_d t + phase) + change step(t)

    Several starting points are tried, because the fast time constant and the trim loop's share
    can trade against each other in the first few cycles.
    """
    t = _series("lag times", times)
    d = _series("lag delays", delays)
    if t.size != d.size or np.count_nonzero(t < 0) < 3 or np.count_nonzero(t > 0) < 8:
        raise ModelError(f"the lag fit needs three edges before the step and eight after it, "
                         f"got {np.count_nonzero(t < 0)} and {np.count_nonzero(t > 0)} of {d.size} delays")
    if np.any(np.diff(t) <= 0):
        raise ModelError("the lag times are not rising")
    if not math.isfinite(final) or abs(final) < 1e-12:
        raise ModelError(f"a final delay change of {final * 1e12:.3f} ps is too small to fit a lag to")
    cycle = float(np.median(np.diff(t)))
    x = t / cycle
    held = float(d[t < 0][-3:].mean())
    y = (d - held) / final

    def shape(q):
        tau, period, damping, share, change, offset, ring, phase = q
        omega = 2.0 * math.pi / period
        turning = omega * math.sqrt(max(1.0 - damping ** 2, 1e-6))
        free = ring * np.exp(-damping * omega * x) * np.cos(turning * x + phase)
        return offset + free + change * Lag(tau * cycle, period * cycle, damping, share).step(t)

    best = None
    for guess in ((0.7, 11.0, 0.2, 0.4), (0.4, 14.0, 0.4, 0.2), (1.2, 8.0, 0.6, 0.6)):
        for phase in (0.0, 2.0, 4.0):
            result = least_squares(lambda q: shape(q) - y, [*guess, 1.0, 0.0, 0.0, phase],
                                   bounds=([0.02, 3.0, 0.02, -1.0, 0.5, -0.5, -1.0, -10.0],
                                           [10.0, 60.0, 0.95, 2.0, 2.0, 0.5, 1.0, 10.0]))
            if best is None or result.cost < best.cost:
                best = result
    tau, period, damping, share, change, offset = best.x[:6]
    return {
        "lag_tau": tau * cycle,
        "trim_period": period * cycle,
        "trim_damping": damping,
        "trim_share": share,
        "change": change * final,
        "held": held + offset * final,
        "rms": float(np.sqrt(np.mean(best.fun ** 2))) * abs(final),
    }


# LOOP EQUATIONS

def loop_gain(icp, kdl, cap):
    """g = Icp Kdl / C: the line-delay correction per second of phase error, per cycle."""
    return icp * kdl / cap


def first_order(e0, gain, cycles):
    """e[n] of a loop whose correction reaches only the eight tap cells: e[n+1] = e[n](1 - g)."""
    return e0 * (1.0 - gain) ** np.arange(cycles)


def near_lock(e_before, e0, gain, cycles, lag=None, step=0.0):
    """e[n] near lock, with cell0 on vctrl and the bias lag sampled once a period (a CycleLag).

    In delay units, p[n] is the line delay that vctrl asks for when edge n is launched (after
    comparison n-1) and x[n] is the lag's state then:

        x[n]   = p[n-1] + M (x[n-1] - p[n-1])
        d[n]   = p[n] + C R (x[n] - p[n])              taps of edge n, read half a period on
        e[n]   = d[n] + C (x[n] - x[n+1]) / 8
        p[n+1] = p[n] - g e[n]

    Cell0 reads the bias as each edge enters, so ref0 moves by the change of C x. Without a lag
    this is e[n+1] = e[n](1 - 7g/8) - e[n-1] g/8. The bias is taken as settled before the
    comparison that gave e_before. A reference phase step of `step` between ref0 edges 0 and 1
    adds -step to e[0] alone.
    """
    lag = lag or CycleLag(Lag(0.0, 1.0, 1.0, 0.0), 1.0)
    settle = float(lag.read @ REST)
    moved = float(lag.cell @ lag.decay @ REST)
    p = e0 - gain * e_before * (settle + (1.0 - moved) / 8.0)
    x = [(p + gain * e_before) * r for r in REST_LIST]
    e = np.empty(cycles)
    for n in range(cycles):
        following = lag.follow(x, p)
        e[n] = lag.taps(x, p) + (lag.seen(x) - lag.seen(following)) / 8.0 - (step if n == 0 else 0.0)
        x, p = following, p - gain * e[n]
    return e


def closed_loop(gain, omega, cell0=True, lag=None):
    """Share of a line-delay disturbance at omega (rad per reference cycle) that the loop cancels.

    With w = exp(-j omega), the correction reaches e through G(w), so the share is
    g w G / (1 - w + g w G). The taps see the delay that vctrl asks for through Hd(w) and cell0
    through Hc(w), and G = Hd + Hc (1 - 1/w) / 8. Without a lag Hd = 1 and Hc = w, so
    G = (7 + w) / 8.
    """
    w = np.exp(-1j * np.atleast_1d(np.asarray(omega, dtype=float)))
    if lag is None:
        taps, cell = np.ones_like(w), w
    else:
        # x = (I - M w)^-1 (I - M) 1 w p, from the state equation of near_lock
        state = lag.resolvent(w)
        taps = 1.0 - float(lag.read @ REST) + sum(lag.read[k] * state[k] for k in range(4))
        cell = sum(lag.cell[k] * state[k] for k in range(4))
    reach = taps + cell * (1.0 - 1.0 / w) / 8.0 if cell0 else taps
    result = gain * w * reach / (1.0 - w + gain * w * reach)
    return result if np.ndim(omega) else result[0]


def stable(gain, lag=None):
    """True when the loop's own reaction dies away, from the spectral radius of the recurrence."""
    lag = lag or CycleLag(Lag(0.0, 1.0, 1.0, 0.0), 1.0)
    m, source = lag.decay, (np.eye(4) - lag.decay) @ REST
    # e = a x + b p, from the equations of near_lock with x[n+1] put in
    a = lag.read + lag.cell @ (np.eye(4) - m) / 8.0
    b = 1.0 - lag.read @ REST - lag.cell @ source / 8.0
    step = np.zeros((5, 5))
    step[:4, :4], step[:4, 4] = m, source
    step[4, :4], step[4, 4] = -gain * a, 1.0 - gain * b
    return bool(np.max(np.abs(np.linalg.eigvals(step))) < 1.0)


def reaction_cycles(gain, lag=None, cycles=400):
    """Time constant of the loop's reaction to a reference phase step, in cycles, as agreement takes it."""
    return time_constant(near_lock(0.0, 0.0, gain, cycles, lag, step=1.0)[1:])


def gain_limit(lag, top=4.0):
    """Largest loop gain for which the loop with this lag is still stable."""
    if stable(top, lag):
        return top
    low, high = 0.0, top
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if stable(middle, lag) else (low, middle)
    return low


def bandwidth_ratio(gain, cell0=True, lag=None):
    """Closed-loop -3 dB bandwidth over the reference frequency."""
    if gain <= 0:
        raise ModelError(f"loop gain {gain} is not positive")
    if lag is not None and not stable(gain, lag):
        raise ModelError(f"the loop with its bias lag is unstable at g = {gain:.4f}")
    omega = np.linspace(1e-6, np.pi, 4001)
    excess = np.abs(closed_loop(gain, omega, cell0, lag)) - math.sqrt(0.5)
    below = np.flatnonzero(excess < 0)
    if below.size == 0:
        return 0.5
    k = below[0]
    crossing = brentq(lambda x: abs(closed_loop(gain, x, cell0, lag)) - math.sqrt(0.5), omega[k - 1], omega[k])
    return crossing / (2.0 * math.pi)


# MODEL AGREEMENT

def time_constant(reaction):
    """Cycles from the reaction's first sample until it falls to 1/e of its peak, after the peak."""
    magnitude = np.abs(reaction)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] == 0:
        raise ModelError("the reaction to the step is zero")
    level = magnitude[peak] / math.e
    later = np.flatnonzero(magnitude[peak:] <= level)
    if later.size == 0:
        raise ModelError("the reaction does not fall to 1/e of its peak within the data")
    k = peak + int(later[0])
    above = magnitude[k - 1]
    return (k - 1) + (above - level) / (above - magnitude[k])


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < 3:
        raise ModelError(f"{name} must be a list of at least three values")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def agreement(e_transistor, e_model, step_index):
    """Largest gap between model and transistors after a phase step, in percent of the transistors' peak reaction.

    Each e is taken relative to its own mean before the step. The step's own cycle is left out, and
    the gap is taken over three time constants of the slower of the two reactions.
    """
    a = _series("transistor e", e_transistor)
    b = _series("model e", e_model)
    if a.size != b.size:
        raise ModelError(f"transistor and model e differ in length ({a.size} and {b.size})")
    if isinstance(step_index, bool) or not isinstance(step_index, (int, np.integer)) \
            or not 1 <= step_index < a.size - 2:
        raise ModelError(f"step index {step_index!r} must leave cycles before and after the step")
    first = step_index + 1
    reaction_a = a[first:] - a[:step_index].mean()
    reaction_b = b[first:] - b[:step_index].mean()
    cycles = math.ceil(3.0 * max(time_constant(reaction_a), time_constant(reaction_b)))
    if cycles > reaction_a.size:
        raise ModelError(f"three time constants need {cycles} cycles after the step, the data holds {reaction_a.size}")
    gap = np.abs(reaction_a[:cycles] - reaction_b[:cycles]).max()
    return float(100.0 * gap / np.abs(reaction_a[:cycles]).max())


# ANALOG PART

class Sample:
    __slots__ = ("smp", "slow", "vfast", "vslow")

    def __init__(self, smp, slow, vfast, vslow):
        self.smp, self.slow, self.vfast, self.vslow = smp, slow, vfast, vslow

    def __repr__(self):
        return f"Sample(smp={self.smp!r}, slow={self.slow}, vfast={self.vfast}, vslow={self.vslow})"


TAP_EDGE, DEADLINE, START = 0, 1, 2
KNOBS = ("vmon_offset", "gap", "pcmp_force", "stopped", "released", "cell0_share")


class Analog:
    """The analog part of the IP, one reference cycle at a time.

    Knobs: vmon_offset (V on both trip levels), gap=(band, seconds) added to every band above that
    band, pcmp_force (None or the value that slow reads), stopped, released and cell0_share.
    """

    def __init__(self, fit, fref, duty=0.5, vctrl=None, phase=0.0, band=3, **knobs):
        unknown = sorted(set(knobs) - set(KNOBS))
        if unknown:
            raise ModelError(f"unknown knob {unknown[0]!r}; the knobs are {', '.join(KNOBS)}")
        if not 0.0 < duty < 1.0:
            raise ModelError(f"duty {duty} is outside 0 to 1")
        self.fit = fit
        self.fref = fref
        self.duty = duty
        self.vmon_offset = knobs.get("vmon_offset", 0.0)
        self.gap = knobs.get("gap")
        self.pcmp_force = knobs.get("pcmp_force")
        self.stopped = knobs.get("stopped", False)
        self.cell0_share = knobs.get("cell0_share", True)
        released = knobs.get("released", False)

        self.vctrl = fit.clamp if vctrl is None else float(vctrl)
        self.bias = [self.vctrl * r for r in REST_LIST]    # state of the bias lag
        self.low = fit.limiter if fit.limiter is not None else -math.inf
        self.high = float(fit.pump_vctrl[-1])
        self.time = 0.0
        self.next_edge = phase * self.period
        self.band = band
        self.start = not released
        self.flops = [self.start, self.start]
        self.pfd = 0                  # +1 up, -1 down, 0 idle
        # A loop released from the outset starts its detector just after its second ref0 edge, so an
        # older edge is in flight as after the clamp's release. With none the first pairing is wrong.
        self.detector_waits = 2 if released else 0
        self.events = []
        self.order = itertools.count()
        self.refs = {}                # ref0 edge times by index
        self.arrivals = {}            # tap7 edge times by index
        self.deferred = []            # edges waiting for the open up pulse to close
        self.phase_extra = []         # line delay changes still due from a phase step
        self.index = -1
        self.error = 0.0
        self.periods = self.delay / self.period
        self.smp = 0
        self.slow = True
        self.pcmp_start = None
        self.pcmp_done = False

    # PROPERTIES

    @property
    def fref(self):
        return 1.0 / self.period

    @fref.setter
    def fref(self, value):
        if value <= 0:
            raise ModelError(f"fref {value} is not positive")
        self.period = 1.0 / value

    @property
    def delay(self):
        """Line delay of an edge launched now."""
        return self.line_delay(self.band, self.control)

    @property
    def control(self):
        """Control voltage that the taps of an edge launched now will see."""
        return self.lag.taps(self.bias, self.vctrl)

    @property
    def lag(self):
        return self.fit.bias_lag.per_cycle(self.period)

    @property
    def vfast(self):
        return self.vctrl > self.fit.vfast_trip + self.vmon_offset

    @property
    def vslow(self):
        return self.vctrl < self.fit.vslow_trip + self.vmon_offset

    def line_delay(self, band, vctrl):
        delay = self.fit.line(band, vctrl)
        if self.gap is not None and band > self.gap[0]:
            delay += self.gap[1]
        return delay

    # ACTIONS

    def reset(self):
        """rst_n asserted: start rises at once through the flops' reset, and the samplers clear."""
        self.flops = [True, True]
        self._set_start(True)
        self.smp = 0

    def step_phase(self, seconds):
        """Delays every later reference edge, as a phase step on refclk.

        A step of T/8 also moves the line delay of the edge in flight and the next few, by the
        fitted phase_step, because the first cell's switching reaches the last cells of the edge
        ahead through the shared bias at another moment.
        """
        self.next_edge += seconds
        if not self.fit.phase_step or not math.isclose(seconds, self.period / TAPS, rel_tol=1e-6):
            return
        changes = list(self.fit.phase_step)
        n = self.index
        if n in self.arrivals and n not in self.deferred:
            self._move_arrival(n, changes.pop(0))
        self.phase_extra = changes

    def cycle(self, band, start_req, arm):
        self.band = band
        if self.stopped:
            end = self.next_edge
            self.next_edge += self.period
            self._advance(end)
            self.bias = self.lag.follow(self.bias, self.vctrl)
            return Sample(self.smp, self.slow, self.vfast, self.vslow)

        entry = self.next_edge
        self.next_edge += self.period
        self._advance(entry)
        # Near lock vctrl has not moved since the last launch. Far from it a long down pulse is
        # under way, and cell0 sees part of it, as the transistors do.
        self.bias = self.lag.follow(self.bias, self.vctrl)
        cell0 = self.line_delay(band, self.lag.seen(self.bias)) / TAPS if self.cell0_share else 0.0
        edge = entry + cell0
        self._advance(edge)

        self.index += 1
        n = self.index
        self.refs[n] = edge
        if self.detector_waits:
            self.detector_waits -= 1
        elif not self.start:
            if self.pfd < 0:
                self.pfd = 0
            elif self.pfd == 0:
                self.pfd = 1
        if self.pfd > 0:
            # the pulse opened by this edge still changes vctrl while the edge runs down the line
            self.deferred.append(n)
            self._schedule(edge + 0.5 * self.line_delay(band, self.control), DEADLINE, n)
        else:
            self._launch(n)

        self._clock_clamp(edge, start_req)
        self._sample(edge)
        self._pcmp(n, edge, arm)
        if n - 1 in self.arrivals:
            self.error = self.arrivals[n - 1] - edge
            self.periods = (self.arrivals[n - 1] - self.refs[n - 1]) / self.period
        for old in [k for k in self.refs if k < n - 4]:
            del self.refs[old]
            self.arrivals.pop(old, None)
        return Sample(self.smp, self.slow, self.vfast, self.vslow)

    # EVENTS

    def _schedule(self, when, kind, data):
        heapq.heappush(self.events, (when, next(self.order), kind, data))

    def _advance(self, until):
        while self.events and self.events[0][0] <= until:
            when, _, kind, data = heapq.heappop(self.events)
            self._integrate(when)
            if kind == TAP_EDGE:
                self._tap(data)
            elif kind == DEADLINE:
                if data in self.deferred:
                    self.deferred.remove(data)
                    self._launch(data)
            else:
                self._set_start(data)
        self._integrate(until)

    def _integrate(self, until):
        span = until - self.time
        if span <= 0.0:
            return
        fit = self.fit
        if self.start:
            if fit.clamp_tau:
                self.vctrl = fit.clamp + (self.vctrl - fit.clamp) * math.exp(-span / fit.clamp_tau)
            else:
                self.vctrl = fit.clamp
        elif self.pfd:
            up, down = fit.currents(self.band)
            current = up if self.pfd > 0 else down
            # a net pulse delivers less than the DC current times its length
            sign = float(self.pfd) * fit.pulse_gain(self.band)
            steps = int(span / PUMP_STEP) + 1
            h = span / steps
            v = self.vctrl
            for _ in range(steps):
                middle = v + 0.5 * sign * current(v) * h / fit.cap
                v += sign * current(middle) * h / fit.cap
                v = min(max(v, self.low), self.high)
            self.vctrl = v
        self.time = until

    def _move_arrival(self, n, seconds):
        self.arrivals[n] += seconds
        self.events = [(self.arrivals[n] if kind == TAP_EDGE and data == n else when, order, kind, data)
                       for when, order, kind, data in self.events]
        heapq.heapify(self.events)

    def _launch(self, n):
        arrival = self.refs[n] + self.line_delay(self.band, self.control)
        if self.phase_extra:
            arrival += self.phase_extra.pop(0)
        if n - 1 in self.arrivals:
            arrival = max(arrival, self.arrivals[n - 1] + 1e-12)
        self.arrivals[n] = arrival
        self._schedule(arrival, TAP_EDGE, n)

    def _release_deferred(self):
        waiting, self.deferred = self.deferred, []
        for n in waiting:
            self._launch(n)

    def _tap(self, n):
        if self.start or self.detector_waits:
            return
        if self.pfd > 0:
            self.pfd = 0
            self._release_deferred()
        elif self.pfd == 0:
            self.pfd = -1

    def _set_start(self, value):
        self.start = value
        if value:
            self.pfd = 0
            self._release_deferred()

    # CLOCKED BLOCKS

    def _clock_clamp(self, edge, start_req):
        first, second = bool(start_req), self.flops[0]
        if second != self.flops[1]:
            if self.fit.release_delay is None or self.fit.clk_delay is None:
                raise ModelError("a reduced fit has no release delay, so start cannot change")
            self._schedule(edge + self.fit.clk_delay + self.fit.release_delay, START, second)
        self.flops = [first, second]

    def _sample(self, edge):
        if self.fit.clk_delay is None:
            self.smp = None
            return
        moment = edge + self.fit.clk_delay
        high_time = self.duty * self.period
        recent = sorted(self.arrivals, reverse=True)
        bits = 0
        for tap in range(TAPS):
            share = (tap + 1) / TAPS
            for k in recent:
                rise = self.refs[k] + share * (self.arrivals[k] - self.refs[k])
                if rise <= moment:
                    if moment - rise < high_time:
                        bits |= 1 << tap
                    break
        self.smp = bits

    def _pcmp(self, n, edge, arm):
        if not arm:
            self.pcmp_start, self.pcmp_done, self.slow = None, False, True
            return
        if self.pcmp_start is None:
            self.pcmp_start = n
            return
        if self.pcmp_done or n != self.pcmp_start + 1:
            return
        k = self.pcmp_start
        arrival = self.arrivals.get(k, self.refs[k] + self.line_delay(self.band, self.control))
        self.slow = not reads_fast(arrival - self.refs[k], edge - self.refs[k], self.fit.pcmp_offset)
        if self.pcmp_force is not None:
            self.slow = bool(self.pcmp_force)
        self.pcmp_done = True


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

        # every right-hand side below reads the values from before the edge
        detector = self._detector_next(smp, raw) if self.released else None
        check = self._check_next(slow)
        filters = self._filters_next(vfast, vslow, lock)
        self._sequencer_next(slow, vfast, vslow, lock)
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


def lockable(fit, fref, band):
    """Lock vctrl of a band at fref, or None where the lock point would sit outside the flag-free range."""
    try:
        vctrl = fit.lock_vctrl(band, 1.0 / fref)
    except ModelError:
        return None
    return vctrl if fit.vslow_trip < vctrl < fit.vfast_trip else None


def gains(fit, frequencies=np.linspace(400e6, 600e6, 201)):
    found = []
    for fref in frequencies:
        for band in range(BANDS):
            vctrl = lockable(fit, fref, band)
            if vctrl is None:
                continue
            icp = fit.pump(band, vctrl) * fit.pulse_gain(band)
            found.append((fref, band, vctrl, loop_gain(icp, fit.delay_gain(band, vctrl), fit.cap)))
    if not found:
        raise ModelError("no band locks anywhere between 400 and 600 MHz")
    return found


# LOCK POINT

def reads_fast(delay, period, offset):
    """pcmp's answer for a line delay (ref0 to tap7): fast when cell9's edge leads T by more than the offset."""
    return LINE_EDGE * delay - period <= offset


def pcmp_threshold(period, offset):
    """The line delay (ref0 to tap7) at which pcmp turns slow, near 8T/9."""
    return (period + offset) / LINE_EDGE


def search_band(clamped, period, offset):
    """The band that the search keeps: successive approximation over the band bits on pcmp's answer.

    clamped(band) gives a band's clamped delay, and is asked only for the bands that the search tries.
    """
    def fast(band):
        return reads_fast(clamped(band), period, offset)

    if fast(2):
        return 3 if fast(3) else 2
    if fast(1):
        return 1
    return 0 if fast(0) else None


@dataclass
class LockPoint:
    fref: float
    band: int
    vctrl: float
    kdl: float
    icp: float
    icp_up: float
    icp_down: float
    cap: float
    gain: float
    clamped_delay: float
    clamp: float
    vfast_trip: float
    vslow_trip: float
    pcmp_offset: float
    fit: Fit


def choose(fit, fref):
    """Band by the logic's rule from the clamped delays and pcmp's threshold, and the loop at its lock point."""
    period = 1.0 / fref
    band = search_band(fit.clamped_delay, period, fit.pcmp_offset)
    if band is None:
        raise ModelError(f"band 0 reads slow at {fref / 1e6:.1f} MHz, so the search ends with err 01")
    vctrl = fit.lock_vctrl(band, period)
    if not fit.vslow_trip < vctrl < fit.vfast_trip:
        raise ModelError(f"band {band} locks {fref / 1e6:.1f} MHz at vctrl {vctrl:.3f} V, outside the flag-free "
                         f"range {fit.vslow_trip:.3f} to {fit.vfast_trip:.3f} V")
    up, down = fit.pump_up(band, vctrl), fit.pump_down(band, vctrl)
    kdl = fit.delay_gain(band, vctrl)
    icp = 0.5 * (up + down)
    gain = loop_gain(icp * fit.pulse_gain(band), kdl, fit.cap)
    return LockPoint(fref, band, vctrl, kdl, icp, up, down, fit.cap, gain,
                     fit.clamped_delay(band), fit.clamp, fit.vfast_trip, fit.vslow_trip, fit.pcmp_offset, fit)


def lock_point(workdir, header, netlist, vdd, fref, corner=None, log=print):
    """The reduced fit for the loop bench and the lock point that the logic's rule gives at fref."""
    def rule(clamped, period, offset):
        band = search_band(clamped, period, offset)
        if band is None:
            raise ModelError(f"band 0 reads slow at {fref / 1e6:.1f} MHz, so the search ends with err 01")
        return band

    corner = corner or os.environ.get("SIGNOFF_CORNER") or "unnamed"
    values, clamped = blocks.reduced(workdir, header, netlist, vdd, fref, corner, rule, log)
    for band, delay in clamped.items():
        if not values["line_vctrl"][band]:
            values["line_vctrl"][band], values["line_delay"][band] = [round(values["clamp"], 3)], [delay]
    values.update(bias_lag(Path(workdir) / "lag", header, netlist, values, fref, log))
    return choose(Fit(**values, generated="reduced fit for the loop bench"), fref)


def bias_lag(workdir, header, netlist, values, fref, log=print):
    """The lag keys of a fit, from fit_lag.sp at the lock point that the logic's rule gives at fref.

    Where the rule finds no lock point, the step is taken in the middle of the flag-free range of
    the band that the search keeps, or of band 0, so the rest of the bench can still run.
    """
    provisional = Fit(**values, **NO_LAG, generated="without the bias lag")
    middle = 0.5 * (provisional.vslow_trip + provisional.vfast_trip)
    try:
        point = choose(provisional, fref)
        band, vctrl = point.band, point.vctrl
        move = point.gain / point.kdl * (0.125 / fref)
    except ModelError as error:
        band = search_band(provisional.clamped_delay, 1.0 / fref, provisional.pcmp_offset) or 0
        vctrl = round(middle, 3)
        move = LAG_STEP
        log(f"# bias lag taken in band {band} at {vctrl:.3f} V, because {error}")
    # The step is the move of vctrl after a T/8 reference step, downward as it is there, because the
    # bias follows a fall of the cell current more slowly than a rise.
    step = -move if vctrl - move > provisional.vslow_trip + LAG_ROOM else move
    times, delays, points, phase = blocks.lag(workdir, header, netlist, fref, band, vctrl, step)
    curve = provisional.line(band, vctrl + step) - provisional.line(band, vctrl)
    found = fit_lag(times, delays, curve)
    log(f"# bias lag: band {band}, vctrl {vctrl:.4f} V stepped by {step * 1e3:+.0f} mV at {fref / 1e6:.0f} MHz, "
        f"{points} time points; line delay by edge from the seventh (ps) " + " ".join(f"{x * 1e12:.1f}" for x in delays))
    log(f"# bias lag fitted: held delay {found['held'] * 1e12:.1f} ps, settled change {found['change'] * 1e12:.2f} ps "
        f"against {curve * 1e12:.2f} ps from the tuning curve, rms residual {found['rms'] * 1e12:.2f} ps")
    log("# refclk phase step of T/8 with vctrl held, line delay change from the edge before it (ps) "
        + " ".join(f"{x * 1e12:.1f}" for x in phase))
    found["phase_step"] = [float(x) for x in phase]
    return {name: found[name] for name in LAG}


def step_response(point, fref, first, count, settle=400):
    """Model e[n] around a T/8 reference phase step from a settled loop at the lock point.

    Index 0 is the last cycle before the step and carries first (the transistors' settled e), index 1
    is the step's own cycle. Every later value is first plus the model's reaction.
    """
    if count < 3:
        raise ModelError("a step response needs at least three cycles")
    analog = Analog(point.fit, fref, vctrl=point.vctrl, band=point.band, released=True)
    for _ in range(settle):
        analog.cycle(point.band, 0, 0)
    settled = analog.error
    if abs(settled) > 0.01e-12:
        raise ModelError(f"the model has not settled at the lock point (e = {settled * 1e12:.3f} ps)")
    e = [settled]
    analog.step_phase(analog.period / TAPS)
    for _ in range(count - 1):
        analog.cycle(point.band, 0, 0)
        e.append(analog.error)
    return first + np.array(e) - settled


# BENCH

def run_jitter(workdir, header, netlist, vdd, point):
    try:
        from hilat import jitter
    except ImportError as error:
        raise ModelError(f"the random-jitter estimate cannot run: {error}") from None
    return jitter.estimate(workdir, header, netlist, vdd, point.fref, point.band, point.vctrl, point.gain)


def jitter_at(workdir, header, netlist, vdd, fit):
    """The random-jitter estimate at the 500 MHz lock point of the logic's rule."""
    return run_jitter(workdir, header, netlist, vdd, choose(fit, 5e8))


def print_fit(fit):
    print(f"clamp_v = {fit.clamp:.4f}")
    print(f"limiter_v = {fit.limiter:.4f}")
    print(f"vfast_trip_v = {fit.vfast_trip:.4f}")
    print(f"vslow_trip_v = {fit.vslow_trip:.4f}")
    print(f"pcmp_offset_ps = {fit.pcmp_offset * 1e12:.2f}")
    print(f"release_delay_ps = {fit.release_delay * 1e12:.1f}")
    print(f"clk_delay_ps = {fit.clk_delay * 1e12:.1f}")
    print(f"clamp_tau_ns = {fit.clamp_tau * 1e9:.2f}")
    print(f"loop_cap_pf = {fit.cap * 1e12:.4f}")
    print(f"lag_tau_ns = {fit.lag_tau * 1e9:.3f}")
    print(f"trim_period_ns = {fit.trim_period * 1e9:.2f}")
    print(f"trim_damping = {fit.trim_damping:.3f}")
    print(f"trim_share = {fit.trim_share:.3f}")
    print("# line delay change after a T/8 refclk step, from the edge before it (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in fit.phase_step))
    for band in range(BANDS):
        print(f"band{band}_clamped_ns = {fit.clamped_delay(band) * 1e9:.4f}")
        print(f"band{band}_slow_end_ns = {fit.line(band, fit.vslow_trip) * 1e9:.4f}")


def model_figures(model_fit):
    """Prints the model's figures at the fit's corner and returns the 500 MHz lock point, or None."""
    # A figure that the model cannot give (no lock, no lock point) is left out with its reason, so
    # its row fails while the other rows are still judged. Simulation failures end the bench.
    started = time.thread_time()
    missing = []

    # LOCK POINT AT 500 MHZ
    try:
        point = choose(model_fit, 5e8)
    except ModelError as error:
        point = None
        missing.append(f"500 MHz lock point: {error}")
    else:
        print(f"band_500 = {point.band}")
        print(f"vctrl_lock_500_v = {point.vctrl:.4f}")
        print(f"kdl_500_ns_per_v = {point.kdl * 1e9:.4f}")
        print(f"icp_500_ua = {point.icp * 1e6:.2f}")
        print(f"gain_500 = {point.gain:.4f}")
        lag = model_fit.bias_lag.per_cycle(2e-9)
        print(f"gain_limit_500 = {gain_limit(lag):.4f}")
        try:
            print(f"reaction_cycles_500 = {reaction_cycles(point.gain, lag):.2f}")
        except ModelError as error:
            missing.append(f"reaction_cycles_500: {error}")

    # LOCK TIME
    for fref in (4e8, 6e8):
        name = f"lock_time_{fref / 1e6:.0f}_us"
        worst, failed = lock_time(model_fit, fref)
        if worst is None:
            missing.append(f"{name}: no lock held within {RUN_LIMIT * 1e6:.0f} us (err {failed.err:02b}, "
                           f"band {failed.band}, periods {failed.periods:.2f})")
        else:
            print(f"{name} = {worst * 1e6:.4f}")

    # COLD STARTS
    results = cold_starts(model_fit)
    harmonic = [r for r in results if r[3].harmonic]
    unsettled = [r for r in results if r[3].lock_time is None and r[3].err == 0]
    for fref, force, k, outcome in harmonic[:10]:
        print(f"# harmonic: {fref / 1e6:.0f} MHz, forced band {force}, start {k}, periods {outcome.periods:.2f}")
    for fref, force, k, outcome in unsettled[:10]:
        print(f"# not settled: {fref / 1e6:.0f} MHz, forced band {force}, start {k}, periods {outcome.periods:.2f}")
    for force in (None, 0, 1, 2, 3):
        group = [r[3] for r in results if r[1] == force]
        ends = ", ".join(f"err {err:02b} {sum(o.err == err for o in group)}" for err in (1, 2, 3))
        print(f"# {'search' if force is None else f'forced band {force}'}: "
              f"{sum(o.lock_time is not None for o in group)} of {len(group)} locked, {ends}")
    print(f"harmonic_locks = {len(harmonic)}")
    print(f"cold_starts = {len(results)}")
    print(f"unsettled_starts = {len(unsettled)}")

    # BANDWIDTH
    try:
        points = gains(model_fit)
    except ModelError as error:
        missing.append(f"bw_ratio: {error}")
    else:
        worst = max(points, key=lambda p: p[3])
        lowest = min(points, key=lambda p: p[3])
        print(f"# highest loop gain {worst[3]:.4f} in band {worst[1]} at {worst[0] / 1e6:.0f} MHz, "
              f"vctrl {worst[2]:.3f} V; lowest {lowest[3]:.4f} in band {lowest[1]} at {lowest[0] / 1e6:.0f} MHz")
        print(f"gain_max = {worst[3]:.4f}")
        print(f"gain_min = {lowest[3]:.4f}")
        # the lag peaks the response, so the widest bandwidth need not sit at the highest gain
        try:
            widest = max((bandwidth_ratio(g, lag=model_fit.bias_lag.per_cycle(1.0 / f)), f, b)
                         for f, b, _, g in points)
        except ModelError as error:
            missing.append(f"bw_ratio: {error}")
        else:
            print(f"# widest bandwidth in band {widest[2]} at {widest[1] / 1e6:.0f} MHz")
            print(f"bw_ratio = {widest[0]:.5f}")
    print(f"model_cpu_s = {time.thread_time() - started:.1f}")
    for reason in missing:
        print(f"# not printed, {reason}")
        print(f"model bench: not printed, {reason}", file=sys.stderr)

    return point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hilat.model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fit-only", action="store_true", help="fit the model and write it to --out")
    parser.add_argument("--out", help="JSON file for --fit-only")
    parser.add_argument("--fit", help="by hand only: run the model on a stored fit, with no simulation and no jitter")
    args = parser.parse_args(argv)
    if args.fit_only and not args.out:
        parser.error("--fit-only needs --out")
    if args.fit:
        try:
            model_fit = Fit.load(args.fit)
        except ModelError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        print(f"# model run on the stored fit {args.fit} ({model_fit.corner} corner); no block simulation "
              f"in this run and no random-jitter estimate")
        print_fit(model_fit)
        model_figures(model_fit)
        return 0
    corner = args.corner
    workdir = Path(args.dir or spice.ROOT / "runs" / "model" / corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    header, netlist = spice.environment(workdir, corner)
    print(f"# {corner} corner, vdd {vdd} V: model fitted in this run to block simulations of the schematic "
          f"at this corner ({header})")

    # FIT
    # The random-jitter estimate needs only the 500 MHz lock point, which the bias lag does not move,
    # so it runs beside the lag deck and then beside the model's own figures.
    started = time.process_time() + _children()
    try:
        values, timing = blocks.characterise(workdir / "fit", header, netlist, vdd, corner)
    except (spice.SimulationError, measure.MeasureError, ModelError) as error:
        print(f"model bench failed in the fit: {error}", file=sys.stderr)
        return 1
    provisional = Fit(**values, **NO_LAG, generated="without the bias lag")
    begun = time.time()
    with ThreadPoolExecutor(2) as pool:
        lag = pool.submit(bias_lag, workdir / "fit" / "lag", header, netlist, values, 5e8)
        jitter = None if args.fit_only else pool.submit(jitter_at, workdir / "jitter", header, netlist, vdd,
                                                        provisional)
        try:
            values.update(lag.result())
            timing["lag"] = time.time() - begun
            generated = (f"Generated by `{COMMAND.format(corner=corner)}` (make fits) from block simulations "
                         f"of the schematic at the {corner} corner. Do not edit.") if args.fit_only else \
                        f"fitted by the model bench at the {corner} corner"
            model_fit = Fit(**values, generated=generated)
        except (spice.SimulationError, measure.MeasureError, ModelError) as error:
            print(f"model bench failed in the fit: {error}", file=sys.stderr)
            return 1
        print_fit(model_fit)
        if args.fit_only:
            model_fit.save(args.out)
            print(f"# written to {args.out}")
            return 0
        point = model_figures(model_fit)

        try:
            estimate = jitter.result()
        except (spice.SimulationError, measure.MeasureError, ModelError) as error:
            print(f"model bench failed in the random-jitter estimate: {error}", file=sys.stderr)
            return 1
        timing["jitter"] = time.time() - begun
    for name, seconds in timing.items():
        print(f"# {name} simulations {seconds:.1f} s wall")
    print(f"fit_cpu_s = {time.process_time() + _children() - started:.1f}")   # with the model's figures and the random-jitter estimate

    # RANDOM JITTER
    if point is None:
        print("model bench failed: no 500 MHz lock point for the random-jitter estimate", file=sys.stderr)
        return 1
    if "rj_ps" not in estimate:
        print("model bench failed: the random-jitter estimate returned no rj_ps", file=sys.stderr)
        return 1
    print("# random jitter below is an estimate from .noise densities and the cells' sensitivity, not a noise simulation")
    for name, value in estimate.items():
        if isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool):
            print(f"{name} = {float(value):.6g}")
    return 0


def _children():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


if __name__ == "__main__":
    sys.exit(main())
