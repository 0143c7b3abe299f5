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
       down once after ready rises, and at ss, 1.62 V up to five times with
       the output up to 1.16 V (signoff/pending); high until en falls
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

Every figure is from the CI run of 02b5d5e on a clean clone (this machine,
empty HOME, `.ci/run`), except the rows marked ‡. Since that run the follower
leakage devices of stages 2 and 3 moved to skp (design notes, device stress
through an overload), every step down got the 4-cycle discharge hold, the
comparators got capacitors on their hysteresis and tail nodes and stage 1's
follower leakage devices moved to scp (design notes, second step after a rise
from the top of the window; wake-up stress of the comparators, the class-AB
gates and stage 1). The rows marked ‡ come from bench runs on 66384de, which
has all of these, at the corners they name. Then the step between codes 4 and
5 got its present order, and the loop and edge benches' rises 80 us (design
notes, late step at the ss trip in the CI run of 61a3e9f); the rows marked §
come from bench runs on cf774ca, which has all of these: loop, attack and wake
at tt, ss and ff, ready at ss, with tt's ready figures from before. Min and max are
taken over the three corners and, where a row has them, the mismatch seeds
(3 for the loop, thd and common benches, 8 at tt and ss for the ready bench
and at every corner for the overload bench, from make sweeps, 12 for the
thresholds); typical is the range at tt. "Extracted" marks benches
that simulate the drawn stage 1 from its extracted netlist (capacitance only)
with the other blocks on their schematics; "schematic" marks the loop-probe
benches, whose probes need the schematics. No figure comes from a model yet,
since the loop model is not built. Two thd seeds, both at ss, print no THD:
the chain's gain at code 0 moved with the drive level, so the bench's second
drive missed 800 mV by more than 20 %. Then stages 2 and 3 got wider input
resets and a stronger input replica (design notes, overloaded chain read
under the high trip at ss); the rows marked † come from the CI run of
3fbdaf1, and the rows marked ◊ from `make sweeps` on 3a018cf, over 8 seeds
at the corners they name.

.. list-table::
   :header-rows: 1
   :widths: 30 11 16 11 14 18

   * - Parameter
     - Min
     - Typical (tt)
     - Max
     - Limit
     - Bench, source
   * - Settled output, 0.5 to 300 mV input (mV peak) †
     - 247.5
     - 269.5 to 495.8
     - 923.6
     - 150 to 1000
     - loop, extracted
   * - Settled output at 0.5 mV input, IF common mode 10 mV above and below vcm (mV peak)
     - 202.2
     - 396.1 to 553.0
     - 553.0
     - 150 to 1000
     - common, extracted
   * - Output from ready on, wake-ups at 5 and 300 mV, tt and ss (mV peak);
       ss, also at 1.98 V ◊
     - 273.3
     - 273.3 to 908.8
     - 960.3
     - 150 to 1000
     - ready, extracted
   * - Gain error of a code from 0 to 60 dB in 10 dB steps, with the bias
       settled before the floating-gate reset (thd bench); after a wake-up
       through the controller the gains at ff are lower (dB)
     -
     - 0.05
     - 0.61
     - 1
     - thd, extracted
   * - THD at 800 mV output, worst code (dBc)
     - -38.71
     - -38.71 to -25.37
     - -18.73
     - -40 (missed)
     - thd, extracted
   * - THD of the settled loop output (dBc) †
     - -31.10
     - -31.10 to -25.04
     - -20.70
     - -40 (missed)
     - loop, extracted
   * - Attack after a 10 dB rise (us) §
     - 2
     - 6
     - 6
     - 20
     - loop, extracted
   * - Attack after a 10 dB rise from plateaus up to the high trip, three
       seeds (us) §
     - 2
     - 6
     - 8
     - 20
     - attack, extracted
   * - Release after a 10 dB fall (us) §
     - 26
     - 30 to 32
     - 42
     - 100 (stretch)
     - loop, extracted
   * - Wake-up to ready at 5 mV input (us) †
     - 44.06
     - 44.06 to 44.81
     - 45.31
     - 50
     - wake, extracted
   * - Wake-up to ready at 300 mV input (us) †
     - 36.33
     - 68.31 to 70.31
     - 82.31
     - 100
     - loop, extracted
   * - Output from ready on, wake-up at 300 mV from power-down (mV peak);
       missed at ss †
     - 263.7
     - 618.8 to 919.9
     - 1157.1
     - 1000
     - loop, extracted
   * - Code changes from ready on, same wake-up; missed at ss †
     - 0
     - 1
     - 5
     - 1
     - loop, extracted
   * - Output after wake-up at 5 mV input (mV peak) §
     - 419.9
     - 466.5 to 467.8
     - 493.1
     - 150 to 1000
     - wake, extracted
   * - Supply current, loop settled at 5 and 300 mV, tt only (uA)
     -
     - 95.3 to 108.0
     -
     - 110
     - supply, extracted
   * - Supply current in power-down, ff, 70 C (nA)
     -
     -
     - 8.7
     - 100 (20 stretch)
     - supply, extracted
   * - Input noise, 100 kHz to 1 MHz, code 6, from .noise (uVrms)
     - 48.95
     - 48.95
     - 49.33
     - 40 (missed)
     - noise, extracted
   * - High trip, output (mV peak); ss ‡
     - 741.3
     - 816.2 to 899.7
     - 974.3
     - 1000
     - thresholds, schematic
   * - Low trip, output (mV peak); ss ‡
     - 170.2
     - 193.1 to 226.6
     - 249.8
     - 150
     - thresholds, schematic
   * - Ratio of the trips (dB); ss ‡
     - 11.68
     - 11.70 to 12.66
     - 12.94
     - 11
     - thresholds, schematic
   * - Clipped stage 3 over the high trip; ss ‡
     - 1.25
     - 1.70 to 1.90
     - 2.38
     - 1.05
     - thresholds, schematic
   * - Detector reading of a clipped output over the high trip †
     - 1.12
     - 1.47 to 1.66
     - 2.18
     - 1.05
     - thresholds, schematic
   * - Detector reading of the whole chain clipped at code 6 by 300 mV over
       the high trip; ss also at 1.98 V ◊
     - 1.096
     - 1.557 to 1.838
     - 2.187
     - 1.05
     - overload, extracted
   * - The same at codes 5 to 2; missed at ss ◊
     - 0.983
     - 1.442 to 1.602
     - 2.126
     - 1.05
     - overload, extracted
   * - Follower and common-mode loop phase margins (deg)
     - 49.6
     - 54.2 to 63.9
     - 67.3
     - 45
     - loops, schematic
   * - Current-follower margin at the 800 mV peak (deg)
     - -9.2
     - -0.2
     - 23.3
     - 45 (missed)
     - loops_peak, schematic
   * - Start-up from bias release (us)
     - 8.1
     - 9.0
     - 9.1
     - 10
     - startup, extracted
   * - Largest voltage across two terminals of a MOSFET, wake-up at 300 mV
       and chain clipped at code 6 (V) ‡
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
     - 597.1 and 0.09
     -
     - 0
     - flow, routed
   * - Stage 1 area (um2) ‡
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
