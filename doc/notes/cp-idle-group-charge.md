# Charge pump: net charge of the idle groups

The band groups of the pump are turned off at the gates of their output devices, while their switch pairs stay on the detector's outputs. Each group now reaches vctrl and dump through a pair of static transmission gates that open with the group (XMvx0n, XMvx0p, XMvd0n, XMvd0p and the same for group 1). An enabled group carries its current through these gates, and an idle group's switches toggle between its own floating nodes only.

| Group | Gates to vctrl and to dump, each |
|---|---|
| group 0 (two fingers) | NMOS 6 um, PMOS 12 um, L 0.13 um |
| group 1 (four fingers) | NMOS 12 um, PMOS 24 um, L 0.13 um |

## What happened

In band 3 both groups are idle, and spe_parts_ps missed its 1 ps at slow (1.07 ps) and fast (1.14 ps) while band 0 met it at every corner. The pump's net charge in band 3 was about 1 ps larger than in band 0.

## Cause

The switches of an idle group still toggle with every up and down pulse. Their sink and source nodes float, so the charge that the switches move at each edge had nowhere to go but vctrl, directly through the vctrl-side switches and through dump, which the base group's switches share with vctrl at every switch-over.

An earlier attempt gated the switch gates themselves (see the note on the band-scaled pump). It cleared band 3 but moved band 0 to 1.72 ps, because the gated drive delays the group switches against the base group. The transmission gates in the current path leave the switch drive exactly as it was, so band 0 does not move.

## Fix

Static transmission gates in series with each group's switch pairs, on the vctrl side and the dump side. We first isolated the vctrl side alone, which took band 3 at slow from 1.07 to 1.01 ps. The dump side was needed as well.

The gates are sized at about 3 um of NMOS and 6 um of PMOS per finger, so an enabled group's extra drop stays within a few millivolts over the lock range. Their junctions add a little fixed capacitance on vctrl.

## Results

Static phase error parts, spe bench (`signoff sim -j 1 signoff/hilat.toml spe --corner C --out runs/X`), schematic. Before is the tree without the gates.

| Corner, band | spe_parts_ps before | spe_parts_ps after | spe_parts_range_ps before | spe_parts_range_ps after |
|---|---|---|---|---|
| slow, 0 | 0.097 | 0.144 | 4.72 | 4.74 |
| slow, 3 | 1.072 | 0.762 | 5.05 | 5.40 |
| typical, 0 | 0.52 | 0.496 | 1.02 | 1.02 |
| typical, 3 | 0.71 | 0.489 | 1.13 | 1.27 |
| fast, 0 | not run | 0.021 | 1.09 | 0.976 |
| fast, 3 | 1.14 | 0.339 | 1.14 | 0.704 |

The runs are runs/spe0_slow (before) and runs/spe2_slow, runs/spe2_typical and runs/spe2_fast (after). The figures before at typical and fast are those of the CI run that the pending list quotes. runs/spe1_slow holds the vctrl-side gates alone.

The pump sweep at typical (`python3 -m hilat.spice benches/cp_sweep.sp --corner typical --dir runs/cp_sweep2`, schematic) gives an up and down mismatch of -0.26 to +0.40 % over the lock range in every band, against the 2 percent allowed. The planted sink-finger fault still applies.

## Open

- spe_parts_range still misses at slow (4.74 and 5.40 ps) and narrowly at typical (1.02 and 1.27 ps). At slow the pump's net charge at the clamp level (0.79 V) is about -4.5 to -5.3 ps in both bands, so it does not come from the idle groups.
- In band 3 at slow the pump's net charge is still about 0.5 ps above band 0's (0.88 against 0.37 ps). Part of it is the smaller current that the same switch charge is divided by.
- The clamp-level part is no static mismatch. A pump matched at its full size puts pgate within 0.1 mV of the replica pump's at 0.79 V at slow, and its net charge there stays at -3.98 to -4.79 ps in band 0 over four attempts (see the note 'Charge pump matched at its full size').
