# Charge pump matched at its full size (not kept)

## Design

In this pump the matching loop does not compare a two-finger replica with vctrl. The follower drives its own output fo, which holds vctrl, and dump reaches fo through a sense resistor. Outside the pulses every enabled finger's source and sink current meets at dump, so the voltage across the resistor is the net current of the whole output branch, and the matching amplifier nulls it (inputs dump and fo in place of replica and vctrl). The replica and its 40 kohm are removed. While exactly one of up and dn is on, one side's whole current flows into dump, so series switch pairs short the resistor and the comparison does not wind up the matching loop.

The sections that replace the replica branch in the pump of attempt 3:

```
* MATCHING SENSE
XRsense dump fo vss rppd w=1u l=19u b=0

* SENSE BYPASS
XIupn upl upb vss vss sg13_lv_nmos w=0.3u l=0.13u
XIupp upl upb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIupbn upbl up vss vss sg13_lv_nmos w=0.3u l=0.13u
XIupbp upbl up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIdnn dnl dnb vss vss sg13_lv_nmos w=0.3u l=0.13u
XIdnp dnl dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIdnbn dnbl dn vss vss sg13_lv_nmos w=0.3u l=0.13u
XIdnbp dnbl dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* up alone
XBupn dump upl bupn vss sg13_lv_nmos w=3u l=0.13u
XBupn2 bupn dnbl fo vss sg13_lv_nmos w=3u l=0.13u
XBupp dump upbl bupp vdd sg13_lv_pmos w=6u l=0.13u
XBupp2 bupp dnl fo vdd sg13_lv_pmos w=6u l=0.13u

* dn alone
XBdnn dump dnl bdnn vss sg13_lv_nmos w=3u l=0.13u
XBdnn2 bdnn upbl fo vss sg13_lv_nmos w=3u l=0.13u
XBdnp dump dnbl bdnp vdd sg13_lv_pmos w=6u l=0.13u
XBdnp2 bdnp upl fo vdd sg13_lv_pmos w=6u l=0.13u
```

The other changes are reconnections:

- XMan1 and XMap1 take dump, XMan2 and XMap2 take fo.
- XMfn2 and XMfp2 take fo, and XMop, XMon and XCc drive fo in place of dump.
- XCdump (1 pF) sits on fo and is renamed XCfo.

The output branches, band groups, group gates, bias and the pgate network are unchanged. 5 kohm against 19 fingers gives about the loop gain of the replica's two fingers on 40 kohm. In the operating point at slow (both switches off, vctrl held at 0.33, 0.55 and 0.79 V) pgate lands within 0.1 mV of the replica pump's, and dump sits within 2.8 mV of vctrl.

## Attempts

Spe bench at slow, `taskset -c 0,1 signoff sim -j 2 --out runs/pumpN signoff/hilat.toml spe --corner slow --samples 10`, schematic. Bands 0 and 3 at the middle of the lock range, then ten mismatch samples of band 0 with the ends left out (seeds 1 to 10). spe_parts is the middle's magnitude, spe_parts_range the worst of the middle and both ends.

| Pump | Run | spe_parts, band 0 / 3 | spe_parts_range, band 0 / 3 | spe_pump_sigma | spe_parts_sigma |
|---|---|---|---|---|---|
| replica, as committed | runs/pump0, runs/pump0s | 0.128 / 0.691 ps | 5.018 / 5.735 ps | 9.59 ps | 15.31 ps |
| 1. bypass pairs on the detector outputs, XCdump on dump, 5 kohm | runs/pump1s | 1.752 / 2.335 ps | 4.200 / 5.058 ps | 3.13 ps | 11.32 ps |
| 2. as 1, XCdump on fo | runs/pump2 | 1.662 / 2.210 ps | 4.062 / 4.718 ps | not run | not run |
| 3. as 2, bypass pairs behind minimum inverters | runs/pump3s | 0.245 / 0.916 ps | 4.828 / 5.292 ps | 4.08 ps | 11.81 ps |
| 4. as 3, 10 kohm | runs/pump4s | 0.123 / 0.769 ps | 4.904 / 5.255 ps | 4.03 ps | 11.76 ps |

The mon0 to mon8 skew spread by 9.52 ps sigma in every run, as before.

Attempt 3 at the other corners (runs/pump5t and runs/pump5f against runs/pump0t and runs/pump0f, the replica pump, same command with `--samples 0`):

| Corner | spe_parts, band 0 / 3 | spe_parts_range, band 0 / 3, replica | spe_parts_range, band 0 / 3, attempt 3 |
|---|---|---|---|
| typical | 0.774 / 0.249 ps | 1.239 / 1.249 ps | 1.555 / 0.629 ps |
| fast | 0.655 / 0.320 ps | 0.978 / 0.678 ps | 2.977 / 2.323 ps |

Attempt 3 therefore breaks spe_parts_range at fast, which the replica pump meets, and no attempt is kept. Band 0 at fast with more capacitance on dump beside XCfo (`--at band=0`, runs/dev/r_tI_fast_0, r_tK_fast_0 and r_tJ_fast_0, the replica pump from runs/pump0f):

| Capacitance on dump | spe_parts_range, fast, band 0 | Pump's net charge at the slow end |
|---|---|---|
| replica pump | 0.978 ps | -0.84 ps |
| none (attempt 3) | 2.977 ps | -2.92 ps |
| 0.25 pF | 1.514 ps | -1.40 ps |
| 0.5 pF | 1.235 ps | -1.11 ps |
| 1 pF, nothing on fo | 1.110 ps | -0.98 ps |

Attempt 4 (10 kohm, nothing on dump) gave 2.627 ps there (runs/dev/r_tG_fast_0).

The planted sink-finger fault still applies to attempt 3 and is still caught at slow (band 3 spe_parts 1.777 ps, band 0 0.784 ps, runs/dev/r_tH_slow), although the loop now matches the static currents of all twelve sink fingers.

## Causes

- Bypass pairs of 3 um NMOS and 6 um PMOS straight on each detector output slowed its edges. The overlap grew from 385 to 403 ps at slow and the pump's net charge in the middle moved by +1.4 ps in band 0. A copy with the same gates but the pairs' channels tied to fo alone gave the same shift (1.69 ps spe_parts, runs/dev/r_tC), and a copy without any bypass gave 0.137 ps (runs/dev/r_tA), so the gate load and not the switch charge does it. Minimum inverters in front of the pairs cut the shift of spe_parts to about 0.1 ps in band 0 and 0.2 ps in band 3.
- XCdump behind 5 kohm put a pole near 30 MHz in the matching loop. In a step deck outside benches/ (switches held with both currents in dump, vctrl stepped by -25 mV at slow, runs/dev/step1.sp and step2.sp) the net current rang with a period of about 40 ns and fell by only 0.6 a period. With XCfo it settled within about 15 ns with no visible ring. At 10 kohm it overshot by a quarter and rang for about two periods, and at 20 kohm it rang on (runs/dev/step_r38.sp and step_r76.sp).
- The spread of the pump's part fell from 9.6 to 3 to 4 ps, but it did not move between 5 and 10 kohm and the samples kept their signs. The amplifier's offset across the resistor is therefore not what is left. The samples changed between attempts 1 and 3, which differ in where XCdump sits and in the bypass drive, so the charge that dump takes at each switch-over is the likely remainder. The two were not separated.
- The slow end at fast and the clamp level at slow are set by charge moved inside the comparisons. The nominal pgate is unchanged, so neither is a static mismatch that matching at full size can remove.

Note that the matching loop settles over about 15 ns, while the spe bench measures cycles 3 to 5, which end 12.3 ns after the start. The charge that the switch-overs put on dump is still being matched away in the measured cycles, so the bench sees part of that loop's transient. The loop bench, which would show the settled value, was not run.

A fifth copy kept dump stiff the other way. The follower sensed dump again and drove it through the resistor from fo, with XCdump back on dump. In the step deck the net current oscillated with a growing swing and a period of about 48 ns (runs/dev/step_L.sp), because the resistor and XCdump then sit inside the follower's own loop. It was not run in the spe bench.

## Next

- A dump that stays stiff at each switch-over without a pole in the matching loop, for example a capacitance on dump beside a lower sense resistance and a faster amplifier, judged first at fast with the slow end (the worst case above).
- The release, limiter and loop benches were not run on any attempt, because none was kept.
