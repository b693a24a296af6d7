Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only. Fourteen faults were
found and the plan was corrected for each. A second reading of the plan against the specification added
five cases, listed after the first table. This page keeps both lists, the fix taken in the design, and the
test or run that covers each case today. A case whose part is not built yet says which part it waits for,
and stays on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, today
   * - 1
     - The wrap interval (tap7 to the next tap0) carries 7/8 of the static phase error, and ref0's buffer
       drove nine flop pins while tap7's drove 20 fF.
     - high
     - ref0 has its own tap buffer with a 20 fF dummy receiver. The detector, samplers and comparator hang
       on separate monitor buffers, and mon0 and mon8 carry equal loads (detector input, clock buffer or its
       dummy, one flop pin each, comparator pin).
     - The loop bench prints all eight intervals, the wrap interval included, at codes 0 and 7
       (spacing_c0_7_ps, spacing_c7_7_ps). The spacing bench with mismatch waits for its own script.
   * - 2
     - A model-agreement figure normalised to the step hides a wrong loop gain.
     - high
     - Compare only the reaction after the step's own cycle, normalised to the transistors' peak reaction,
       with a step of T/8.
     - Waits for the model. The loop bench already applies the T/8 step and records e[n].
   * - 3
     - The interpolator's load on cell4 and cell5 follows its code.
     - high
     - Fixed input buffers (ibuf) sit between the cells and the interpolator, every other cell drives an
       identical dummy, and the interpolator keeps both pairs of every unit biased.
     - The loop bench switches the code from 0 to 7 while locked and prints tap3_step_ps.
   * - 4
     - The lock range ends on the vmon thresholds, so a lockable reference reports an error.
     - high
     - vfast sits above the clamp level and vslow below the slow end, and the line bench counts range only
       where neither flag trips.
     - vmon is in the line bench and the loop deck. The loop bench prints flags_clear at every point.
   * - 5
     - Band retries have no end state.
     - high
     - A slower band is tried only after the comparator reads its clamped delay below T. A vslow followed
       by a vfast, or a third retry, ends clamped with err 11.
     - Waits for the logic and its bench.
   * - 6
     - A stopped reference parks vctrl at the rail for good.
     - high
     - The clamp block limits vctrl below the slow end, rbias keeps a floor current at any vctrl, and
       rst_n sets start through the flops' reset.
     - The limiter bench (vslow trips before the limiter holds). The stopped-reference transistor run is
       not built yet.
   * - 7
     - An out-of-range reference can lock with no flag.
     - high
     - The flags mark references outside the line's reach at that corner, and the logic is timed for the
       fastest clk_div any corner can lock.
     - Waits for the logic bench and the flow.
   * - 8
     - The latched cell cannot have both a full low level and a saturated tail.
     - high
     - The rail-tied latches set the levels and the current sources only the speed.
     - The cell bench prints the static levels of the latched and the plain cell and the tail's vds minus
       vdsat at the output crossing. At typical the tail is not saturated at the crossing (see the pending
       list).
   * - 9
     - Amplifier input ranges do not cover vctrl at 1.14 V.
     - high
     - vctrl sets a current in rbias (no amplifier on vctrl). The pump's dump follower and its replica
       amplifier have complementary input pairs.
     - make bias-sweep records the pump's dump error and follower tail margins, rbias's converter margin
       and the replica error at typical and slow.
   * - 10
     - Cell delay mismatch with current sources at twice minimum length.
     - high
     - The tail is at L 0.8 um and the loads have 6 um2 of gate each.
     - Waits for the spacing bench with mismatch.
   * - 11
     - The band overlap has no margin, and NMOS switches pass part of the swing.
     - high
     - The band switch sits at the capacitor's bottom plate, near vss, so the capacitor follows the whole
       swing. Each band tunes near 1.9 to 1 at typical.
     - The line bench prints each band's tuning and overlap at every corner (schematic).
   * - 12
     - The loop bench does not fit its time.
     - high
     - 50 steps a cycle while settling, 200 only in the jitter window, and the gain and pump current
       measured at the lock point only.
     - The loop bench prints time_points and cpu_s. A point takes about 27 minutes of one core for its
       transistor run at typical and 500 MHz, over the 15 minutes planned (see the failure note on the
       loop's run time).
   * - 13
     - Duty cycle needs latches sized for offset.
     - medium
     - Not taken yet. The latch pairs are sized for level and speed, not for 5 mV of offset.
     - The buffer bench has no mismatch samples that pass yet (pending).
   * - 14
     - Band-search and lock-window decisions ride on falling edges and setup windows.
     - medium
     - pcmp races rising edges only, with matched paths from mon0 and mon8, and its threshold lies 16 to
       32 ps under T.
     - pcmp is in the loop deck. Its threshold was found by a development sweep. The logic bench and the
       ten-cycle run with tap7 moved 50 ps late wait for the logic.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Rule taken
     - State
   * - 1
     - With a 40 percent duty reference, smp[4] reads mon5 after it fell, so lock is never declared.
     - Lock is declared on smp[5] high and smp[1] low.
     - The loop bench counts that window in flags_clear. The logic waits, and the runs at 40 and 60
       percent duty are not made yet.
   * - 2
     - The band search keeps a band whose lock point sits next to vfast, so drift drops lock.
     - Keep a band only if its clamped delay is below T by the worst drift after lock.
     - Not built yet (logic). The loop bench already picks the band deepest inside its range.
   * - 3
     - A forced band can lock the line to two periods.
     - Run pcmp on a forced band before every release, and change the force bits only through a restart.
     - Not built yet (logic).
   * - 4
     - Deterministic jitter taken against ref0 hides jitter common to ref0 and tap7.
     - Measure tap7 against the ideal edges of the reference source as well.
     - Fixed: the loop bench prints dj_e_ps and dj_source_ps, and dj_ps is the larger.
   * - 5
     - The slow-end limiter can stop vctrl before vslow trips.
     - The limiter sits below vslow's threshold by more than both blocks' errors.
     - Checked by the limiter bench, a row of the project's own configuration, at every corner.
