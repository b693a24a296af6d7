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
     - The loop bench's model_error_pct under the model_agreement row at every corner and frequency
       (missed at fast and 600 MHz, listed), and pytest cases of the figure with known answers. Fault 35
       below shows that it is still blind to a 20 percent gain error.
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
     - The logic bench's band_gap_narrow and band_gap_wide cases (a gap between bands 1 and 2 narrower
       and wider than the release delay) end clamped with err 11 within 3 us, as do
       calibration_retries_run_out and calibration_slower_then_faster.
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
     - The logic bench's above_reach and below_reach cases end clamped with err 01 and 10 on each
       corner's fit, and below_reach_at_band_3_edge puts band 3's lock point 1 mV past vslow's trip.
       The flow at 3.5 ns is not built (listed).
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
     - The loop bench prints time_points and cpu_s. Every point settles, holds lock and takes the T/8 step
       at T/100; at 500 MHz the settling run and a start run settle side by side from the preset, and a
       window run at T/200 for the jitter rows goes on from the start run's state (see the failure notes
       on the loop's run time, on the window run and on numerical noise).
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
     - pcmp is in the loop deck. Its threshold was found by a development sweep at duty 40, 50 and 60
       percent. The logic bench locks with a reference duty of 40 and 60 percent (duty_40, duty_60). The
       ten-cycle transistor run at 600 MHz and slow with tap7 moved 50 ps late is not made.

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
     - Fixed. rtl/lock_detect.sv reads that window, and the logic bench locks with a reference duty of 40
       and 60 percent on the model. The loop bench prints every sampler at the end of its lock check and
       counts the window in flags_clear. The transistor runs at 40 and 60 percent duty are listed in
       signoff/pending.
   * - 2
     - The band search keeps a band whose lock point sits next to vfast, so drift drops lock.
     - Keep a band only if its clamped delay is below T by the worst drift after lock.
     - Fixed in part. In bands 1 to 3 pcmp races the edge of cell9, one cell past tap7, against the next
       ref0 edge, so such a band is kept only if its clamped delay is below 8T/9. Band 0 has no faster
       band, so it races tap7's own edge and is kept below T. The logic bench's band-edge cases, the
       model's search tests, the line bench's kept reach and the release and loop benches use that rule.
       The lean of 11 percent covers the line bench's drift over the supply range and 40 C at every
       corner, but not 50 C at the fast corner (listed).
   * - 3
     - A forced band can lock the line to two periods.
     - Run pcmp on a forced band before every release, and change the force bits only through a restart.
     - Fixed. A forced band that reads slow stays clamped with err 11, and the force bits are taken only
       at a restart. Covered by the logic bench's forced-band cases.
   * - 4
     - Deterministic jitter taken against ref0 hides jitter common to ref0 and tap7.
     - Measure tap7 against the ideal edges of the reference source as well.
     - Fixed. The loop bench prints dj_e_ps and dj_source_ps, and dj_ps is the larger.
   * - 5
     - The slow-end limiter can stop vctrl before vslow trips.
     - The limiter sits below vslow's threshold by more than both blocks' errors, and a raw flag drops lock
       at once.
     - Fixed. The limiter bench holds vslow set with the pump sinking into the limiter at every corner
       (project row limiter_after_vslow). After a stopped reference, lock returns only after three window
       cycles on samples taken since the flag, which the logic bench's stopped-reference cases check.

Review of the first loop and of the revised plan
------------------------------------------------

The first transistor loop was read as a whole (every block's netlist, the cell, line and loop benches,
and the corner runs at 400, 500 and 600 MHz), and the plan as changed by it was read once more. Fifteen
faults were found. The table keeps each case, the fix taken and the bench or row that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The static phase error (11 to 17 ps) alone puts the wrap interval past the 12 ps spacing limit at
       slow. upb led up by 15 ps and the reset overlap was 175 to 183 ps.
     - high
     - Up and down switches driven through identical paths, a shorter reset loop, and a pump matched over
       the whole lock range.
     - The spe bench prints the detector's net pulse, the pump's net charge and the mon0/mon8 skew at
       every corner, under a project row. The loop bench's static_phase_error row.
   * - 16
     - The loop gain spread from 0.079 to 0.33, and the slow corner at 600 MHz did not settle.
     - high
     - A vctrl-to-current converter that is linear over the lock range, and a pump on the cell tail's gate
       scaled by band (19, 17, 15 and 13 fingers for bands 0 to 3). The band kept at a high reference is
       the one with the low gain, so the scaling takes out most of the spread with frequency, and what is
       left is the process spread of the converter resistor and the loop capacitor.
     - The loop bench prints loop_gain, held by the project row loop_gain (0.1 to 0.3) at every corner and
       frequency. With the gain in range the loop still rang until the pump's matching loop got a zero
       and its dump follower a larger compensation capacitor. It now locks at every corner and
       frequency (lock_corners).
   * - 17
     - rbias had no replica half cell and no amplifier, and the tail sat 270 mV into triode.
     - high
     - A quarter-scale replica half cell held at the crossing level by an amplifier that trims the load
       bias, with vctrl converted to current by complementary input pairs. The load bias follows the tail
       through a feedforward, and the trim takes back a fraction of it, so a vctrl change reaches both
       rails without waiting for the replica loop, which is damped by a zero.
     - The cell bench prints the tail margin at the output crossing and the replica error at every corner.
       The line bench's bias step (hilat/line.py --step) prints how much of a vctrl step the first edges
       see. The loop bench at every corner.
   * - 18
     - The plain cell's levels were fuller than the latched cell's, and the latched cell reached only
       57.8 percent high at slow and 600 MHz.
     - high
     - Latch pairs sized for level and offset, and a control range that follows the cell current.
     - cell_high_level and cell_low_level at 400 and 600 MHz at every corner, with the plain cell printed
       beside them.
   * - 19
     - vctrl overshot vfast's trip for a cycle after the clamp's release.
     - medium
     - Fixed in the clamp's release.
     - The release bench prints vctrl's peak, vfast's margin and the flags at every corner, under project
       rows.
   * - 20
     - Flag and clamp thresholds were fixed fractions of vdd.
     - medium
     - vfast, vslow, the clamp level and the limiter are taps of one ladder on a replica reference that
       tracks the range's ends.
     - The line bench counts range only where neither flag trips, at every corner. The limiter bench.
   * - 21
     - A loop point took 27 minutes of one core.
     - high
     - The run starts in the band that the logic's rule picks, from a preset vctrl 15 ps of line delay
       off lock, and lasts only as long as the loop gain needs. The clamp's release has its own bench.
     - The loop bench prints time_points and cpu_s at every point.
   * - 22
     - The line's delay followed the supply through a tail in triode.
     - medium
     - The replica bias of fault 17.
     - The line bench prints the delay's supply and temperature sensitivity at the 500 MHz lock point.
   * - 23
     - The transistor loop held no logic, so the lock output was never shown on transistors.
     - medium
     - The lock detector is its own RTL module (rtl/lock_detect.sv), ready for d_cosim in the loop deck.
     - Not built yet (listed).
   * - 24
     - A module set another's globals, and decks lived as strings in Python.
     - low
     - Levels and bands are arguments, and the decks are plain files in benches/ that the scripts fill.
     - Reading of hilat/ and benches/.
   * - 25
     - The line reached 600 MHz at slow with 6 percent to spare, before extraction.
     - high
     - More current at the fast end of band 0.
     - range_high at every corner, and the line bench's f_high_mhz at slow.
   * - 26
     - No loop point fit 12 minutes at T/200.
     - high
     - Model agreement over three time constants of the slower response, KLU in the loop deck, and every
       point's settling run at T/100; only the 500 MHz window run, which carries the jitter rows, runs at
       T/200, beside the settling run and from the state at the end of the start run.
     - time_points and cpu_s of every loop point, and CI's total time (listed while over its limits).
   * - 27
     - The wrap interval's budget added up to 12.8 ps.
     - high
     - The static phase error held within 1 ps systematic and 1 ps sigma.
     - The spe bench's parts at every corner. The spacing bench waits for the drawn line.
   * - 28
     - The reach margin fit neither the bands nor the logic's clock.
     - high
     - 690 MHz at slow and 360 MHz at fast on the schematic, bands that span the fast corner's range, and
       the logic timed at 3.5 ns.
     - The line bench at every corner. The flow waits for its own part.
   * - 29
     - The band rule had no number, and the loop bench locked in another band than the logic would.
     - medium
     - The drift margin is built into pcmp as a lean toward slow, and the loop and release benches start
       from the band that the logic's rule picks.
     - The loop bench prints the band it ran. The logic bench's band-edge cases.

Review of the corners
---------------------

The tree as it stood after every corner first ran was read as a whole: circuits, benches, logic, model,
notes and the figures of one clean-clone CI run. The jitter estimate was read again with the model, and
the tests with the logic bench. Eight faults stand. The fixes below are those planned for each, and the
last column names the bench or row that must show it. Every bench, row, record and test in that column
is now in the tree, except the logic-bench case of fault 30 that ramps the line over temperature. Several
of them still miss their figure: the detector's blind time, the static phase error's spread, the range
when hot at typical and fast process, the numerical noise of the loop runs and the first reaction. Each is
on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At a fixed vctrl the line's delay falls by 1925 ppm/C at typical, 1959 at fast and 869 at slow.
       The corners pair slow process with heat and fast with cold, so the effects cancel there. At the
       crossings they add: band 3's slowest delay at fast and 125 C falls to about 1.8 to 2.1 ns (lowest
       reference 480 to 545 MHz), and band 0 at slow and -40 C reaches only 555 to 615 MHz. A lock taken
       cold at 400 MHz reaches vslow after about 65 C of warming, and the relock ends with err 10.
     - high
     - A delay that follows temperature far less at a fixed vctrl, for example a cell current that falls
       with temperature as much as the cell speeds up. The range is met at -40 and 125 C at every corner's
       process and supply, and a lock taken at either end of the temperature range holds to the other
       end without a band change.
     - The line bench's range_low_temp, range_high_temp and temp_hold rows, with the delay's temperature
       coefficient at the lock point. A logic-bench case that ramps the fitted line from -40 to 125 C while
       locked needs a model line that follows temperature.
   * - 31
     - The detector is blind for 1.0 to 1.4 ns after each comparison (reset ends 743 ps at typical and
       1016 ps at slow after the later edge, arm returns at 1276 and 1369 ps). At slow and 600 MHz band 0's
       clamped delay clears that time at the release by 55 ps, and the release bench ran at 500 MHz only.
       The model takes every edge, so the logic bench and the cold starts cannot see a lost edge.
     - medium
     - A detector whose blind time is well under T/4 at 600 MHz (about 400 ps) at every corner, or both
       detector inputs divided. The model's detector drops edges for the measured blind time at each
       corner.
     - The spe bench's blind-time row. The release bench at 400, 500 and 600 MHz at every corner. The
       logic bench and the cold starts rerun with the blind time in the model. Transistor runs with refclk
       stopped for 200 ns and for two cycles at lock, recorded.
   * - 32
     - The pump's source and sink only mirror a two-finger replica, so up and down differ by about 3.5
       percent sigma, which over a 268, 377 and 199 ps overlap is 9, 13 and 7 ps of static phase error
       sigma (typical, slow, fast). The mon0 and mon8 buffers add their own skew. The spacing budget
       allows 1 ps sigma.
     - high
     - A shorter overlap (fault 31), a pump matched at its full size rather than through a replica, and
       monitor buffers sized for about 1 ps sigma.
     - The spe bench with mismatch samples at slow, printing the sigma of the pump's net charge and of
       the mon0 to mon8 skew under the spe-sigma row (1 ps), then the spacing bench.
   * - 33
     - With current-source loads and a tail at twice the load current, the unlatched cell sits at the
       rails at any current (98.9 to 100 percent high, 6.3 to 9.9 low), so the cell bench cannot show
       what the latches buy. Its metric, the highest and lowest value of a cycle, also passes a sine, and
       its range stops at the slow end while the loop can run down to the limiter.
     - high
     - The conventional symmetric-load replica-bias cell with its own replica as a second comparison
       cell, at the same delay range and tail current. The bench measures what the next stage sees (the
       level when the next cell starts to switch, the time within 5 percent of each rail, the crossing
       common mode) from the clamp level to the limiter and at the crossings. If the latches still buy
       nothing, the datasheet says so and weighs them against their temperature coefficient, power and
       the risk of a stopped line.
     - The cell bench's comparison cells, with their figures in the datasheet.
   * - 34
     - The settling runs at T/50 with a truncation tolerance of 14 move e by 5.7 ps peak to peak at fast
       and 400 MHz, 2.8 ps at typical and 400 MHz and 1.7 ps at fast and 600 MHz, against 0.2 ps in the
       window runs at T/200. The model-agreement reaction peaks at 20 to 60 ps, so that noise alone is 5 to
       25 percent of it, and the one missed point is a noisy one.
     - medium
     - Runs that give a judged figure use a step and tolerance whose own edge noise is under 5 percent of
       the figure's margin, and the loop bench prints that noise for every run.
     - The loop bench's numerical-noise figure beside model_error_pct at every point.
   * - 35
     - The fitted phase_step acts only on a step of exactly T/8, the row's own stimulus. On the model
       against itself at g = 0.147, a loop gain of 0.8 g or 1.2 g reads 19.7 percent, inside the 20
       percent row.
     - high
     - The correction acts on any step through the mechanism it stands for. A second stimulus (a T/16
       step or a frequency step) is judged too, and the ratio of the first reactions, model over
       transistors, stays within 10 percent.
     - The loop bench's second agreement figure and first-reaction ratio, under project rows.
   * - 36
     - The jitter estimate shapes every source with a = 7g/8 and a fixed 9/7 and no bias lag. With the
       fitted lag the noise left at tap7 peaks 1.8 to 2.6 times in power near 26 to 55 MHz. The figures
       behind 1.44, 1.54 and 1.60 ps have no record by source, and the worst came from the cold fast corner
       while kT at 125 C is 1.71 times larger.
     - medium
     - Transfers from the model's closed loop with the lag, the parts by source printed at each corner,
       and the estimate recorded at fast and typical process at 125 C.
     - Tests of the jitter transfers against the model, the model bench's parts by source, and the
       recorded hot runs.
   * - 37
     - The logic bench judged the band search by its final band and err and by a sequence that mirrors
       the RTL register for register, so a band 0 reading that releases the clamp before err 01, or a
       search that keeps band 1 where band 0 is due, copied into both, passed every case. The line
       module behind range_low, range_high and band_overlap had no test, nor had the model's worst-case
       pickers or the loop bench's lock check and window figures. The cell bench's running extremes
       started at the passing values 100 and 0, and the committed fits were never compared with CI's
       fresh ones.
     - high
     - The band at each search's release checked against search_band on the fit, no release before a
       due err 01, and start_req and arm checked every cycle. Known-answer tests in both orders for the
       line, the pickers and the loop figures. Deck measurements that start on the failing side, with a
       PWL-only known-answer deck. The gap between fresh and committed fits printed under a project row.
     - The logic bench, whose checks are in (make logic-mutants records each deliberate test bug and the
       check that caught it). The tests of the line, the pickers, the loop figures and the decks. The
       fit-gap rows.

Smaller points from the same reading:

- The sequencer kept its retry count across relocks. It now clears the count once lock has held for
  the watchdog time (logic bench case retries_cleared_after_lock).
- A restart written as 0x01 cleared relock and the force bits, and the registers could not be read. A
  restart written alone now leaves them, and every register and a status register can be read back
  (cases restart_alone_keeps_relock, restart_alone_keeps_force and register_read_back).
- The buffer bench biases band 0 at every corner, though typical and fast lock at 600 MHz in band 1.
- The clamp level sits 22 mV from vfast's trip at slow, with three separate reference diodes and no
  mismatch run.
- The spe bench leaves out the clamp's limiter leakage at the slow end.
- This page's first table still said that some cases waited for the model or the logic. It now names
  what covers them.

Review of the range over temperature
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - At slow process, 1.14 V and -40 C pcmp's cell9 race rejected band 0 above 562 MHz (err 01),
       while the range rows read 632 MHz.
     - high
     - Band 0 races tap7's own edge at T.
     - range_high_kept, range_low_kept, make loop-cold.

Review of the netlist
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The IP's dummy receivers on ref0 and cell9's spare tap were ideal capacitors.
     - low
     - Kit MIM capacitors, 3.6 um square: 20.0 fF at typical, 22.0 at slow, 18.1 at fast.
     - tests/test_netlist.py fails on any element but an instance.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The README gave no refclk level, and the tap-spacing row blamed only the undrawn line.
     - low
     - README states a 0 to vdd refclk behind 50 ohm; the row names spe_parts_sigma.
     - No test; CI prints signoff/pending.
