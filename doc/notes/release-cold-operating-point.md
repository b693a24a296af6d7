# Release bench operating point at -40 C (listed)

## What happened

`make temp-ends` runs the release bench at each corner's process at the other end of the temperature
range. At typical and at slow process, both at -40 C, the release run stopped before its first time
step: "Transient op failed, timestep too small", with ngspice naming node vdd. The levels, clamped
delays and pcmp decks before it ran. At typical and 125 C, and at the three corners, it passes.

## Cause

The same release deck, cut to 0.2 ns, fails in the same way with the single-diode range reference
(the circuits of the commit before the stacked reference) and with the stacked one, so the failure
does not come from the reference. At typical process the deck's KLU solver is to blame: without
`.options klu` dynamic gmin stepping fails and source stepping completes. At slow process and -40 C
gmin stepping, true gmin stepping and source stepping all fail without KLU too, so the whole top has no
operating point that ngspice finds from its own start there.

## Status

Not mended, because the deck belongs to the release bench. The typical case would need the deck
without KLU, or a second try without it when the operating point fails. The slow case needs starting
values (.nodeset) for the top's bias and latch nodes, or a start from a ramped supply, and the release
bench then needs its three corners rerun.
