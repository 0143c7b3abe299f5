SULAG automatic gain control
============================

SULAG holds the 500 kHz IF of a wearable health monitor's low-IF receiver
between 150 mV and 1.0 V peak differential while its input moves from 0.5 to
300 mV peak. Three class-AB quasi-floating-gate stages give 0 to 60 dB in
10 dB steps (stage 1 0 or 20 dB, stages 2 and 3 0, 10 or 20 dB). A full-wave
peak detector with a 5 pF hold capacitor and a 21 us proportional droop feeds
two comparators with hysteresis against a ladder on the detector's no-signal
replica. A controller clocked at 1 MHz runs the wake-up (bias, floating-gate
reset, unmute, maximum gain with a detector discharge) and then steps the gain
down at once on the high comparator and up after 16 samples of the low one.
ready rises once the output sits inside the window. The design is on SKY130
(sky130A), with stage 1 drawn and extracted.

.. code-block:: text

    inp/inn --> stage 1 ===> stage 2 ===> stage 3 --+--> outp/outn (1 pF each side)
     mute --+   0/20 dB    0/10/20 dB   0/10/20 dB  |
                   ^            ^            ^       +=> peak detector -> comparator high (800 mV)
                   +------------+-- gain lines            |            -> comparator low (200 mV)
    iref 1 uA --> bias, power-down, threshold ladder, vcm, vxcm
    clk 1 MHz, en, rst_n --> controller <------------- above_high, below_low
                             +--> bias_en, mute, resets, gain lines, discharge, ready, gain_code

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - IF input, 500 kHz, 0.5 to 300 mV peak differential, common mode within
       10 mV of vcm
   * - outp, outn
     - out
     - IF output, 150 mV to 1.0 V peak differential, 1 pF per side
   * - vcm
     - out
     - input common-mode reference (0.97 V at tt, about 40 kOhm), to be
       sensed without load by the IF source's common-mode loop
   * - iref
     - in
     - 1 uA reference current, off in power-down
   * - clk
     - in
     - 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - enable; low clears the controller and powers the analog blocks down
   * - ready
     - out
     - output inside the window; at strong inputs the code can still step
       down once after ready rises; high until en falls
   * - gain_code2 to gain_code0
     - out
     - gain code 0 (0 dB) to 6 (60 dB), usable as a coarse RSSI
   * - vdd_stage1, vdd_stage2, vdd_stage3, vdd_detector, vdd_comparator,
       vdd_bias, vss
     - supply
     - one supply pin per block, tied together by the user

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
   * - Supply
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - IF
     -
     - 500 kHz
     -
   * - Clock
     -
     - 1 MHz
     -
   * - Reference current
     -
     - 1 uA
     -
   * - IF source impedance, 1 kOhm per side, as in every whole-circuit bench
     -
     - 1 kOhm
     -

The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and
capacitors) and ff (1.98 V, 70 C, low resistors and capacitors).

Electrical characteristics
--------------------------

Every figure is from the CI run of 8b78518 on a clean clone (this machine,
empty HOME, `.ci/run`), except the rows marked ◊, whose ranges also take in
every line of `make sweeps` on the same commit, each run as its own
`signoff sim` command (8 seeds for the ready and overload benches,
3 seeds at every corner for the attack and common benches, every corner for
the edge bench). Min and max are taken over the three corners and, where a
row has them, the mismatch seeds (3 for the loop, thd, ready, overload and
common benches in CI, 12 for the thresholds); typical is the range at tt.
"Extracted" marks benches that simulate the drawn stage 1 from its extracted
netlist (capacitance only) with the other blocks on their schematics;
"schematic" marks the loop-probe benches, whose probes need the schematics.
No figure comes from a model yet, since the loop model is not built. One thd
seed at ss prints no THD: the chain's gain at code 0 moved with the drive
level, so the bench's second drive missed 800 mV by more than 20 %.

.. list-table::
   :header-rows: 1
   :widths: 30 11 16 11 14 18

   * - Parameter
     - Min
     - Typical (tt)
     - Max
     - Limit
     - Bench, source
   * - Settled output, 0.5 to 300 mV input (mV peak)
     - 246.3
     - 271.1 to 498.5
     - 897.5
     - 150 to 1000
     - loop, extracted
   * - Settled output at 0.5 mV input, IF common mode 10 mV above and below
       vcm (mV peak) ◊
     - 350.7
     - 379.3 to 562.6
     - 584.4
     - 150 to 1000
     - common, extracted
   * - Output from ready on, wake-ups at 5 and 300 mV, tt and ss (mV peak);
       ss also at 1.98 V ◊
     - 276.0
     - 276.0 to 917.6
     - 962.3
     - 150 to 1000
     - ready, extracted
   * - Code changes from ready on, the same wake-ups ◊
     - 0
     - 0 to 1
     - 1
     - 1
     - ready, extracted
   * - Gain error of a code from 0 to 60 dB in 10 dB steps, with the bias
       settled before the floating-gate reset (dB)
     -
     - 0.06
     - 0.61
     - 1
     - thd, extracted
   * - THD at 800 mV output, worst code, three seeds (dBc)
     - -37.02
     - -35.13 to -23.92
     - -18.06
     - -40 (missed)
     - thd, extracted
   * - THD at 800 mV output, worst code, nominal seed (dBc)
     - -45.98
     - -45.98
     - -43.00
     - -40
     - thd, extracted
   * - THD at codes 0 and 1 after a wake-up on the controller's timing,
       nominal seed; ff at 1.62 V and 0 C (dBc)
     - -40.61 (code 1)
     - -41.89
     - -38.12 (code 0)
     - -40 (missed at ff code 0)
     - thd_wake, extracted
   * - THD of the settled loop output (dBc)
     - -31.84
     - -31.84 to -26.28
     - -9.41
     - -40 (missed)
     - loop, extracted
   * - Attack after a 10 dB rise (us)
     - 6
     - 6
     - 6
     - 20
     - loop, extracted
   * - Attack after a 10 dB rise from plateaus up to the high trip, three
       seeds (us) ◊
     - 6
     - 6
     - 8
     - 20
     - attack, extracted
   * - Release after a 10 dB fall that leaves the window (us)
     - 28
     - 30 to 32
     - 32
     - 100 (stretch)
     - loop, extracted
   * - Wake-up to ready at 5 mV input (us)
     - 44.06
     - 44.06 to 44.81
     - 45.31
     - 50
     - wake, extracted
   * - Wake-up to ready at 300 mV input (us)
     - 36.31
     - 68.31 to 80.31
     - 82.31
     - 100
     - loop, extracted
   * - Output from ready on, wake-up at 300 mV from power-down (mV peak)
     - 262.6
     - 298.4 to 921.6
     - 921.6
     - 1000
     - loop, extracted
   * - Code changes from ready on, same wake-up
     - 0
     - 0 to 1
     - 1
     - 1
     - loop, extracted
   * - Output after wake-up at 5 mV input (mV peak)
     - 432.8
     - 465.8 to 467.1
     - 494.0
     - 150 to 1000
     - wake, extracted
   * - Supply current, loop settled at 5 and 300 mV, tt only (uA)
     -
     - 95.4 to 108.1
     -
     - 110
     - supply, extracted
   * - Supply current in power-down, ff, 70 C (nA)
     -
     -
     - 8.4
     - 100 (20 stretch)
     - supply, extracted
   * - Input noise, 100 kHz to 1 MHz, code 6, from .noise (uVrms)
     - 48.93
     - 48.93
     - 49.30
     - 40 (missed)
     - noise, extracted
   * - High trip, output (mV peak)
     - 741.3
     - 804.1 to 899.7
     - 974.3
     - 1000
     - thresholds, schematic
   * - Low trip, output (mV peak)
     - 167.5
     - 190.0 to 233.9
     - 249.8
     - 150
     - thresholds, schematic
   * - Ratio of the trips (dB)
     - 11.68
     - 11.70 to 12.53
     - 12.92
     - 11
     - thresholds, schematic
   * - Clipped stage 3 over the high trip
     - 1.24
     - 1.61 to 1.82
     - 2.29
     - 1.05
     - thresholds, schematic
   * - Detector reading of a clipped output over the high trip
     - 1.12
     - 1.48 to 1.66
     - 2.17
     - 1.05
     - thresholds, schematic
   * - Detector reading of the whole chain clipped at code 6 by 300 mV over
       the high trip; ss also at 1.98 V ◊
     - 1.136
     - 1.598 to 1.822
     - 2.189
     - 1.05
     - overload, extracted
   * - The same at codes 5 to 2; missed at ss seeds 3 and 5 ◊
     - 1.044
     - 1.443 to 1.609
     - 2.135
     - 1.05
     - overload, extracted
   * - Follower and common-mode loop phase margins (deg)
     - 49.4
     - 54.0 to 63.9
     - 67.3
     - 45
     - loops, schematic
   * - Current-follower margin at the 800 mV peak (deg)
     - -9.2
     - -0.1
     - 23.2
     - 45 (missed)
     - loops_peak, schematic
   * - Start-up from bias release (us)
     - 8.0
     - 8.5
     - 9.0
     - 10
     - startup, extracted
   * - Largest voltage across two terminals of a MOSFET, wake-up at 300 mV
       and chain clipped at code 6 (V)
     - 2.11
     - 2.41
     - 2.52
     - 1.98 (missed)
     - stress, extracted
   * - Controller outputs unknown after reset (bits)
     -
     - 0
     -
     - 0
     - logic, RTL in Icarus
   * - Controller routing and antenna violations
     -
     - 0
     -
     - 0
     - flow, routed
   * - Controller setup and hold slack, slow and fast corners (ns)
     -
     - 597.2 and 0.16
     -
     - 0
     - flow, routed
   * - Stage 1 area (um2)
     -
     - 64,559
     -
     -
     - layout

The rows that are missed, with their reasons and attempts, are listed in
signoff/pending and in the README's results.

Curves
------

The curves are generated by scripts/datasheet_plots.py from the run folders
of the same CI run.

.. figure:: datasheet_settled.png

   Settled output of every settled loop plateau against its input, over the
   corners and seeds. The loop model's sweep is not built yet.

.. figure:: datasheet_wake.png

   The first wake-up of the wake bench at tt, 5 mV input: output envelope,
   gain code and ready.

.. figure:: datasheet_thd.png

   Gain and THD of each code at 800 mV output, every corner and seed; a
   code whose measure the bench rejected has no THD point.

.. figure:: datasheet_thresholds.png

   High and low trips of the 12 mismatch seeds at each corner, against the
   window.

.. figure:: sulag_stage1_layout.png

   Stage 1 as drawn.
