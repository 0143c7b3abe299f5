# SULAG

SULAG is the automatic gain control of a wearable health monitor's low-IF
receiver, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. It holds a 500 kHz IF
between 150 mV and 1.0 V peak differential at its output while the input moves
from 0.5 to 300 mV, with 0 to 60 dB of gain in 10 dB steps. Three class-AB
quasi-floating-gate stages carry the signal. Each stage is a current follower
whose input current, set by R1, flows into a switched R2 array, and a voltage
follower that buffers the R2 node, so its gain is R2/R1. The class-AB batteries
are MIM capacitors on floating gates biased through minimum PMOS leakage
devices, with reset switches that set their charge on wake. A full-wave peak
detector, two hysteresis comparators and a SystemVerilog controller, co-simulated
through ngspice's d_cosim, close the loop.

```
 inp/inn ──► stage 1 ═══► stage 2 ═══► stage 3 ──┬──► outp/outn (1 pF each side)
  mute ──┘   0/20 dB    0/10/20 dB   0/10/20 dB   │
                ▲            ▲            ▲        └═► peak detector ─► comparator high (800 mV)
                └────────────┴─ gain lines┘                       └──► comparator low (200 mV)
 iref 1 uA ─► bias, power-down, threshold ladder, vcm, vxcm            │
 clk 1 MHz, en, rst_n ─► controller ◄──────────────── above_high, below_low
                         └─► bias_en, mute, resets, gain lines, discharge, ready, gain_code
```

═ marks a MIM coupling. This is the first transistor-level cut: every block is
a hand-written schematic, nothing is drawn yet, and several rows of the
specification are not met yet (see Results and signoff/pending).

## Results

Every figure below comes from the schematic (no block is drawn yet) and from
one run of `signoff run signoff/sulag.toml` on commit 0e7d59f at tt (1.8 V,
27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C). Where a row has mismatch
seeds (3 for the loop, 12 for the thresholds) the range over the seeds is
given. A failed run prints a failing figure (for example a plateau that never
settles), and the table counts those runs.

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| settled_low | ≥ 150 | mV | 226 to 235 | 223 to 260, 1 of 3 runs failed | 204 to 215 |
| settled_high | ≤ 1000 | mV | 468 to 487 | 742 to 1024, 1 of 3 runs failed | 415 to 433 |
| thd | ≤ -40 | dBc | -30.7 | -22.2 | -28.9 |
| attack | ≤ 20 | us | 6 | 6, 2 of 3 runs failed | 4 to 6 |
| wake_up | ≤ 50 | us | 44.1 to 44.8 | 45.1 to 45.8 | 43.1 to 43.8 |
| release (stretch) | ≤ 100 | us | 42 to 48 | 42 to 80, 1 of 3 runs failed | 36 to 40 |
| function_typical | ≥ 150 and ≤ 1000 | mV | 394 to 395 | — | — |
| function | ≥ 150 and ≤ 1000 | mV | 394 to 395 | 304 to 408 | 342 to 343 |
| active_current | ≤ 110 | uA | 87.1 to 97.9 | — | — |
| pd_current | ≤ 100 | nA | — | — | 30.3 |
| pd_current_stretch (stretch) | ≤ 20 | nA | — | — | 30.3 |
| noise | ≤ 40 | uVrms | 68.4 | 66.4 | 71.3 |
| vf_phase_margin | ≥ 45 | deg | 56.1 | 51.7 | 56.9 |
| cf_phase_margin | ≥ 45 | deg | 64.6 | 64.6 | 64.6 |
| cmfb_phase_margin | ≥ 45 | deg | 5.3 | 24.2 | 0 |
| startup | ≤ 10 | us | 6.45 | 6.14 | 6.66 |
| threshold_high | ≤ 1000 | mV | 804 to 878 | 864 to 935 | 736 to 798 |
| threshold_low | ≥ 150 | mV | 186 to 213 | 203 to 229 | 160 to 187 |
| threshold_span | ≥ 11 | dB | 12.3 to 13 | 12.2 to 12.7 | 12.6 to 13.4 |

The main function holds at every corner: the loop wakes at 5 mV in 43 to
46 us with the output between 304 and 408 mV, and at tt and ff it holds the
output in the window over the whole staircase. The run ended in SIGNOFF OPEN,
and the planted fault was caught. The rows still open are listed
with their reasons in signoff/pending, which CI prints. In short: at ss stage 3
clips below the high trip, so a loop seed can hold a clipped output;
each stage's distortion is near -38 dBc where -53 dBc is needed; the input
noise is 66 to 71 uVrms against 40; the CMFB rings at high-R2 codes. The phase margins
of the followers are estimates from a step response, and 64.6 degrees is the
bound printed when a response does not ring (see Benches). The controller's
flow, the loop model and the drawn stage 1 are not built yet.

### Against the plan's budgets

| budget | plan | first cut (run above, tt unless stated) |
|---|---|---|
| quiescent current, 5 mV input | 80 uA | 87.1 uA |
| current at 300 mV input | 92 uA | 97.9 uA (limit 110) |
| stage 1 | 26 + 8 uA | 28.7 uA, 36.7 uA at 300 mV |
| stages 2 and 3 | 16 + 2 uA each | 23.3 and 23.4 uA, 24.8 and 24.6 uA at 300 mV |
| detector | 7 uA | 5.7 uA |
| two comparators | 6 uA | 2.6 uA |
| bias, ladder and references | 9 uA | 3.4 uA |
| input noise at code 6 | 34 uVrms | 68.4 uVrms (71.3 at ff, 70 C) |
| THD of one stage at 800 mV | -53 dBc | -37.9 dBc for stage 1 at code 0 |
| power-down at ff, 70 C | 20 nA | 30.3 nA (limit 100) |
| whole run | 150 core-minutes | 98 core-minutes of benches and 9 s of fault runs, 12.7 minutes of wall time on 8 cores |

### Run time

Each ngspice run uses one thread. The times are the wall time of each bench's
runs in the run above, summed, with 8 runs side by side on 8 cores.

| bench | runs | minutes |
|---|---|---|
| loop | 9 | 63.6 |
| loops | 3 | 3.7 |
| noise | 3 | 0.2 |
| startup | 3 | 0.4 |
| supply | 2 | 3.5 |
| thd | 3 | 3.4 |
| thresholds | 36 | 16.3 |
| wake | 3 | 7.3 |
| all benches | 62 | 98.4 |

## Commands

| command | what it does |
|---|---|
| `make wake` | the wake-up bench at tt: prints its figures and writes build/wake_tt.png, the output envelope of the first wake-up with the gain code and ready |
| `make test` | builds the controller image and the gm/ID tables, then runs the project's tests (pytest). `.ci/run` calls it |
| `make signoff` | `signoff run signoff/sulag.toml`, every bench at every corner and the planted fault (about 20 minutes on 8 cores) |
| `make gmid` | gm/ID, current density, ft and gm/gds tables of nfet_01v8 and pfet_01v8 at tt, ss and ff in build/gmid |

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Python 3 with numpy, pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every figure against the locked limits in signoff/sulag.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## Blocks

Each block is one subcircuit in spice/. The five leaves are listed in
signoff/sulag.toml. The parents sulag_core and sulag_top are included by the
benches.

| block | ports | contents |
|---|---|---|
| sulag_stage1 | inp inn outp outn g0 g20 rst mute en ib vxcm vcm vdd vss | stage 1: mute shunt, R1 = 12 kOhm, current follower, 0/20 dB R2 array, CMFB, voltage follower |
| sulag_stage | inp inn outp outn g0 g10 g20 rst en ib vxcm vdd vss | stages 2 and 3: 32 pF input MIMs, R1 = 50 kOhm, 0/10/20 dB R2 array |
| sulag_detector | inp inn det base discharge en ib vdd vss | AC-coupled full-wave peak detector, hold capacitor, droop, no-signal replica |
| sulag_comparator | inp inn out en ib vdd vss | continuous-time comparator with hysteresis, used twice |
| sulag_bias | iref en base th_high th_low vcm vxcm ib_s1 ib_s2 ib_s3 ib_det ib_cmph ib_cmpl vdd vss | iref mirror, bias lines, threshold ladder on base, vcm replica, R2 common-mode reference |
| sulag_core | inp inn outp outn vcm iref en, gain lines, mute, rst1 to rst3, discharge, above_high below_low, one supply pin per block, vss | the analog IP |
| sulag_top | inp inn outp outn vcm iref clk rst_n en ready gain_code2 to gain_code0, supplies | core with the co-simulated controller |

Every block has its own supply pin at the core (vdd_stage1, vdd_stage2,
vdd_stage3, vdd_detector, vdd_comparator, vdd_bias), so the supply and
start-up benches can read each block's current. A user ties them together.
Logic levels are vdd and vss.

Stage 1's inputs must sit within 10 mV of vcm, which is a replica of the
current follower's input level (0.97 V at tt). The IF source's common-mode
loop should follow vcm.

## Controller

The controller (rtl/sulag_ctrl.sv) runs from the 1 MHz clock with an
asynchronous active-low reset. `make` builds build/sulag_ctrl.vvp from the
wrapper rtl/sulag_ctrl_cosim.sv, and the decks load it through d_cosim.

| port | direction | function |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| en | in | enable. Low clears the controller at once, with no clock edge, and it leaves off two edges after en rises |
| above_high, below_low | in | comparator outputs, each through a two-flop synchroniser that is cleared while the detector is discharged |
| bias_en | out | bias, ladder and references on |
| mute | out | input mute switch closed |
| fg_reset[2:0] | out | floating-gate resets closed, bit 0 for stage 1 |
| s1_g0, s1_g20, s2_g0, s2_g10, s2_g20, s3_g0, s3_g10, s3_g20 | out | branch switches on |
| discharge | out | detector hold capacitor emptied |
| ready | out | output in the window after the last step, high until en falls |
| gain_code[2:0] | out | code held, 0 to 6, usable as a coarse RSSI |

The wake-up runs off (2 cycles after en), bias (10), reset release of stages
1, 2 and 3 (1 each), unmute (1), then code 6 with a discharge pulse and a
3-cycle wait. above_high steps the code down and below_low held for 16 cycles
steps it up. After a step that changes stage 1 (between codes 4 and 5) the
discharge is held for 5 cycles instead of 1, so that stage 1's offset step dies
in the couplings before the comparators are believed again. Between codes 4
and 5 the stage that lowers the gain switches first, and each branch change is
make-before-break. ready rises after 4 cycles with no comparator asserted.

d_cosim takes one input vector and one output vector. ivlng makes the first
node of each bracket the most significant bit, so the A-device lists
`clk rst_n en above_high below_low` and
`bias_en mute fg_reset2 fg_reset1 fg_reset0 s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 discharge ready gain_code2 gain_code1 gain_code0`.
The input adc_bridge has both thresholds at vdd/2, because an unknown level on
clk would count as a second rising edge.

## Benches

All benches are plain ngspice decks in benches/, run by signoff at tt (1.8 V,
27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C). A
post script (benches/post_*.py, on benches/measure.py) turns each run's
waveforms into `name = value` lines. Every amplitude is the 500 kHz
fundamental over whole periods, in peak differential, with the output DC
printed beside it.

| bench | what it runs | rows |
|---|---|---|
| loop | sulag_top, staircase 0.5, 1.58, 5, 15.8, 50, 158, 300 mV and back down in 10 dB falls, 40 uVrms seeded input noise, 3 mismatch seeds | settled_low, settled_high, attack, release |
| wake | sulag_top, three wake-ups at 5 mV in one run, at IF phases 0, 45 and 90 degrees against en, with 10 us of power-down between them, input noise | wake_up, function_typical, function |
| thd | sulag_core with the gain lines driven by the bench, every code at 800 mV output, each stage's THD, each code's gain, follower headroom | thd |
| supply | sulag_top settled at 5 mV, then 300 mV, then en low with the clock stopped, one supply source per block | active_current, pd_current, pd_current_stretch |
| noise | sulag_core at code 6, .noise from 100 kHz to 1 MHz, the largest contributions | noise |
| loops | sulag_core at every code, a small current step into each follower and CMFB loop of each stage | vf_phase_margin, cf_phase_margin, cmfb_phase_margin |
| startup | sulag_core from a supply ramped in 10 us, bias released at 20 us | startup |
| thresholds | detector, comparators and bias with a slow amplitude ramp, 12 mismatch seeds | threshold_high, threshold_low, threshold_span |

A plateau of the loop counts as settled when ready is high and the code has
not changed over its last 40 us. A plateau that never settles prints a failing
figure, and so does any measure that fails.

The transistors make no noise in a transient, so the loop and wake benches add
a seeded random source in series with the IF. Its 4 MHz samples pass a 1 MHz
RC and give 38 to 40 uVrms between 100 kHz and 1 MHz. ngspice has no periodic
noise analysis, so the noise figure is an estimate from .noise around the
operating point at code 6. For that operating point the bench ties each
floating gate to its bias through a noiseless 1 GOhm, because .op cannot know
the charge that the resets leave.

The loops bench estimates a phase margin from the damping of the closed-loop
response to a current step, as for a second-order loop. A response that does
not swing back by more than 5 % gives the bound of 64.6 degrees, so a printed
64.6 means at least that. A broken-loop measurement is still to come.

## Documents

- doc/design_review.rst: the reviews of the plan, each failing case with its
  fix and the run that covers it, or why it is still open.
- doc/design_notes.rst: each design failure met, with its cause and fix.
- signoff/pending: every row not met and every part not built yet, with its
  figure and reason.

The stage follows Design of a CMOS automatic gain control for low-power
wireless receivers (A. Redin Ilarregui, Public University of Navarre, 2014;
in Spanish), chapter 3, with the R2 arrays of chapter 4. The power-down
switches follow the power-down section of chapter 3, Preamplifiers, of a
project on a 6-bit flash A/D converter (in Spanish).
