# Latched cell beside the plain and the symmetric-load cells

## Design

The cell bench (benches/cell.sp) drives three chains of three cells from the same rx: a driver, the
cell under test and the next cell, every output pair loaded as in the line (two band capacitors, tap,
monitor and interpolator input buffers, 20 fF on the tap and 3 fF of wire). The chains are:

- latched: dcell on rbias, as in the IP;
- unlatched (the note calls it plain below): dcell without its two latches (dcell_unlatched, in the deck), on the same vbn and vbp, so its
  loads are current sources at half the tail current;
- symmetric-load: dcell_symmetric with its own replica bias, rbias_symmetric. This is the conventional
  replica-biased cell (Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased
  techniques"), the kind that "An Improved High-Performance VCDL" compares with in its section II. Each
  load is a diode-connected PMOS beside an equal PMOS on vbp, so each output swings from vdd down to
  vbp. The replica is a quarter-scale half cell with its input on, and its amplifier sets vbp so that
  the replica node sits at vbp, where the two loads carry the whole tail current.

Neither comparison cell is in the IP. Both are listed in signoff/hilat.toml so that the bench gets them.

The symmetric-load cell's tail sits on the latched cell's vbn (the same 80u/0.8u device), so all three
cells carry the same tail current at any vctrl and temperature, and the comparison follows whatever
rbias gives. We mirror vbn rather than give the cell a converter of its own, so that only the load and
its bias differ. In Maneatis's cell vbp is the control voltage and the amplifier sets the tail; here
the tail current is the control and the amplifier sets vbp, which is the same operating point. The
loads are 44u/0.68u: W/L near 65 puts vbp near 0.47 V at the clamp level at typical (a 0.73 V swing),
and L sets the diode's gate load so that band 0's fastest delay equals the latched cell's.

## Figures

vctrl is set to three taps of rbias's own ladder at the corner: the clamp level (l27), the slow end (l11)
and the limiter (l9), in each of the four bands. Each point runs 4.2 periods; levels and times come
from the last period, and edges are searched from half a period before it. For each cell the bench
prints the worst over the twelve points:

| Figure | Meaning | Worst |
|---|---|---|
| high, low | highest and lowest output level, percent of vdd | lowest high, highest low |
| near vdd, near ground | time within 5 percent of vdd and of ground, percent of the period | lowest |
| rising input, falling input | the cell's two outputs when the next cell's output has moved a tenth of its swing, both edges, percent of vdd | lowest rising, highest falling |
| crossing | output level where the two outputs cross, both edges, percent of vdd | lowest and highest |
| delay | driver crossing to the cell's own crossing | shortest and longest |
| tap duty error | the tap buffer's output high time minus half the period, percent of the period | largest |
| tap swing | the tap buffer's highest minus lowest output, percent of vdd | lowest |

The latched cell's names carry no prefix (high_min_pct, low_max_pct). The symmetric-load cell, which
is the plain replica-bias cell of the specification's comparison, prints as plain_ (so the locked
stretch rows plain_cell_high_level and plain_cell_low_level judge it), and the cell without latches as
unlatched_. The measurement lines are in benches/cell_measure.inc, which tests/cases/cell_measure_pwl.sp
runs on straight-line waveforms with known answers (tests/test_cell_interp_decks.py).

Schematic, `signoff sim -j 1 --out build/signoff/cell_CORNER signoff/hilat.toml cell --corner CORNER`,
each corner at its own process, supply and temperature. Worst over every band and point; levels,
shares and duty errors in percent, delays in ps.

Latched cell:

| Corner, MHz | High | Low | Near vdd | Near ground | Rising input | Falling input | Crossing min | Crossing max | Delay min | Delay max | Tap duty error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 400 | 99.9 | 5.5 | 24.2 | 0.0 | 52.1 | 42.3 | 40.8 | 48.3 | 161 | 346 | 0.1 |
| typical, 600 | 97.3 | 7.0 | 10.4 | 0.0 | 51.6 | 41.1 | 40.5 | 47.2 | 164 | 342 | 0.2 |
| slow, 400 | 99.7 | 7.4 | 21.4 | 0.0 | 50.8 | 52.4 | 45.2 | 56.7 | 180 | 347 | 0.3 |
| slow, 600 | 96.1 | 10.3 | 6.5 | 0.0 | 52.2 | 50.7 | 45.0 | 56.3 | 181 | 333 | 0.5 |
| fast, 400 | 100.0 | 4.5 | 26.0 | 21.0 | 50.9 | 35.5 | 40.0 | 43.2 | 151 | 351 | 0.1 |
| fast, 600 | 97.9 | 5.1 | 12.5 | 0.0 | 50.4 | 35.3 | 39.8 | 42.8 | 154 | 356 | 0.3 |

Plain cell:

| Corner, MHz | High | Low | Near vdd | Near ground | Rising input | Falling input | Crossing min | Crossing max | Delay min | Delay max | Tap duty error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 400 | 100.2 | 7.6 | 33.1 | 0.0 | 63.5 | 61.3 | 61.0 | 63.6 | 79 | 160 | 0.3 |
| typical, 600 | 99.5 | 7.5 | 24.9 | 0.0 | 65.0 | 59.3 | 61.0 | 63.5 | 80 | 157 | 0.4 |
| slow, 400 | 100.1 | 9.7 | 29.7 | 0.0 | 63.4 | 67.2 | 63.2 | 65.7 | 97 | 188 | 0.7 |
| slow, 600 | 98.6 | 9.8 | 19.6 | 0.0 | 64.1 | 66.1 | 62.8 | 65.5 | 97 | 181 | 1.0 |
| fast, 400 | 100.2 | 6.5 | 35.3 | 0.0 | 62.2 | 57.6 | 59.1 | 62.0 | 68 | 138 | 0.4 |
| fast, 600 | 99.8 | 6.4 | 28.2 | 0.0 | 62.3 | 56.5 | 59.3 | 61.8 | 69 | 137 | 0.5 |

Symmetric-load cell:

| Corner, MHz | High | Low | Near vdd | Near ground | Rising input | Falling input | Crossing min | Crossing max | Delay min | Delay max | Tap duty error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 400 | 99.8 | 47.7 | 28.0 | 0.0 | 68.1 | 73.3 | 69.5 | 73.7 | 166 | 249 | 1.9 |
| typical, 600 | 97.9 | 52.6 | 17.5 | 0.0 | 69.4 | 71.4 | 69.8 | 74.7 | 165 | 239 | 3.0 |
| slow, 400 | 99.0 | 45.8 | 22.1 | 0.0 | 66.5 | 75.1 | 70.3 | 73.0 | 207 | 293 | 2.5 |
| slow, 600 | 95.7 | 52.7 | 7.1 | 0.0 | 68.8 | 72.5 | 70.5 | 74.2 | 202 | 272 | 4.3 |
| fast, 400 | 100.0 | 52.1 | 32.7 | 0.0 | 71.0 | 75.8 | 71.4 | 75.8 | 140 | 207 | 2.0 |
| fast, 600 | 99.1 | 54.5 | 24.2 | 0.0 | 71.6 | 74.6 | 71.8 | 76.2 | 140 | 205 | 3.2 |

## What each comparison shows

- **Symmetric-load cell.** Its high level is as full as the latched cell's (95.7 to 100 percent), but
  its low level is vbp, 35 to 55 percent of vdd, and it never comes within 5 percent of ground. Its
  outputs cross at 69 to 76 percent of vdd, and the next cell starts to switch while the falling input
  is still at 70 to 76 percent. The IP's next stages are CMOS (tap, monitor and interpolator input
  buffers): the tap buffer still switches fully on it, but its duty is off by 1.9 to 4.3 points of the
  period before any mismatch (0.1 to 0.5 for the latched cell), against the 46 to 54 percent that the
  tap duty row allows under mismatch. This is the low-level distortion that "An Improved High-Performance
  VCDL" reports for the replica-biased cell in its section III, seen as the next stage sees it. At the
  same current its slowest delay is only 1.4 to 1.5 times its fastest (1.9 to 2.3 for the latched
  cell), so a line of it cannot reach 400 to 600 MHz (see the note on its range).
- **Plain cell.** Its levels are as full as the latched cell's: high 98.6 to 100.2 percent, low 4.7 to
  9.8 percent against 3.0 to 10.3, and at slow and 600 MHz in band 3 its low level (9.0 percent at the
  limiter) is better than the latched cell's. Its current-source loads against a tail of twice their
  current pull both sides to the rails on their own, so at the corners the latches buy nothing in
  level. Hot they do: at the fast process and 125 C the plain cell's low level rises to 10.4 percent
  (11.1 at 1.14 V) while the latched cell's stays at 8.0 (8.5), see the temperature section. The
  latches also move the crossing to 40 to 57 percent of vdd from 59 to 66 percent, nearer the middle
  where the CMOS buffers switch, and they hold the next cell until its inputs are further apart: at the
  worst point of each corner the next cell starts to switch with the falling input at 35 to 52 percent
  of vdd, against 56 to 67 for the plain cell. The tap buffer's duty error is 0.1 to 0.5 points against
  0.3 to 1.0.
- **Latched cell.** Full levels at every corner, band and point except band 3 at the limiter at slow and
  600 MHz (10.3 percent low, see the note on the low level at the limiter). Its low level is within 5
  percent of ground for part of the period only at the fast corner and at 400 MHz (21 percent at the worst
  point); elsewhere its lowest low level is 5 to 10 percent of vdd.

## Weighing the latches

At the corners, where the latches buy nothing in level against the plain cell, they cost:

- speed, so power: at the same tail current the latched cell takes twice as long (151 to 356 ps against
  68 to 188 ps). A line of plain cells would need about half the current for the same delay, an estimate
  from C vdd over I that was not simulated;
- temperature coefficient: at the same bias the latched cell's delay moves with temperature several
  times as much as the plain cell's (next section), which is what makes the line speed up when hot
  (the note on the line's reach gives about -2000 ppm/C at a fixed current);
- the risk of a stopped line: a latch strong enough to hold the output against the next edge stops the
  line, as a 3u/0.41u NMOS pair did at the fast corner (the note on the 600 MHz low level), while the
  plain and symmetric-load cells have no such state.

What they buy over the plain cell is a crossing near mid-supply and the regeneration that holds the next
cell until its inputs have moved, which keeps the tap duty nearest 50 percent. Against the
symmetric-load cell they buy rail levels and the delay range that the lock range needs.

## Temperature

`make cell-temperature` runs the bench at the temperature ends that the corners leave out, and fast and
hot at 1.14 V (doc/records/cell_temperature.txt, schematic). Every cell sees the same bias, so the
taps and the tail current move with temperature alike for all three. At typical process and 1.2 V,
400 MHz, band 0 at the clamp level (fastest) and band 3 at the limiter (slowest); the last column is
the change from -40 to 125 C over the delay at 27 C, per degree:

| Cell | -40 C | 27 C | 125 C | Per degree |
|---|---|---|---|---|
| latched, fastest | 176.5 ps | 161.3 ps | 152.2 ps | -911 ppm/C |
| latched, slowest | 409.4 ps | 346.3 ps | 289.4 ps | -2100 ppm/C |
| plain, fastest | 78.8 ps | 79.1 ps | 83.3 ps | +348 ppm/C |
| plain, slowest | 165.7 ps | 160.1 ps | 155.4 ps | -389 ppm/C |
| symmetric-load, fastest | 161.6 ps | 165.5 ps | 175.3 ps | +503 ppm/C |
| symmetric-load, slowest | 253.0 ps | 248.8 ps | 248.6 ps | -108 ppm/C |

So most of the latched line's speed-up when hot comes from the latches themselves: under the same bias
the cell without them moves five times less at the slow end, and the other way at the fast end.

Levels at the temperature ends, worst of 400 and 600 MHz, every band and point (high / low, percent of
vdd; tap duty error in points of the period; slowest delay):

| Corner, temperature | Latched | Plain | Symmetric-load | Tap duty error | Slowest delay |
|---|---|---|---|---|---|
| typical, -40 C | 97.5 / 7.0 | 99.7 / 6.4 | 98.3 / 52.7 | 0.2 / 0.5 / 2.5 | 409 / 166 / 253 ps |
| typical, 125 C | 97.2 / 7.7 | 99.0 / 9.9 | 97.2 / 54.1 | 0.3 / 0.6 / 4.3 | 289 / 155 / 249 ps |
| slow, -40 C | 96.4 / 12.3 | 99.5 / 6.3 | 97.1 / 51.2 | 0.2 / 0.9 / 3.2 | 468 / 197 / 306 ps |
| fast, 125 C | 98.3 / 8.0 | 99.7 / 10.4 | 98.4 / 55.5 | 0.4 / 0.7 / 5.0 | 240 / 128 / 210 ps |
| fast, 125 C, 1.14 V | 98.0 / 8.5 | 99.4 / 11.1 | 97.7 / 53.7 | 0.5 / 0.8 / 4.0 | 250 / 137 / 227 ps |

Each cell misses a 10 percent low level at one end. The latched cell does so at slow process and -40 C,
600 MHz, band 3 at the limiter (12.3 percent), where it is slowest; the plain cell does so at fast
process and 125 C (10.4 percent, 11.1 at 1.14 V), for a reason that was not looked into. The
symmetric-load cell's tap duty is off by up to 5.0 points hot.

## Status

The bench now shows where the plain replica-bias cell of the specification's comparison (the
symmetric-load cell) distorts. The latched cell's own low level misses 10 percent at the limiter in
band 3 at 600 MHz, at the slow corner (10.3 percent) and more so cold (12.3 percent); both are listed
(see the note on the low level at the limiter). The locked stretch rows plain_cell_high_level and
plain_cell_low_level print the symmetric-load cell.
