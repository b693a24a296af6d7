# Monitor buffer skew under mismatch (not fixed)

The mon0 to mon8 skew at slow spreads by 9.54 ps sigma over ten mismatch samples, most of the static
phase error's spread (see Static phase error spread under mismatch). The buffer's two input inverters
decide on their own thresholds at the cell's slow edge. We built a candidate buffer that cuts the skew
sigma to 3.19 ps and did not adopt it, because it stretches the monitors' high time to 59 percent at
slow and takes 12 MHz off the hot reach at slow. The product keeps the buffer of inverters and
restoring pairs.

## Candidate

The candidate senses the cell output pair with a PMOS pair (2.6/0.13 um a side) on a tail whose gate
sits at vss. An NMOS mirror (1/0.5 um) turns the pair into one output b, which drives an inverter with
a 2/0.26 um NMOS and then the driver (1.6/2.8 um). PMOS inputs were chosen because the kit's PMOS
threshold mismatch coefficient is a little over half the NMOS one (2.2 against 3.9 mV um), and the
cell outputs cross near 0.58 V at slow, where a PMOS pair from vdd still conducts. Every tap would
carry the same buffer, so the loads on the cell outputs stay equal.

```
.subckt monbuf inp inn out vdd vss
XM1 a inp sp vdd sg13_lv_pmos w=2.6u l=0.13u
XM2 b inn sp vdd sg13_lv_pmos w=2.6u l=0.13u
XM3 sp vss vdd vdd sg13_lv_pmos w=6u l=0.13u
XM4 a a vss vss sg13_lv_nmos w=1u l=0.5u
XM5 b a vss vss sg13_lv_nmos w=1u l=0.5u
XM6 c b vss vss sg13_lv_nmos w=2u l=0.26u
XM7 c b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XM8 out c vss vss sg13_lv_nmos w=1.6u l=0.13u
XM9 out c vdd vdd sg13_lv_pmos w=2.8u l=0.13u
.ends monbuf
```

## Results

The spe bench at slow, band 0, middle of the lock range, schematic, seeds 1 to 10 (`signoff sim -j 2
signoff/hilat.toml spe --corner slow --samples 10`, runs/mon0 with the product's buffer and runs/mon1 with the candidate):

| Figure | Product buffer | Candidate |
|---|---|---|
| spe_skew_sigma | 9.54 ps | 3.19 ps |
| spe_parts_sigma | 15.31 ps | 9.45 ps |
| spe_pump_sigma | 9.59 ps | 7.29 ps |
| spe_parts, band 0 / band 3 | 0.13 / 0.69 ps | 0.16 / 0.72 ps |
| spe_parts_range, worst | 5.73 ps | 5.70 ps |
| mon0 rise, band 0, no mismatch | 9.192 ns | 9.109 ns |

The pump was not changed. Its sigma moved because every device after the monitor buffers draws
other random values once the buffer holds a different number of devices, so ten samples leave
about 20 percent of sampling noise on each sigma.

Per sample with the candidate (runs/mon1):

| Sample | Detector net pulse | Pump | Skew | Sum |
|---|---|---|---|---|
| 1 | -6.19 ps | -6.11 ps | 4.18 ps | -8.12 ps |
| 2 | -2.00 ps | -1.29 ps | -0.96 ps | -4.26 ps |
| 3 | 6.84 ps | -0.80 ps | -5.23 ps | 0.81 ps |
| 4 | -4.31 ps | -5.75 ps | 0.51 ps | -9.56 ps |
| 5 | -12.38 ps | -0.71 ps | -2.65 ps | -15.74 ps |
| 6 | -13.46 ps | -5.44 ps | 0.35 ps | -18.55 ps |
| 7 | -1.64 ps | -17.27 ps | -1.86 ps | -20.77 ps |
| 8 | 2.75 ps | 7.86 ps | -6.29 ps | 4.33 ps |
| 9 | -9.78 ps | -12.91 ps | -1.27 ps | -23.96 ps |
| 10 | -9.72 ps | 2.65 ps | 2.37 ps | -4.70 ps |

The detector's part spreads by 6.6 ps over these samples against 4.6 ps before, with a mean of
-5.0 ps. With the candidate the detector sees the faster edges of the larger driver and also draws new random
values, and only a mismatch run of the detector alone can tell the two apart.

The candidate adds load to every cell output, so the line slows down. The line bench (schematic) with
the candidate is in runs/line1 (typical), runs/line1s (slow) and
runs/line1f (fast). With the product's buffer, typical is runs/line0, and slow and fast are taken from the
record "Printed figures of the line bench (schematic) with the stacked range reference", whose
typical block equals runs/line0. Each entry gives the product's buffer, then the candidate.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Delay a cell, band 0 at the clamp level | 166.5 / 170.2 ps | 180.4 / 184.6 ps | 162.0 / 166.2 ps |
| Delay a cell, band 3 at the slow end | 324.8 / 334.7 ps | 326.8 / 331.9 ps | 329.0 / 336.2 ps |
| range_high | 750.8 / 734.6 MHz | 693.0 / 677.0 MHz | 771.4 / 752.3 MHz |
| range_low | 384.9 / 373.4 MHz | 382.5 / 376.6 MHz | 380.0 / 371.8 MHz |
| range_high_temp | 686.6 / 673.3 MHz | 632.3 / 619.8 MHz | 757.3 / 745.7 MHz |
| range_low_temp | 440.8 / 430.6 MHz | 387.6 / 380.1 MHz | 517.8 / 514.4 MHz |
| band_overlap | 41.5 / 42.9 % | 30.1 / 29.2 % | 50.0 / 51.8 % |

Every row that was met stays met with the candidate. range_low_temp still misses at typical and fast, by a little
less, and temp_hold still fails at fast. The least margin is range_high_temp at slow, 619.8 MHz
against 600.

The cell bench at slow (runs/cell1) gives cell_low_level 10.79 percent at 600 MHz in band 3 with
vctrl at the limiter, against 10.28 percent with the product's buffer (the figure in the pending list), and
cell_high_level 96.0 percent. The buffer bench at slow (runs/buf1) meets its duty rows (48.2 to
50.8 percent), and the interpolator bench at slow (runs/interp1) meets interpolator_monotonic
(21.04 ps).

In the development deck below the candidate draws 70 uA on average at slow and 500 MHz against
29 uA before, so the ten buffers add about 0.4 mA. Most of it flows through the input pair and the
mirror while inp is low.

## Output duty cycle

The candidate's output is high for longer than half the period, because b falls through the
mirror and its falling path takes about 145 ps more than its rising path at slow. The spe bench's
monitor paths were run in the development deck with the corner's transistors, its supply and one
temperature, vctrl held at the slow end (0.33 V) or the clamp level (0.79 V):

| Corner | vctrl | Reference | Duty, candidate | Duty, product | Delay after the cell's crossing |
|---|---|---|---|---|---|
| slow, 1.14 V, 125 C | 0.33 V | 400 MHz | 55.8 % | | 222 ps |
| slow, 1.14 V, 125 C | 0.33 V | 500 MHz | 57.2 % | 49.8 % (0.55 V) | 222 ps |
| slow, 1.14 V, 125 C | 0.79 V | 500 MHz | 57.9 % | | 219 ps |
| slow, 1.14 V, 125 C | 0.33 V | 600 MHz | 58.5 % | | 223 ps |
| slow, 1.14 V, 125 C | 0.79 V | 600 MHz | 59.4 % | 49.7 % | 218 ps |
| typical, 1.2 V, 27 C | 0.33 V | 500 MHz | 54.2 % | | 164 ps |
| typical, 1.2 V, 27 C | 0.79 V | 500 MHz | 54.8 % | 50.0 % | 152 ps |
| fast, 1.26 V, -40 C | 0.33 V | 500 MHz | 52.7 % | | 124 ps |
| fast, 1.26 V, -40 C | 0.79 V | 500 MHz | 52.7 % | | 113 ps |
| fast, 1.26 V, -40 C | 0.79 V | 600 MHz | 53.3 % | | 113 ps |

The buffer switches rail to rail in every case. The detector and the period comparator take rising
edges only, but the samplers read the level of mon2 and mon6 at mon0's rising edge. With a duty of
59 percent, smp1 reads low only while mon2 is less than 16 percent of the period late, against
25 percent at a duty of 50. At slow, 500 MHz and vctrl of 0.55 V, a first-inverter PMOS of 2.4 or
4 um gave 55.9 and 55.0 percent, and a 0.15/0.5 um PMOS that keeps the mirror's diode on gave
56.6 percent. A mirror output device of 1.5 and 2 times the diode's width pulls b down sooner and
gave 56.2 and 53.9 percent at slow, 600 MHz and vctrl of 0.79 V, but 2.73 and 3.44 ps of skew from
thresholds against 2.21 ps, so the candidate keeps the 1 to 1 mirror. The loop, release and logic benches were
not run with this buffer.

## Attempts

We judged the attempts in a development deck (runs/dev, not in the repository). The cell output
pair was captured from the spe bench at slow without mismatch, and it drives 30 or 60 buffers at
once with the kit's mismatch, each buffer loaded with 14 fF. The skew is taken as 1.41 times the
sigma of one buffer's rising delay. The cell's delay comes from the spe bench's monitor paths with
the attempt in place. A second deck moves one device's threshold at a time by its own sigma and
adds the delay shifts in quadrature. It ignores the width, length and mobility terms and gives the
skew of threshold mismatch alone.

| Attempt | Skew sigma (deck, seed, buffers) | Cell delay at slow | Kept |
|---|---|---|---|
| Buffer as it was | 7.27 ps (1, 30), 7.78 ps (3, 60), 7.37 ps from thresholds | 185.7 ps | |
| Restoring pair at 0.3/0.6 um | 8.48 ps (1, 30) | | no |
| Second stage left out | 8.89 ps (1, 30) | | no |
| NMOS and PMOS pairs, tails biased from the pair's own node | 12.6 ps (1, 30), 418 ps of delay | | no |
| NMOS and PMOS pairs, tail gates at the rails | 5.17 ps (1, 30) | 211.8 ps | no |
| PMOS pair and mirror, inverter and driver at minimum length | 5.41 ps (1, 30) | 189.1 ps | no |
| Same, with a 0.6/1.2 um inverter and a 1.6/2.8 um driver | 4.66 ps (1, 30), 7.32 ps (2, 30), 4.51 ps (3, 60) | 189.2 ps | no |
| Same, with the PMOS tail from a local bias branch | 4.56 ps from thresholds | | no |
| PMOS pair at 2.6/0.13 um, 6 um tail, 2/0.26 um inverter NMOS (the candidate) | 2.73 ps (3, 60), 2.21 ps from thresholds | 191.6 ps | not adopted |

- In the buffer as it was, the two input inverters gave 5.7 ps of the skew, the restoring pair
  3.2 ps and the later stages 4.4 ps (mismatch on one group of devices at a time). The input
  inverters decide on their own thresholds, and every later stage takes 70 to 90 ps at slow.
- The NMOS and PMOS pairs with rail-gated tails brought the inputs down to 1.75 ps, but their
  0.78 um2 of gate a side slowed the cell by 26 ps at slow.
- With the PMOS pair, the first inverter's NMOS cost 3 ps alone at minimum size, because it switches
  on the slow rise of b. The candidate gives it 0.52 um2 of gate.
- A PMOS tail biased from a local branch starved the pair and slowed b, so the spread grew.

## What still sets the skew

The pair does not decide at the differential crossing. With the tail gate at vss the tail is in
triode, so the pair works as two separate transconductors. The inn device sets 1.20 ps of the
1.56 ps of one buffer's threshold spread, against 0.21 ps for the inp device. The sensitivities
suggest that b rises only once inn has fallen, when the mirror current from inp has already gone. The mirror gives 0.5 ps a
device and the first inverter's NMOS 0.6 ps.

About 1 ps of skew needs the pair to steer a fixed current, which needs a bias line into every
buffer (for example the line's vbp or a shared bias cell), and more gate than 0.34 um2 a side only
if the line's range allows it. The spe bench's 3.19 ps of skew is our best figure, and
spe_parts_sigma stays unmet at 9.45 ps with the candidate and 15.31 ps with the product's buffer.

## Next

- A shared bias line into the ten buffers, so the pair steers a fixed current from a tail in
  saturation. It should both lower the skew and let a symmetric load replace the mirror, which sets
  the long high time.
- Then the spe, line, cell and buffer benches at every corner, and the loop, release and logic
  benches with the fits made again, before the buffer replaces the product's.
