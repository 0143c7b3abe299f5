SULAG automatic gain control
============================

SULAG holds the 500 kHz IF of a wearable health monitor's low-IF receiver
between 150 mV and 1.0 V peak differential while its input moves from 0.5 to
300 mV peak. Three class-AB quasi-floating-gate stages give 0 to 60 dB in
10 dB steps (stage 1 0 or 20 dB, stages 2 and 3 0, 10 or 20 dB). A full-wave
peak detector with a 5 pF hold capacitor and a 25 us proportional droop feeds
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
     - input common-mode reference (0.97 V at tt) for the IF source's
       common-mode loop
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
     - output inside the window after the last step; high until en falls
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

The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and
capacitors) and ff (1.98 V, 70 C, low resistors and capacitors).
