Design review
=============

The plan was reviewed against the specification before design work started,
read again by a second reader, and reviewed once more after the first cut
changed it. Each row gives the
failing case, its severity, the fix or the reason for none, and the run that
covers it. Runs are the benches of signoff/sulag.toml; their figures are in
the README.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Floating-gate resets released at code 6 with the IF present store the
       instantaneous signal, which later gain carries to a large output DC
       that a peak reading counts as amplitude.
     - serious
     - Resets released at code 0 with the input muted, stage 1 first; every
       amplitude is the 500 kHz fundamental with its DC printed beside it.
     - wake (three IF phases), loop
   * - 2
     - A gain step moves an R2 node's DC by the gain change times the stage's
       offset, and a sub-hertz coupling into the next stage holds it for
       seconds.
     - serious
     - Stages 2 and 3 take their input through 32 pF in series with R1
       (100 kHz corner); the detector input is AC-coupled.
     - loop (output DC per plateau, 3 seeds)
   * - 3
     - A plain super source follower cannot swing 0.45 V per side at ss,
       1.62 V, 0 C.
     - serious
     - Follower input level-shifted onto a floating gate and its drain
       folded into a low node.
     - thd (every code, follower headroom at code 0)
   * - 4
     - A level error between a follower output and the next stage's input
       drives DC through R1 and starves the class-AB branches.
     - serious
     - No DC in R1 of stages 2 and 3; stage 1's input common mode comes from
       vcm, a replica of its input device.
     - startup (R1 currents)
   * - 5
     - Centre-tap switches at 0.81 V lose their gate drive at ss, 1.62 V,
       0 C, and a 20 dB step comes out 17.6 dB.
     - moderate
     - Switch body tied to the tap in an isolated p-well; Ron/R2 equal in
       every branch.
     - thd (gain of every code)
   * - 6
     - Nothing bounded the threshold span, and no bench stepped the gain up
       or saw the input noise, so the loop could hunt while every row passed.
     - serious
     - Span row over 12 seeds; rising then falling staircase; unsettled
       plateaus fail; seeded 40 uVrms input noise in the loop and wake
       benches.
     - thresholds, loop
   * - 7
     - The current budget held quiescent current only; at 300 mV the
       class-AB branches draw about three times more.
     - serious
     - Budget of 80 uA quiescent and 12 uA more at 300 mV, R1 of 50 kOhm in
       stages 2 and 3.
     - supply (each block at 5 and 300 mV)
   * - 8
     - Three stages at -50 dBc each, at full swing at code 0, add to
       -40.5 dBc.
     - serious
     - Each stage -53 dBc at 800 mV.
     - thd (each stage's THD at every code)
   * - 9
     - The CPU budget did not add up for the seeds and corners asked.
     - serious
     - 150 core-minutes in all, with a budget per bench.
     - CI (README records each bench's time)
   * - 10
     - The noise budget was white noise at 27 C; at ff, 70 C with a 100 kHz
       1/f corner it reached 37 uVrms.
     - moderate
     - Budget taken at ff, 70 C; stage 1 1/f corner at or below 20 kHz.
     - noise (every corner, largest contributions)
   * - 11
     - The release timeline started at 300 mV, but a 10 dB fall leaves the
       window from any output below 474 mV.
     - moderate
     - Discharge proportional to the held value, time constant near 40 us.
     - loop (release), thresholds (droop and ripple)

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the specification, before the
first cut existed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - A1
     - At ss, 1.62 V, 0 C stage 3 may clip at 0.9 V, below a high trip that
       the budgets allow at 0.95 V, so a strong input holds a clipped output
       with ready high.
     - serious
     - Open. The rule is that stage 3's clip level exceeds the high trip by
       5 % at every corner and seed. The row now runs beside the thresholds
       and gives 0.91 at worst at ss (6 of 36 runs under 1.05, all at ss).
     - thresholds (clip_margin, pending)
   * - A2
     - Stage 1's offset times the 0 to 20 dB change between codes 4 and 5
       undershoots through the couplings after the 1-cycle discharge, trips
       above_high and makes the loop hunt between codes 4 and 5.
     - serious
     - Fixed in the controller: after a step that changes stage 1 the
       discharge is held 5 cycles, so the comparators are believed 8 us after
       the change. The loop and wake runs with the largest allowed input
       offset are not built yet.
     - controller testbench; pending (offset_loop)
   * - A3
     - The staircase moves in steps equal to the gain step, so no plateau
       tests the output near the trip levels.
     - moderate
     - Open. Plateaus within 1 dB of each trip at code 0 and at a high-gain
       code need the measured gain of the same corner.
     - pending (trip_plateaus)
   * - A4
     - A wake-up at 300 mV overdrives every stage through the acquire at
       code 6, and the released floating gates can take charge.
     - serious
     - Open. The wake-up at 300 mV at every corner is not built yet.
     - pending (wake_strong)
   * - A5
     - If the clock stops together with en, the controller never reaches
       off and the IP keeps its active current.
     - serious
     - Fixed: en low clears the controller and forces off with no clock
       edge. The supply bench stops the clock with en.
     - supply (pd_current), controller testbench

Review of the changed plan
--------------------------

The first cut changed the plan (the controller's timing and en handling, the
stage's followers and CMFB, the R2 scaling). The changed plan was read again
by a reviewer who had only the specification and the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - B1
     - Stage 1's input current noise: the follower's input device and its
       degenerated sink alone give about 40 nV/rtHz, so the total is near
       45 uVrms at ff, 70 C against 40.
     - serious
     - Open. A noise-driven resizing of stage 1's current follower is the
       next step.
     - noise; pending (noise)
   * - B2
     - Wake-up at 5 mV: 24 cycles to the first decision, then 6 to 5 and the
       8-cycle hold from 5 to 4, so 52 us against 50.
     - serious
     - Fixed: resets release 1 cycle apart and the stage-1 hold is 5 cycles.
       The wake bench gives 43.1 to 45.8 us.
     - wake
   * - B3
     - A 0.1 pF Miller capacitor leaves stage 3's follower with 23 to 36
       degrees into its 1.3 pF load.
     - moderate
     - Fixed: 0.25 pF with 50 kOhm.
     - loops (vf_phase_margin)
   * - B4
     - After a discharge the synchronisers still hold the stale above_high
       beside the below_low of the emptied detector, and "both asserted"
       steps down a second time, costing the attack limit.
     - moderate
     - Fixed: the synchronisers are cleared during the discharge and both
       flags must hold for two samples to step down.
     - controller testbench (stale comparators case)
   * - B5
     - The follower's input floating gate (0.25 V) swings to -0.2 V at
       800 mV and further in overload at ff, 70 C, where the off reset switch
       leaks and pumps the gate up.
     - moderate
     - Open. A stage-3 run at ff, 1.98 V, 70 C across a clipped acquire is
       not built yet.
     - pending (gate_pumping)
   * - B6
     - The mute's gate drive is 0.59 V at ss, 1.62 V, 0 C, so a W/L of 250
       gives 15 to 21 dB.
     - moderate
     - Fixed: W/L 600.
     - pending (mute_attenuation), no bench prints it yet
   * - B7
     - The 595 kOhm branch of stages 2 and 3 meets a 1.5 to 2.7 MHz pole and
       2.5 MOhm of output resistance, so code 6 is low and leaves little
       margin at 0.5 mV.
     - moderate
     - Open. The thd bench prints every code's gain.
     - thd, loop
   * - B8
     - The acquire switches stage 1 with only a 1-cycle discharge, so a
       stage-1 offset above 2.5 mV can trip above_high at 0.5 mV input.
     - minor
     - Open; shown by the loop bench over the mismatch seeds.
     - loop
   * - B9
     - A second-order fit of a step response cannot tell a good margin from
       a very good one.
     - minor
     - The bench prints the 64.6 degree bound in that case. A broken-loop
       measurement is listed as pending.
     - loops; pending (loop_probe)

Review of the first transistor cut
----------------------------------

The first cut was run whole, and a copy of the thd bench at code 0 saved the
stage's inner nodes, so these findings rest on simulation. Figures of the
fixes are from the benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At tt, code 0, the R1 current of stage 1 is clean to -45.5 dBc but its
       R2 node is at -36.6 dBc: the sense devices' drains sit at the input
       node while the replicas' drains swing with the R2 node.
     - serious
     - Cascodes with shared gates hold every replica drain at its sense
       drain, in all three stages, the trims cascoded too. Stage 1 also
       cancels the class-AB gate charge. Stage 1 alone is now -50 to -51 dBc
       at tt and ss, -45 dBc at ff, 20 dB (still short of -50 there).
     - thd; stage1 (drawn block)
   * - 13
     - At ss, code 0, the input node swings 107 mV and the R1 current is at
       -27 dBc. The input device's drain leaves the degenerated sink no room
       and half the class-AB pair loses its loop.
     - serious
     - Both battery plates are reset, the sink has 0.2 V of degeneration
       under a 64/1 um input device, and a PMOS mute shunt keeps the input
       out during reset. The input node now swings 15 mV at ss.
     - stage1 (input-node swing); thd at ss
   * - 14
     - At ss the followers of stages 1 and 2 keep 23 to 39 mV of Vsd on their
       input devices at the peaks.
     - serious
     - Follower input devices with a fixed Vsd (self-cascode in stages 2 and
       3) and common modes set from vdd. The thd bench prints 345 to 383 mV
       at ss, code 0.
     - thd (headroom figures); clip_margin is still pending
   * - 15
     - Noise is 66 to 71 uVrms, led by stage 1's input device, replica NMOS
       and class-AB NMOS at ff, 70 C.
     - serious
     - R1 of 10 kOhm, a 64/1 um input device at 4 uA with its n-well on vcm,
       degenerated sinks. Noise is 36.3 to 39.7 uVrms (limit 40).
     - noise at every corner
   * - 16
     - Every current-follower loop prints 64.6 degrees, the bound of the
       step-damping estimate, and at ss the estimate misreads a fast spike
       as ringing.
     - moderate
     - The loops bench measures the loop gain by double injection at the
       input device's terminals of each follower loop and at the CMFB pair's
       gate, every stage and code.
     - loops

Review of the redesigned stages
-------------------------------

The stage redesign changed the plan, so the changed plan was reviewed again
against the specification alone, by reading and hand calculation with device
figures from DC runs of the kit's models. Nothing in this table was simulated
by the review. The fix column says what the project did with each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At code 0 the third harmonics of the three stages add in phase:
       -50.5 dBc from stage 1 and -44.5 dBc from each of stages 2 and 3 sum
       to -36.5 dBc against the -40 dBc row. Stages 2 and 3 carry 8 uA peak
       per side at 0 dB against about 0.6 uA of idle current per path, and
       their gate charge is not cancelled.
     - serious
     - Stages 2 and 3 cancel their gate charge too, switched in at 0 dB
       (attempt 2 in doc/design_notes.rst). With stage 1 extracted the chain
       is -46.0, -42.7 and -42.2 dBc at tt, ss and ff.
     - thd at every corner
   * - C2
     - Stage 1's 0.6 pF cancellation capacitor is linear, while the class-AB
       gate capacitance it cancels moves with inversion level and corner, so
       it over-cancels at ff. Raising the idle current instead costs noise
       (about 39 to 49 uVrms for twice the current).
     - moderate
     - Open. The drawn stage 1 is -46.2 dBc at ff against its own -50 dBc
       row (-44.9 dBc on the schematic).
     - stage1 (drawn block); pending (stage1_thd)
   * - C3
     - The broken-loop probe sees only the idle point. At the 0 dB peak the
       class-AB gm is about 8 times its idle value, which would take a 60
       degree loop to about 24 degrees at every signal peak.
     - moderate
     - Open. Forced by DC to the 800 mV peak at code 0, stage 1's class-AB
       pair carries 33 to 45 uA against 0.8 to 2.2 uA at idle, and its
       current follower reads -5.6, -12.4 and 22.8 degrees at tt, ss and ff
       on the schematic. Stages 2 and 3 keep 34.1 to 51.4 degrees and the
       voltage followers 52.3 or more. After a full-swing step at the crest
       the schematic stage 1 still oscillates at 100 to 110 MHz, while the
       extracted stage 1 leaves no stage ringing above 0.012 mV. The
       extracted stage 1's margin is not measured, because the probes are
       placed by device name.
     - loops_peak (vf_peak_phase_margin, cf_peak_phase_margin) by
       ``signoff sim`` on 065f9f0, step on d3a99af; pending
       (cf_peak_phase_margin)
   * - C4
     - The cancellation capacitor loads stage 1's 100 kOhm R2 node at 20 dB,
       which with the rest puts the node's pole near 2 MHz (-0.27 dB at
       500 kHz).
     - minor
     - The R2 array was trimmed for it. The gain of every code is now a
       row (gain_accuracy, 1 dB) and every step error is printed.
     - thd (gain_accuracy, step errors)
   * - C5
     - The plan's current table sums to 96.6 uA quiescent against 89.5 uA
       measured, so the room left for a fix of C1 is unclear.
     - minor
     - The supply bench prints every block's current at 5 and 300 mV. The
       README's budget table is taken from it.
     - supply
   * - C6
     - A cancellation follower with its n-well on vdd leaves its current
       source out of saturation at ss, 1.62 V, 0 C.
     - minor
     - Open. Each follower sits in an n-well of its own. The thd bench prints
       each current source's least Vsd over the IF period at code 0 beside
       V* = 2 ID/gm of a saturated replica. At ss they keep 158 to 169 mV
       against 117 to 122 mV, which is 40.5 to 46.7 mV of margin, under the
       50 mV of the row. At tt and ff the margin is 376 mV or more (signoff
       sim signoff/sulag.toml thd --corner tt,ss,ff at commit 7379e6d).
     - thd (cancel_headroom, pending)
   * - C7
     - A follower output common mode of vdd - 0.75 V at ss needs fvb near
       0.08 V unless the input device sits in its own n-well.
     - minor
     - Open, and wider than found. The follower input devices of every stage
       sit in their own n-wells, yet fvb of stages 2 and 3 is 304, 61 and
       713 mV at tt, ss and ff, so at ss its sink has 61 mV against a V* of
       89 mV. Stage 1's fvb (253 to 307 mV) leaves the sense device of its
       loop (xnfr) 38 to 123 mV of Vds against a V* of 127 to 140 mV, in
       triode at every corner. The row's figure is -71.0, -88.2 and -16.9 mV
       at tt, ss and ff (same run as C6).
     - thd (cancel_headroom, pending)
   * - C8
     - The fvb replica loops are neither follower nor common-mode loops, so
       no row shows their stability or start-up.
     - minor
     - Open. The fvb bench wakes the core from power-down with the
       controller's reset timing, then opens each generator at the gates
       that fvb drives and measures its loop gain by double injection with
       the resets closed and open. Stage 1's fvb is within 1 % 6.0 to 7.6 us
       after en. In stages 2 and 3 the R2 common mode settles late in the
       bias phase and pushes fvb through the closed resets and the
       level-shift capacitors, so fvb is 1.7 to 2.6 % off when the reset
       opens, at every corner. Every fvb is settled for good 12.2 to 13.0 us
       after en, before the acquire step. Where a loop reaches unity gain its
       margin is 101.8 degrees or more. The loop gain at 1 kHz is only
       -5.0 dB at tt and -12.1 dB at ss in stage 1, and -11.7 dB at ss in
       stages 2 and 3, because of the triode devices of C7, so there fvb is
       set by device ratios and not held by its loop (signoff sim
       signoff/sulag.toml fvb --corner tt,ss,ff at commit 7379e6d).
     - fvb (fvb_startup, pending; fvb_settled; fvb_phase_margin)

Review of the reset and start-up changes
----------------------------------------

After the whole loop was traced to batteries stored before the bias had
settled, the stages' resets, battery references, coupling-capacitor
precharge and the acquire step's discharge hold changed. A fresh reader, with
only the specification and the changed plan, looked for faults in them. The
figures in the last column are from the run of 59e35ed, stage 1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - R1
     - The plan's schematic figure of 111 uA at tt with 300 mV input misses
       the 110 uA active-current limit, and the new references draw current
       that only the wake-up needs.
     - serious
     - The extracted IP draws 108.5 uA at 300 mV and 95.7 uA at 5 mV. A
       reference switched off after the reset would leave 0.8 V across its
       off reset switch, whose leakage would then move the gate, so the
       references stay on.
     - supply (active_current)
   * - R2
     - The plan still quoted -36.4 dBc at code 0, the figure of the first
       attempt on the THD row.
     - serious
     - Already met: -46.3, -45.2 and -42.8 dBc at tt, ss and ff. The plan's
       figure was stale.
     - thd
   * - R3
     - The long hold after the acquire step adds 4 us, and the wake-up at
       5 mV comes to 50 us by count.
     - serious
     - Open. The wake bench gave 46.1 to 49.8 us, the worst at ss, so the
       row held with 0.2 us to spare; in the CI run of 42767ec it gives
       50.07 to 50.82 us at ss, so the row misses. Saving a cycle in the
       sequence needs its own review. The 4-cycle hold (review of the
       shorter stage-1 hold) brings it to 47.07 to 47.82 us at ss.
     - wake (wake_up); pending (sulag:spec:wake_up)
   * - R4
     - A minimum transmission gate is 0.5 to 2.4 MOhm at ss, 1.62 V, 0 C
       for gates near 0.8 V, and leaves a 1 pF gate 28 to 49 mV off its bias
       when the reset opens.
     - moderate
     - Both halves of each such reset are 1.68 um wide. The start-up at ss
       fell from 10.8 to 9.5 us extracted, and every ss run but one settles
       in the loop.
     - startup, loop

Review of the chain over mismatch and overload
----------------------------------------------

With the thd row held over three mismatch seeds, the chain was run again at
each corner with its seeds, and the loop runs of the last sign-off were read
plateau by plateau. Three faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - O1
     - THD rests on the nominal seed. The thd bench with three seeds (commit
       ee90b6d, stage 1 extracted) gave -34.6, -35.8 and -35.2 dBc at tt,
       down to -14.1 at ss seed 1 (code 4) and -32.0 at ff, against -42.8 to
       -46.3 at the nominal seed. Stage 3 lost most of it (tt seed 1, code 1:
       -43.9 after stage 2, -34.6 after stage 3), and stage 1 alone read
       -39.5 to -44.0 at code 0.
     - critical
     - Open. Traced to replicas that copy at different ratios in the PMOS and
       NMOS halves, class-AB pairs that idle at the small difference of two
       larger currents, the 20 dB switch's spread and the IF common mode
       that grows from stage to stage (design notes). The 20 dB switch of
       stages 2 and 3 is widened. A rebalanced current follower in stages 2
       and 3 holds codes 1 to 6 but breaks the active current and the
       start-up and was not merged; stage 1 has ten recorded attempts and
       is unchanged.
     - thd (3 seeds at every corner); pending
   * - O2
     - Overload blinds the detector. At ss seed 2 the wake-up at 300 mV left
       the outputs at the vdd rail for 59 % of each period, each detector
       input was referred to its own risen average, det - base reached 82 %
       of the high trip, and the loop held a 1.03 V clipped output with
       ready high. Two runs of one deck repeat exactly, and a deck with
       another stop time took the other branch, so the runs part on their
       time grids at a decision taken at the edge of a trip.
     - critical
     - Each side of the detector is referred to the instantaneous midpoint of
       the outputs (design notes). A second detector in the thresholds bench
       reads stage 3 clipped at the rails: 1.22 to 1.40 times the high trip
       at ss over 12 seeds, against 0.87 to 1.10 before.
     - thresholds (overload_margin); loop (settled_high, wake_strong)
   * - O3
     - The loop parks in compression. At ss a wake-up at 300 mV ended at
       code 1 with a 792 mV fundamental at -28.0 dBc, ready high, because
       the chain's knee at code 1 sits just above 800 mV while the ss high
       trip is 864 to 936 mV. The loop runs at tt seed 1 and ss seeds 1 and
       3 showed the same (code 1 at 300 mV, 678 to 821 mV, -25 to -30 dBc).
     - serious
     - Open. The loop bench now prints each plateau's THD and the row
       loop_thd holds the worst to -40 dBc, which is the figure that shows
       the trip inside the chain's linear range. A lower ladder cannot fix
       it, since the trips move about 8 % with the resistor corner and the
       low trip at ff is already within 9 mV of 150 mV, so the swing of
       stage 3 at 1.62 V must grow.
     - loop (loop_thd, pending)

Review of the changed detector
------------------------------

A fresh reader, with only the specification, the changed plan and the
detector's netlist, worked cases through the new detector on decks of its
own (driven through 1 kOhm with 1 pF per side, fixed seeds). Its levels are
the detector's readings for steady sines, since it had no ladder.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - D1
     - A gain step up that lands the output at 0.6 V from 0.19 V, with the
       1 us discharge pulse, reads above the 800 mV level for 4.3, 5.8 and
       4.5 us at tt, ss and ff (11.7 us with the 5 us pulse), which is long
       enough for above_high to step the gain back down. The 3 uA sink drives
       det 0.26 V below base and the recharge overshoots, because the 0.4 pF
       of the midpoint path dilutes the fast det-to-tap path below the
       divider ratio. Without the midpoint path the same step peaks below
       the level.
     - critical
     - Confirmed and fixed. In the loop runs of 8f33764 the falls at ss
       seed 3 (codes 2 to 6) and the 0.5 mV plateau at ff seed 2 never
       settled. The fast path from det to the tap is now 0.37 pF (was
       0.17 pF). On the reader's decks the 0.19 to 0.6 V landing then peaks
       at 0.226 V against 0.217 V settled at ss (0.336 V before), and with
       the 5 us pulse at 0.232 against 0.226 V at tt (0.406 V before).
     - loop, edge (settled rows at every seed)
   * - D2
     - Over 12 seeds of its own at tt, a 200 mV sine reads 49.0 to 98.9 mV
       (sigma 15.1 mV), so one seed trips low below 125 mV.
     - serious
     - The thresholds bench, with the real ladder and the project's 12
       seeds, gives threshold_low of 158.5 mV or more at every corner. The
       spread is wider than before (design notes), since only 0.42 of the
       output reaches the gates.
     - thresholds (threshold_low, threshold_span)
   * - D3
     - The plan's gain figures are wrong: 0.334 of the output reaches the
       gates, and the reading is 0.375 to 0.387 of an 800 mV crest, so a
       ladder sized for k = 0.57 would trip near 1.16 V.
     - serious
     - The plan quoted the ratio at the gate before its own stray
       capacitance and k as defined by the thresholds bench (det - base
       over the output crest, 0.550 to 0.578); the trips are taken from the
       real ladder over 12 seeds and stay at or under 951 mV.
     - thresholds (threshold_high)
   * - D4
     - From power-down at ss the loops read low until about 10 us after en,
       base settles within 10 mV 17 to 19 us after en, and a 0.3 V output
       reads 27 % low 28 us after en.
     - moderate
     - Confirmed and fixed. The wake bench of c3b4c02 at ss gave a false
       ready at 29.31 us (ready at code 6, then a step down) and 50.06 and
       50.82 us at the other phases. The detector now holds its input
       gates at vb while mute is high, and the wake-up figure counts only
       a ready with the code held and the output in the window; the wake
       bench at ss on 11eafd7 gives 48.32 to 49.82 us (review of the
       detector's input preset). In the CI run of 42767ec it gives 50.07
       to 50.82 us at ss with no false ready, so the wake_up row misses
       there (R3).
     - wake; pending (sulag:spec:wake_up)
   * - D5
     - A +0.2 V common-mode step on a 0.7 V output reads above the 800 mV
       level for 1.34 us, since gp and the tap recover at different rates.
     - minor
     - None. The chain's output common mode is held by each stage's CMFB and
       moves by tens of millivolts on a gain step; no bench makes a step
       of 0.2 V.
     - none
   * - D6
     - The detector draws 4.96 uA, not the 4.4 uA of the plan.
     - minor
     - The supply bench reads the whole chip: 94.9 uA at 5 mV and 107.7 uA
       at 300 mV at tt on the work branch.
     - supply (active_current)
   * - D7
     - Headroom: vb is 0.65 to 0.79 V, and the clipped case reads 1.49 to
       1.56 times the 800 mV level at ss.
     - none
     - Recorded, no fault.
     - thresholds (overload_margin)

Review of the detector's input preset
-------------------------------------

The detector now holds its input gates at vb while mute is high (design
notes, false ready after a power-down). A fresh reader, with only the
specification, the change and the detector's netlist, worked cases on decks
of its own: the detector alone, driven through 1 kOhm with 1 pF per side,
typical resistors and capacitors, tt, ss and ff, no mismatch. Its decks
pulsed the discharge for 1 to 4 us at the fall of mute; the controller
holds it from en until the acquire step's hold has ended, and ignores both
comparators while it is held, so the first finding was checked again on a
copy of the whole-circuit wake deck at ss (11eafd7, nominal seed, 5 mV in,
det and base saved).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - M1
     - While muted, base lags vb by several microseconds, the peak loops
       see the gates above the tap, and det - base rises to 1.24 to
       1.44 V; after a 1 us discharge at the fall of mute a 0.2 V output
       reads 11.5 to 15.1 dB high for tens of microseconds.
     - critical on the reader's deck
     - Not a fault of the circuit in its sequence. In the whole-circuit
       wake at ss, det - base reaches 372 mV while muted (8 us after en),
       the held discharge takes it to -95 mV by 19 us, mute falls at
       15.3 us, and the comparators are ignored until the hold ends at
       about 23 us. The code then steps 6 to 5 at 30 us and 5 to 4 at
       40 us on a genuinely clipped output, and ready rises at code 4 at
       48.3 us with the output in the window. A shorter discharge would
       bring the fault back; the wake bench covers it.
     - wake (wake_up); loop (wake_strong)
   * - M2
     - Releasing the gates at the crest of a 0.8 V output moves their
       means by -77 and +64 mV, which decays in about 6 us and reads up to
       2.1 dB high.
     - serious on the reader's deck
     - The chain is muted while the gates are held (stage 1's mute, 21.6 dB
       at least), and the held discharge runs on after the release, so the
       release sees a small output. A release on a zero crossing is not
       built.
     - wake
   * - M3
     - The gates and lines load vb while it ramps: 0.29 V 4 us after en,
       against 0.53 V without the preset; both settle within 10 mV 13 to
       14 us after en.
     - moderate
     - Mute falls 15.3 us after en at ss, after vb and base settle, and
       the discharge is held until about 23 us.
     - wake
   * - M4
     - At ss, 0 C, 1.62 V the gates conduct about 1 MOhm, so with mute high
       gp still carries 85 % of the open signal.
     - minor
     - The gates set a DC level, which 1 MOhm does in about 0.5 us; they
       are not a signal mute.
     - none
   * - M5
     - Charge injection at the fall of mute: -1.7 to -2.8 mV on both gates,
       -6.3 to -7.6 mV with the discharge on the same edge.
     - none
     - Equal on both sides and reads low.
     - none
   * - M6
     - Off-state leakage at ff, 85 C: +4.8 uV on the gates, +0.8 uV on
       the reading.
     - none
     - None.
     - none
   * - M7
     - Power-down current of the added devices: 11 pA at ff, 70 C.
     - none
     - None.
     - supply (pd_current)

The reader did not run the loop, mismatch seeds, the cross corners or
resistor corners other than typical.

Review of the faster droop
--------------------------

The hold capacitor's divider fell from 8 to 5 MOhm, so the droop time
constant fell from about 40 to 25 us (design notes, plateaus next to the low
trip at ss). A fresh reader, with only the specification and the plan with
that change, worked cases on paper and in a behavioural loop of its own in
Python (ideal rectifier and comparators, 40 uVrms of input noise, no
transistors). Its figures are from that loop and overstate how often a real
detector follows a noise peak.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - P1
     - A droop referred to vss instead of the baseline makes the ripple at
       the 200 mV trip grow with the baseline: 7.8 % at a 100 mV baseline,
       which lifts the low trip by 0.7 dB and lets an 11 dB span hunt.
     - serious on the plan's words
     - Not a fault of the circuit. The divider runs from det to base, the
       no-signal replica's output, so the droop follows det - base.
     - thresholds (trips read through the detector with its ripple)
   * - P2
     - The ripple of 3.9 % sits 1.1 points under a 5 % hysteresis, so a
       rectifier offset of 0.92 mV makes below_low toggle once per IF period
       in a narrow band over the low trip, and a wake-up that lands there
       keeps ready low.
     - moderate
     - The ladder's low hysteresis is 15 to 19 % over the 12 seeds at ss
       (thresholds runs of the change), far over the 5.7 % ripple that the
       same runs read at 200 mV. The faster droop does cost trip level at
       ss: the held value at 300 mV reads lower, the low trip rises from
       192.0 to 223.6 mV to 196.2 to 246.1 mV, and the span falls from 12.37
       to 11.74 dB at worst.
     - thresholds, loop
   * - P3
     - With 40 uVrms of input noise, 40 mVrms at the output at code 6, an 11
       dB span hunts between codes 5 and 6 for inputs near 0.70 mV, at either
       droop time constant.
     - moderate
     - Not from this change. The edge bench rises in 2 dB steps through code
       6's high trip with the noise on, and settles at every corner in the CI
       run of e5451a2.
     - edge
   * - P4
     - In the behavioural loop a 10 dB fall that lands at 200 mV at code 5
       steps up 108 to 197 us later, and one seed in six is undecided after
       400 us, so a 100 us plateau can still read unsettled.
     - moderate
     - Seen at ss seed 2 (CI run of 114707a): steps 57.5 to 63.5 us after
       two falls. The divider is now 4.2 MOhm, a 21 us droop; every plateau
       settles, release 28 to 56 us (CI run of e5451a2).
     - loop (settled_low, settled_high), edge
   * - P5
     - The plan's constant-droop fallback of 4 mV/us was not rescaled with
       the faster proportional droop.
     - minor
     - The fallback is not built; the proportional droop stands.
     - none

Review of the shorter stage-1 hold
----------------------------------

After a step that changes stage 1 (the acquire step and any step between
codes 4 and 5) the controller now holds the discharge 4 cycles instead of 5,
so that the wake-up at 5 mV meets its 50 us at ss (design notes, wake-up at
5 mV with a 4-cycle hold). A fresh reader, with only the specification and
the plan with that change, worked cases on paper and in a numpy model of the
two stage couplings, the detector coupling and the 25 us droop, with coupling
corners at the plan's upper bound. Its model puts the residual that the
detector holds at the release at 10.8 % of the output offset step with 4
cycles against 5.6 % with 5, so it halves the stage-1 offset that each case
below tolerates.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - H1
     - The hold is sized on one coupling's decay, but the cascade of three
       couplings undershoots and the peak hold keeps what it sees at the
       release; with slower couplings (corners near 70 kHz) 2 mV of offset
       breaks the 5 mV wake-up.
     - serious
     - Open on paper. The coupling corners are not bounded from below in the
       plan; the transistor runs below stand in for them.
     - edge, wake with offset
   * - H2
     - Above 3.1 mV of stage-1 offset (1.8 mV with the high trip at its
       limit) the 5 to 4 step of the 5 mV wake-up reads a false above_high,
       steps to code 3 and takes about 73 us.
     - serious
     - Not seen on transistors. Copies of the wake bench at ss with 4.2 mV
       of DC difference at the source (three sigma of stage 1's offset) in
       both polarities end at code 4 in all three IF phases, 46.07 to
       47.82 us; the same copies with the 5-cycle hold give 49.07 to
       50.32 us. The reader's proposal (stage 1 at 20 dB from code 3 up) is
       a change of the code map, not taken.
     - wake copies with offset (design notes)
   * - H3
     - Hunting between codes 4 and 5 near 2 mV input above 5.4 mV of offset
       (2.8 mV at the 11 dB ratio floor).
     - serious
     - The edge bench runs this transition with 4.2 mV of offset at every
       corner.
     - edge
   * - H4
     - Stage 1 may switch last in a step from 4 to 5, so the hold would
       start before its change.
     - moderate
     - Not a fault of the controller. The hold starts when the step's last
       branch opens, and the controller bench checks the hold length from
       that cycle.
     - logic (controller bench)
   * - H5
     - A 10 dB rise from 1.26 to 4 mV at code 5 lands at code 4, and above
       4.1 mV of offset a false step to code 3 leaves the output at 126 mV
       with ready high.
     - serious
     - Open. No bench has that rise with the offset applied.
     - none yet
   * - H6
     - Only the edge bench applies an offset, in one polarity, and the wake
       bench has no mismatch.
     - serious
     - Open as a bench gap; the wake copies above cover the 5 mV wake-up at
       ss in both polarities by hand.
     - edge, wake copies

Review of stage 1's input common mode
-------------------------------------

Stage 1's CMFB now also drives sources at the current follower's input node,
its tap capacitor has a series resistor, and vcm is a replica of the drawn
5 um input fingers (design notes, stage 1 lost its common mode with the IF
common mode off vcm). A fresh reader, with only the specification and the
plan with that change, built a stage-1 common-mode model of its own from the
kit's devices, with sizes of its choosing, and ran it in ngspice; the plan it
read had no pair degeneration and 100 kOhm at the tap.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - C0
     - The IF common mode 10 mV above vcm, sensed without load, collapsed
       stage 1 in 8 of 9 seeded runs (0.0 to 291.1 mV settled): vcm sat
       11 mV above the drawn input node.
     - serious
     - Replica of the drawn fingers, CMFB sources at the input node.
     - common
   * - R1
     - With an output mirror that the input-node current leaves, the
       trims and the input-node copies oppose, so the loop gain is
       negative after the release and the R2 common mode latches.
     - critical in the reader's model
     - Not a fault of the stage. Its replicas copy the class-AB currents,
       so current pushed into the input node lowers the replicas' current
       into xp and xn, the same way as the trims. The loop gain at 1 kHz
       is 420 with 28 degrees of lag, so the feedback is negative.
     - loops, common
   * - R2
     - While the resets are closed only the trims act, so 10 mV of IF
       common mode moves the R2 common mode by 61 to 113 mV, which the
       follower level shifts store at the release.
     - serious in the reader's model
     - Not seen. The resets hold the class-AB gates and with them the
       replica currents, so the input's common-mode current does not reach
       xp and xn. Over 8 seeds at each corner with 10 mV either side the
       tap ends the reset -1 to +85 mV from vxcm and sits -58 to +99 mV from
       it after the release.
     - common
   * - R3
     - vcm at 1.035 V at ss leaves a W/L 250 mute 8.5 dB at most.
     - serious on the plan's words
     - Not a fault of the stage, whose mute is W/L 600 (NMOS) and 667
       (PMOS) with bodies at vcm; vcm fell by 10 mV with the change.
     - stage1 (mute_attenuation 21.7 dB at ss)
   * - R4
     - 100 kOhm in series with the tap capacitor pushes the crossover to
       10 to 15 MHz, with 35 to 43 degrees and 7 to 8 dB of gain margin.
     - moderate
     - Taken in part. On the stage, 100 kOhm gave 61.3 deg or more but
       9.1 dB of gain margin at codes 0 to 4. The pair is now degenerated and
       the resistor is 30 kOhm: 64.3 deg and 18.7 dB at worst, where the
       copies alone left 22.3 deg at code 6.
     - loops
   * - R5
     - The input-node sources are missing from the noise budget; NMOS
       copies of 1/2 would take the total to 40 to 41.5 uVrms.
     - moderate
     - The copies are PMOS 2/2 at 0.5 uA. Noise went from 48.45, 48.00 and
       49.30 to 48.95, 49.32 and 49.27 uVrms (tt, ss, ff); the row stays
       open for other reasons.
     - noise
   * - R6
     - The plan's input-node currents (1 + 2 uA) do not add up to the
       input device's 4 uA.
     - moderate
     - The plan left out the class-AB pair's net 1 uA, which equals the
       trims' idle current. With the IF at vcm the tap sits 7 to 27 mV over
       vxcm.
     - common, loops

Overload stress of stages 2 and 3
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - S1
     - Clipped R2 nodes drove the cancellation plates and follower gates
       under ground: 2.81 V across 1.8 V devices.
     - moderate
     - An NMOS shorts each off capacitor; leakage devices sit on skp;
       1.995 V clipped at ff.
     - stress
   * - S2
     - The wake-up lifts the comparators' hs to 3.49 V, and the class-AB
       gates to 2.52 V; clipping drags stage 1's follower gates under ground.
     - moderate
     - 32 fF on hs and cs2; stage 1's leakage devices on scp; the lift stays.
     - stress

Overload reading of the whole chain
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - O1
     - A strong wake-up at ss stored 0.7 V on stage 3's follower gates; the
       clipped chain read under th_high.
     - serious
     - Wider input resets settle R2 first; codes 5 to 2 still read near the
       trip at ss.
     - overload, ready, loop
   * - O2
     - The 16 uA input replica cost 2.7 dB of THD at code 0 after a wake-up,
       and five steps after ready at ss.
     - serious
     - Replica back to 8 uA with the 4 um resets; code 0 at ff, 1.62 V, 0 C
       still misses.
     - thd_wake, loop, ready

Review of the step-down hold
----------------------------

Every step down now holds the discharge 4 cycles. A fresh reader, with only
the specification and the changed plan, counted its cases; the rows it raised
and their states are in the design notes (second step after a rise from the
top of the window).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - H1
     - By the plan's count the 5 mV wake-up reaches 50 us; a 5.5 %
       overshoot re-trips an output 0.3 dB under the trip.
     - serious
     - Measured: 46.3 us at worst; no false step.
     - wake, attack

Review of the step order between codes 4 and 5
----------------------------------------------

Between codes 4 and 5 the raising stage now makes first and breaks as the
lowering stage makes. A fresh reader, with only the specification and the
changed plan, hunted faults in it; its rows and their states follow (design
notes, step order between codes 4 and 5).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - F1
     - Stage 1 now switches when stage 2 has 20 dB, one edge later: its
       offset step reaches the output 10 dB larger, nearer the hold's end.
     - serious
     - Measured at 4.2 mV offset: output DC to -904 mV at ss, no false step.
     - edge
   * - F2
     - The plan's budgets count four edges per step; the discharge must
       follow the last edge.
     - moderate
     - Three edges now; the discharge starts as the code changes. Wake-up
       44.1 to 45.3 us at ss.
     - wake, ctrl_tb
   * - F3
     - At the shared edge, driver skew can give 60 dB or 26.8 dB for a few
       nanoseconds.
     - minor
     - Not measured alone; the attack runs at ss count no false step.
     - attack
   * - F4
     - A made stage 2 reads 7.6 dB, not its old 10 dB.
     - wording
     - The README gives a made array's loss.
     - ctrl_tb
   * - F5
     - 70 dB cannot occur; raising first risks 60 dB.
     - wording
     - Not carried into the README.
     -
   * - F6
     - The gain lines must come from the step state, not from gain_code.
     - wording
     - They do: gain_code changes on the last edge.
     - cosim
