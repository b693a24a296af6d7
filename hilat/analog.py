import cmath
import itertools
import heapq
import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

BANDS = 4
TAPS = 8
LINE_EDGE = 9 / 8          # in bands 1 to 3 pcmp races cell9's edge, one cell past tap7
BAND0_EDGE = 1.0           # in band 0 it races tap7's own edge
TABLE_STEP = 1e-3          # vctrl grid of the evaluation tables
PUMP_STEP = 0.2e-9         # longest step when a pump pulse is integrated


class ModelError(ValueError):
    pass


# FITTED PARAMETERS

SCALARS = ("vdd", "cap", "clamp", "vfast_trip", "vslow_trip", "pcmp_offset", "pcmp_offset_band0")
OPTIONAL = ("clamp_tau", "limiter", "release_delay", "clk_delay", "pfd_blind")   # left out of a reduced fit
LAG = ("lag_tau", "trim_period", "trim_damping", "trim_share", "phase_step", "phase_step_half")
NO_LAG = {"lag_tau": 0.0, "trim_period": 1e-9, "trim_damping": 1.0, "trim_share": 0.0, "phase_step": [],
          "phase_step_half": []}
PUMP = ("band_icp_up", "band_icp_down")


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
    pcmp_offset: float           # delay of cell9's edge at which pcmp turns slow in bands 1 to 3, minus T (s)
    pcmp_offset_band0: float     # delay of tap7's edge at which it turns slow in band 0, minus T (s)
    release_delay: float | None  # s from the second clk edge to start falling
    clk_delay: float | None      # s from ref0 to the samplers' and clamp flops' clock
    pfd_blind: float | None      # s after a comparison's later edge in which the detector takes no edge
    lag_tau: float               # s, each of the fast path's two poles
    trim_period: float           # s, ringing of the replica trim loop
    trim_damping: float
    trim_share: float            # share of a vctrl step that the trim loop delivers
    phase_step: list             # s, line delay change after a T/8 refclk step, from the edge before it
    generated: str = ""
    source: str = field(default="", compare=False)
    phase_step_half: list | None = None  # s, the same after a T/16 step; half of phase_step where absent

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
        if self.pfd_blind is not None and self.pfd_blind < 0:
            raise ModelError(f"{where}: pfd_blind must not be negative")
        for name in LAG[:4]:
            setattr(self, name, _number(where, name, getattr(self, name)))
        self.phase_step = _array(where, "phase_step", self.phase_step, minimum=0).tolist()
        if self.phase_step_half is None:
            self.phase_step_half = [0.5 * change for change in self.phase_step]
        self.phase_step_half = _array(where, "phase_step_half", self.phase_step_half, minimum=0).tolist()
        if len(self.phase_step_half) != len(self.phase_step):
            raise ModelError(f"{where}: phase_step_half holds {len(self.phase_step_half)} edges and phase_step "
                             f"{len(self.phase_step)}")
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

    def pcmp_offset_of(self, band):
        return self.pcmp_offset_band0 if band == 0 else self.pcmp_offset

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
            if name == "phase_step_half" and name not in values:
                continue
            if name not in values:
                hint = ""
                if name in LAG:
                    hint = " (the fit predates the bias lag, so run make fits)"
                elif name in PUMP:
                    hint = " (the fit predates the pump currents by band, so run make fits)"
                elif name == "pfd_blind":
                    hint = " (the fit predates the detector's blind time, so run make fits)"
                raise ModelError(f"{path}: key '{name}' is missing{hint}")
            if values[name] is None:
                raise ModelError(f"{path}: key '{name}' is empty")
        extra = sorted(set(values) - set(names))
        if extra:
            raise ModelError(f"{path}: unknown key '{extra[0]}'")
        return cls(**{name: values[name] for name in names if name in values}, source=str(path))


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


def reach(omega, lag=None):
    """Hd and Hc: how the delay that vctrl asks for reaches the taps and cell0 at omega.

    With w = exp(-j omega), the taps see it through Hd(w) and cell0 through Hc(w), as arrays.
    Without a lag Hd = 1 and Hc = w.
    """
    w = np.exp(-1j * np.atleast_1d(np.asarray(omega, dtype=float)))
    if lag is None:
        return np.ones_like(w), w
    # x = (I - M w)^-1 (I - M) 1 w p, from the state equation of near_lock
    state = lag.resolvent(w)
    taps = 1.0 - float(lag.read @ REST) + sum(lag.read[k] * state[k] for k in range(4))
    cell = sum(lag.cell[k] * state[k] for k in range(4))
    return taps, cell


def closed_loop(gain, omega, cell0=True, lag=None):
    """Share of a line-delay disturbance at omega (rad per reference cycle) that the loop cancels.

    With w = exp(-j omega), the correction reaches e through G(w), so the share is
    g w G / (1 - w + g w G), with G = Hd + Hc (1 - 1/w) / 8 from reach(). Without a lag
    G = (7 + w) / 8.
    """
    w = np.exp(-1j * np.atleast_1d(np.asarray(omega, dtype=float)))
    taps, cell = reach(omega, lag)
    detector = taps + cell * (1.0 - 1.0 / w) / 8.0 if cell0 else taps
    result = gain * w * detector / (1.0 - w + gain * w * detector)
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



# PHASE STEP

def phase_step_changes(fit, seconds, period):
    """Line delay changes of the edge in flight and the next ones after a refclk step of seconds.

    Each change follows a line through zero and the fitted changes at T/16 and T/8, and goes on
    along the T/16 to T/8 segment beyond T/8. The transistors' changes at T/16 are more than half of
    those at T/8, so one scale from T/8 underrates a small step. A step that moves refclk earlier
    takes the changes with the opposite sign, because only later steps are measured.
    """
    if not fit.phase_step or seconds == 0.0:
        return [0.0] * len(fit.phase_step)
    size = abs(seconds) / (period / 16)
    sign = 1.0 if seconds > 0 else -1.0
    changes = []
    for half, full in zip(fit.phase_step_half, fit.phase_step):
        change = half * size if size <= 1.0 else half + (full - half) * (size - 1.0)
        changes.append(sign * change)
    return changes


# LOOP GAIN OVER THE RANGE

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


def widest_bandwidth(fit, points):
    """The widest closed-loop bandwidth ratio over lock points (fref, band, vctrl, g), with its fref and band.

    The lag peaks the response, so the widest bandwidth need not sit at the highest gain.
    """
    return max((bandwidth_ratio(g, lag=fit.bias_lag.per_cycle(1.0 / f)), f, b) for f, b, _, g in points)



# PCMP

def race_edge(band):
    """The raced edge's delay over the line delay (ref0 to tap7) in a band."""
    return BAND0_EDGE if band == 0 else LINE_EDGE


def reads_fast(delay, period, offset, edge=LINE_EDGE):
    """pcmp's answer for a line delay (ref0 to tap7): fast when the raced edge, at edge times the line
    delay, leads T by more than the offset."""
    return edge * delay - period <= offset


def pcmp_threshold(period, offset, edge=LINE_EDGE):
    """The line delay (ref0 to tap7) at which pcmp turns slow, near 8T/9 in bands 1 to 3 and T in band 0."""
    return (period + offset) / edge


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
        self.blind_until = -math.inf   # the detector takes no edge before this time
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

        The step also moves the line delay of the edge in flight and the next few, because the first
        cell's switching reaches the last cells of the edge ahead through the shared bias at another
        moment. See phase_step_changes for the size of those changes.
        """
        self.next_edge += seconds
        changes = phase_step_changes(self.fit, seconds, self.period)
        if not any(changes):
            return
        n = self.index
        in_flight = n in self.arrivals and n not in self.deferred and self.arrivals[n] > self.time
        if in_flight:
            self._move_arrival(n, changes[0])
        if in_flight or n not in self.deferred:
            # an edge that has already reached tap7 is not moved, and its change is dropped
            changes.pop(0)
        # changes still due from an earlier step add to this one's
        length = max(len(changes), len(self.phase_extra))
        due = self.phase_extra + [0.0] * (length - len(self.phase_extra))
        self.phase_extra = [a + b for a, b in zip(due, changes + [0.0] * (length - len(changes)))]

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
        elif not self.start and self._registers(edge):
            if self.pfd < 0:
                self._compared(edge)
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
        if self.start or self.detector_waits or not self._registers(self.time):
            return
        if self.pfd > 0:
            self._compared(self.time)
            self._release_deferred()
        elif self.pfd == 0:
            self.pfd = -1

    def _compared(self, later):
        """The later edge of a comparison: the pulse closes and the detector's reset and arms recover."""
        self.pfd = 0
        blind = self.fit.pfd_blind
        # A reduced fit has no blind time. It guards half a period instead and refuses an edge
        # inside it, which a loop near lock never brings.
        self.blind_until = later + (0.5 * self.period if blind is None else blind)

    def _registers(self, time):
        if time >= self.blind_until:
            return True
        if self.fit.pfd_blind is None:
            raise ModelError(f"an edge {(self.blind_until - time) * 1e12:.0f} ps before the end of half a period "
                             f"after a comparison, and a reduced fit has no blind time to judge it by")
        return False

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
        self.slow = not reads_fast(arrival - self.refs[k], edge - self.refs[k], self.fit.pcmp_offset_of(self.band),
                                   race_edge(self.band))
        if self.pcmp_force is not None:
            self.slow = bool(self.pcmp_force)
        self.pcmp_done = True

