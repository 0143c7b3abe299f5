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

═ marks a MIM coupling. Every block is a hand-written schematic, and stage 1
with its R1 and R2 array is also drawn by a gdstk script (layout/), extracted
with its capacitance and simulated in every whole-circuit bench. The rows that
are not met yet are listed in signoff/pending and under Results.

The datasheet, with the pins, the operating conditions, the electrical
characteristics over the corners and seeds and the main curves, is
doc/datasheet.rst.

## Results

The cells marked † come from the CI run of 8b78518 on a clean clone (this
machine, empty HOME, `.ci/run`, 8 runs side by side). The cells marked ◊
are corners and seeds that CI does not run for the project's own rows, from
every line of `make sweeps` on 8b78518, each run as its own `signoff sim`
command. Since that CI run, attack_top and edge_settled_high run in CI at
ss, where make sweeps found their extremes. Corners are tt (1.8 V, 27 C),
ss (1.62 V, 0 C) and ff (1.98 V, 70 C); "at 1.98 V" marks ss devices at the
top of the supply
range. Stage 1 is extracted from its layout
(capacitance only) in every bench but loops, loops_peak and the .ac part of
fvb, which read the stages' schematics to place their probes. Where a row
has mismatch seeds (3 for the loop, thd, ready, overload and common benches,
2 for attack, 12 for the thresholds) the range over the seeds is given. A
run whose plateau never settles prints a failing figure, and the table says
so.

At ss, 1.62 V the chain clipped at codes 5 to 2 reads near the high trip
(lower_codes_overload_margin), so the loop's wake-up at 300 mV from
power-down at seed 3 holds a clipped code 5 at 837 mV, inside the window
but at -9.41 dBc (loop_thd).

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| settled_low | ≥ 150 | mV | 271.1 to 283.3 † | 259.9 to 353.1 † | 246.3 to 260.1 † |
| settled_high | ≤ 1000 | mV | 483.0 to 498.5 † | 774.8 to 897.5 † | 443.4 to 463.1 † |
| thd | ≤ -40 | dBc | -35.13 to -23.92 † | -23.33 and -18.06, seed 2 rejected † | -37.02 to -26.54 † |
| attack | ≤ 20 | us | 6 † | 6 † | 6 † |
| wake_up | ≤ 50 | us | 44.06 to 44.81 † | 44.06 to 45.31 † | 44.06 to 44.81 † |
| release (stretch) | ≤ 100 | us | 30 to 32 † | 30 and 32; no fall leaves the window at seed 1 † | 28 to 32 † |
| function_typical | ≥ 150 and ≤ 1000 | mV | 465.8 to 467.1 † | — | — |
| function | ≥ 150 and ≤ 1000 | mV | 465.8 to 467.1 † | 468.7 to 494.0 † | 432.8 to 434.4 † |
| active_current | ≤ 110 | uA | 95.4 (5 mV), 108.1 (300 mV) † | — | — |
| pd_current | ≤ 100 | nA | — | — | 8.4 † |
| pd_current_stretch (stretch) | ≤ 20 | nA | — | — | 8.4 † |
| noise | ≤ 40 | uVrms | 48.93 † | 49.30 † | 49.25 † |
| vf_phase_margin | ≥ 45 | deg | 54.9 † | 56.7 † | 51.1 † |
| cf_phase_margin | ≥ 45 | deg | 54.0 † | 49.4 † | 59.2 † |
| cmfb_phase_margin | ≥ 45 | deg | 63.9 † | 67.3 † | 61.5 † |
| startup | ≤ 10 | us | 8.5 † | 9.0 † | 8.0 † |
| threshold_high | ≤ 1000 | mV | 804.1 to 899.7 † | 878.1 to 974.3 † | 741.3 to 816.2 † |
| threshold_low | ≥ 150 | mV | 190.0 to 233.9 † | 210.8 to 249.8 † | 167.5 to 202.4 † |
| threshold_span | ≥ 11 | dB | 11.70 to 12.53 † | 11.68 to 12.39 † | 12.05 to 12.92 † |
| gain_accuracy (own) | ≤ 1 | dB | 0.06 † | 0.61 † | 0.59 † |
| wake_strong (own) | ≤ 100 | us | 68.31 to 80.31 † | 36.31 to 71.33 † | 68.31 to 82.31 † |
| strong_ready_high (own) | ≤ 1000 | mV | 298.4 to 921.6 † | 737.9 to 898.1 † | 262.6 to 775.5 † |
| strong_ready_steps (own) | ≤ 1 |  | 0 to 1 † | 0 † | 0 to 1 † |
| attack_top (own) | ≤ 20 | us | 6 † (seeds 1 and 2); 6 at seed 3 ◊ | 6 at seeds 1 and 3, 8 at seed 2 ◊ | 6 ◊ |
| attack_top_false_steps (own) | ≤ 0 |  | 0 † (seeds 1 and 2); 0 at seed 3 ◊ | 0 ◊ | 0 ◊ |
| loop_thd (own) | ≤ -40 | dBc | -31.84 to -26.28 † | -25.77 to -9.41 †, a clipped code 5 at seed 3 | -31.25 to -26.63 † |
| wake_thd (own) | ≤ -40 | dBc | -41.89 † (codes 0 and 1, nominal seed) | — | — |
| wake_thd_code0_ff_low, wake_thd_code1_ff_low (own) | ≤ -40 | dBc | — | — | at 1.62 V, 0 C: code 0 -38.12 †, missed; code 1 -40.61 † |
| gate_pumping (own) | ≤ 20 | mV | — | — | 6.2 † |
| clip_margin (own) | ≥ 1.05 |  | 1.61 to 1.82 † | 1.24 to 1.43 † | 2.00 to 2.29 † |
| overload_margin (own) | ≥ 1.05 |  | 1.48 to 1.66 † | 1.12 to 1.28 † | 1.92 to 2.17 † |
| chain_overload_margin (own) | ≥ 1.05 |  | 1.598 to 1.612 †; 1.598 to 1.822 over seeds 1 to 8 ◊ | 1.154 to 1.214 †, 1.136 to 1.463 over seeds 1 to 8 ◊; 1.279 to 1.375 at 1.98 V †, 1.279 to 1.778 over seeds 1 to 8 ◊ | 1.931 to 2.073 †; 1.931 to 2.189 over seeds 1 to 8 ◊ |
| lower_codes_overload_margin (own) | ≥ 1.05 |  | 1.443 to 1.481 †; 1.443 to 1.609 over seeds 1 to 8 ◊ | 1.049 to 1.098 †, missed at seed 3; 1.044 to 1.227 over seeds 1 to 8 ◊, missed at seeds 3 and 5; 1.116 to 1.328 at 1.98 V †, 1.116 to 1.491 over seeds 1 to 8 ◊ | 1.882 to 2.048 †; 1.882 to 2.135 over seeds 1 to 8 ◊ |
| edge_settled_low (own) | ≥ 150 | mV | 223.5 ◊ | 287.7 ◊ | 206.9 † |
| edge_settled_high (own) | ≤ 1000 | mV | 746.3 † | 915.9 ◊ | 518.4 ◊ |
| input_cm_low (own) | ≥ 150 | mV | 379.3 to 414.3 ◊ | 356.7 to 426.2 ◊ | 350.7 to 373.3 † (seeds 1 and 2); 397.0 at seed 3 ◊ |
| input_cm_high (own) | ≤ 1000 | mV | 523.6 to 562.6 ◊ | 529.0 to 584.4 † | 494.7 to 531.4 ◊ |
| ready_low (own) | ≥ 150 | mV | 276.0 to 501.4 †, and over seeds 1 to 8 ◊ | 277.7 to 322.7 †; 277.7 to 424.6 over seeds 1 to 8 ◊ | — |
| ready_high (own) | ≤ 1000 | mV | 487.0 to 917.6 †, and over seeds 1 to 8 ◊ | 897.7 to 942.0 †; 507.5 to 942.0 over seeds 1 to 8 ◊ | — |
| ready_steps (own) | ≤ 1 |  | 0 to 1 †, and over seeds 1 to 8 ◊ | 1 †; 0 to 1 over seeds 1 to 8 ◊ | — |
| ready_low_supply_high, ready_high_supply_high (own) | 150 to 1000 | mV | — | 284.9 to 962.3 at 1.98 V †, and over seeds 1 to 8 ◊ | — |
| ready_steps_supply_high (own) | ≤ 1 |  | — | 1 at 1.98 V †; 0 to 1 over seeds 1 to 8 ◊ | — |
| cancel_headroom (own) | ≥ 50 | mV | -70.9 † | -88.1 † | -16.5 † |
| fvb_startup (own) | ≤ 10 | us | stage 3 2.57 % off at its release † | 2.76 % † | 1.97 % † |
| fvb_settled (own) | ≤ 14 | us | 13.3 † | 12.7 † | 12.8 † |
| fvb_phase_margin (own) | ≥ 45 | deg | 100.2 † | 180 (no loop reaches unity) † | 97.8 † |
| vf_peak_phase_margin (own) | ≥ 45 | deg | 58.3 † | 57.9 † | 56.0 † |
| cf_peak_phase_margin (own) | ≥ 45 | deg | -0.1 † | -9.2 † | 23.2 † |
| crest_ringing (own) | ≤ 1 | mV | 0.058 ◊ | 0.46 † | 0.006 ◊ |
| device_stress (own) | ≤ 1.98 | V | 2.41 † | 2.11 † | 2.52 † |
| stage1_thd (drawn stage 1) | ≤ -50 | dBc | -48.4 † | -49.7 † | -45.9 † |
| mute_attenuation (drawn stage 1) | ≥ 20 | dB | 33.5 † | 21.7 † | 41.3 † |
| logic_reset | ≤ 0 | bits | 0 (RTL, no corners) | — | — |
| flow_routed | ≤ 0 | | 0 (routed, slow and fast Liberty) | — | — |
| flow_setup_slack | ≥ 0 | ns | 597.2 | — | — |
| flow_hold_slack | ≥ 0 | ns | 0.16 | — | — |

A rejected thd seed is one where the chain's gain at code 0 moves with the
drive level, so that the bench's second drive misses 800 mV by more than
20 %; it prints a failing figure. The two stage 1 rows come from the
sulag_stage1 configuration in the same CI run; on 66384de, with the
leakage devices on scp, `signoff run signoff/sulag_stage1.toml` gives the
same stage1_thd. The drawn stage 1 passes DRC and LVS (169 devices) and
covers 64,559 um2. Its planted layout fault (a
unit left out of each R2 branch), the planted CMFB fault aimed at the
startup row and the planted logic fault aimed at logic_reset are all caught
in the CI run of 8b78518.

The mute's attenuation holds for the bench's IF source of 1 kOhm per side; a
lower source impedance gives less, since the mute is a shunt across the input.

The thd row holds at no seed: the chain's even-order cancellation rests on
the matching of the class-AB pairs and replicas, and the nominal seed's
-43.0 to -46.0 dBc (CI run of 8b78518) falls to -18.1 to -37.0 over the seeds. In the loop the
300 mV plateaus at codes 0 and 1 carry the same distortion (loop_thd). The
detector's droop of 21 us (design notes, a release that came late in its
plateau at ss) lets every loop plateau settle, and its eight chargers per
side keep ready low until det is back at the crest (design notes, ready
before the detector had recovered). With the 4-cycle discharge hold after
every step down and after a stage-1 step (design notes, wake-up at 5 mV with
a 4-cycle hold; second step after a rise from the top of the window) the
wake-up at 5 mV takes 45.31 us at worst (ss, CI run of 8b78518). Every open row is listed with its reason in signoff/pending,
which CI prints.

The peak rows are measured on the schematics. At the 800 mV peak stage 1's
class-AB pair carries 33 to 45 uA against 0.8 to 2.2 uA at idle, so its
current follower crosses unity near 120 MHz with -9.2 to 23.3 degrees over
the corners, and after a full-swing step at the crest the schematic stage 1
oscillates at 100 to 110 MHz (`signoff sim signoff/sulag.toml step
--schematic`, commit d3a99af, a line of 122 mV at tt and 212 mV at ss at its
current-follower input). With stage 1 extracted, as in every other bench, no
stage rings by more than 0.42 mV. The extracted stage 1's margin is not
measured, because the probes are placed by device name.

### Against the plan's budgets

| budget | plan | CI run of 8b78518 (tt unless stated) |
|---|---|---|
| current at 5 mV input | 80 uA | 95.4 uA |
| current at 300 mV input | 92 uA | 108.1 uA (limit 110) |
| input noise at code 6 | 34 uVrms | 48.93 to 49.30 uVrms (49.30 at ss) |
| THD of one stage at 800 mV | -53 dBc | stage 1 drawn -45.9 to -49.7 dBc |
| power-down at ff, 70 C | 20 nA | 8.4 nA (limit 100) |
| whole run | 150 core-minutes | 627 core-minutes of bench runs, 84.9 minutes of wall time for .ci/run with 8 runs side by side |

### Run time

Each ngspice run uses one thread. The times are each bench's runs in the CI
run of 8b78518 on a clean clone (this machine, empty HOME, 8 runs side by
side), from the first file that each run wrote (its deck) to the last. CI
runs the project's own rows at the corner and seeds of each row's extreme
and of every miss; `make sweeps` runs the whole sets (design notes, run time
of the loop bench).

| bench | runs | minutes | slowest run | minutes in signoff/sulag.toml |
|---|---|---|---|---|
| loop | 9 | 163.7 | 20.7 | 56 |
| thresholds | 36 | 98.0 | 3.4 | 7 |
| ready | 9 | 65.5 | 7.6 | 20 |
| thd | 12 | 61.7 | 6.6 | 14 |
| loops | 3 | 53.8 | 25.7 | 52 |
| overload | 12 | 42.0 | 3.9 | 11 |
| edge | 2 | 32.9 | 16.8 | 34 |
| wake | 3 | 18.3 | 6.2 | 14 |
| loops_peak | 3 | 17.1 | 6.0 | 26 |
| common | 5 | 15.6 | 3.4 | 9 |
| stress | 3 | 12.1 | 4.1 | 9 |
| supply | 2 | 10.1 | 5.1 | 11 |
| attack | 2 | 9.6 | 5.0 | 15 |
| fvb | 3 | 5.9 | 2.4 | 5 |
| startup | 3 | 5.0 | 1.7 | 4 |
| step | 1 | 4.8 | 4.8 | 10 |
| flow | 1 | 4.4 | 4.4 | 9 |
| thd_wake | 2 | 3.5 | 1.8 | 4 |
| noise | 3 | 2.6 | 0.9 | 2 |
| pumping | 1 | 0.3 | 0.3 | 1 |
| logic | 1 | under 0.1 | under 0.1 | 2 |
| all benches | 116 | 626.9 | | |

Each bench's minutes are at least twice its slowest run in this run, rounded
up, and were kept where an earlier run was slower (loops_peak: 12.7 minutes
at ss on Sparse 1.3 in the CI run of 7f003a2). The stage1 bench of
signoff/sulag_stage1.toml took up to 1.4 minutes a run (3 in that file). The
whole .ci/run took 84.9 minutes of wall time and 626.9 core-minutes of bench
runs, against 150 (listed as ci_time in signoff/pending). The same benches
took 1.2 to 1.9 times as long as in the CI run of 3fbdaf1 on the same kind
of machine (62.0 minutes, 459.5 core-minutes).

.ci/run measures how many runs the machine can take side by side
(scripts/cores.py: one short spin alone and as many as the machine reports at
once, each timed three times and the least kept) and passes that count to
`signoff run -j`. Every reported core is used while the spins side by side
take at most 1.5 times as long as one alone, since the bench minutes are
twice the slowest run; past that the ratio of the two times scales the count.
On a machine with 2 usable cores the bench runs alone would take about 230
minutes.

## Commands

| command | what it does |
|---|---|
| `make wake` | the wake-up bench at tt: prints its figures and writes build/wake_tt.png, the output envelope of the first wake-up with the gain code and ready |
| `make test` | builds the controller image and the gm/ID tables, then runs the project's tests (pytest). `.ci/run` calls it |
| `make signoff` | `signoff run signoff/sulag.toml`, every bench at every corner and the planted faults (71 minutes with 8 runs side by side in the CI run of e156765) |
| `make gmid` | gm/ID, current density, ft and gm/gds tables of nfet_01v8 and pfet_01v8 at tt, ss and ff in build/gmid |
| `make layout` | draws stage 1 into build/layout/sulag_stage1.gds, prints its area and redraws doc/sulag_stage1_layout.png |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, with its figures |
| `make routed-tb` | the controller bench on the routed netlist at zero delay |
| `make cosim-routed` | the wake-up bench at tt with the routed netlist in the co-simulation image, which is rebuilt from RTL afterwards |
| `make sweeps` | outside CI: the whole sets that CI trims to each own row's worst corner and seeds (ready and overload over 8 seeds, attack and common over 3 seeds at every corner, edge and step at every corner), runs in build/sweeps, log in build/sweeps.log |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges (ss at 1.62 V and 0 C, ff at 1.62 V and 70 C, ss devices with low R and C, ff devices with high R and C), from build/crossings.toml, log in build/crossings.log |

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Python 3 with numpy, pytest, matplotlib, gdstk and the klayout module (for
the layout picture), the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every figure against the locked limits in signoff/sulag.limits.toml,
and the drawn stage 1 (DRC, LVS, extraction and its own bench) against
signoff/sulag_stage1.limits.toml through signoff/sulag_stage1.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## Blocks

Each block is one subcircuit in spice/. The five leaves are listed in
signoff/sulag.toml. The parents sulag_core and sulag_top are included by the
benches.

| block | ports | contents |
|---|---|---|
| sulag_stage1 | inp inn outp outn g0 g20 rst mute en ib vxcm vcm vdd vss | stage 1: mute shunt, R1 = 10 kOhm, current follower, 0/20 dB R2 array, CMFB on the output trims and the input-node sources, voltage follower |
| sulag_stage | inp inn outp outn g0 g10 g20 rst en ib vxcm vdd vss | stages 2 and 3: 32 pF input MIMs, R1 = 50 kOhm, 0/10/20 dB R2 array |
| sulag_detector | inp inn det base discharge en ib vdd vss | AC-coupled full-wave peak detector with each side held against the outputs' midpoint, one peak loop per side, hold capacitor, droop, no-signal replica |
| sulag_comparator | inp inn out en ib vdd vss | continuous-time comparator with hysteresis, used twice |
| sulag_bias | iref en base th_high th_low vcm vxcm ib_s1 ib_s2 ib_s3 ib_det ib_cmph ib_cmpl vdd vss | iref mirror, bias lines, threshold ladder on base, vcm replica, R2 common-mode reference |
| sulag_core | inp inn outp outn vcm iref en, gain lines, mute, rst1 to rst3, discharge, above_high below_low, one supply pin per block, vss | the analog IP |
| sulag_top | inp inn outp outn vcm iref clk rst_n en ready gain_code2 to gain_code0, supplies | core with the co-simulated controller |

Every block has its own supply pin at the core (vdd_stage1, vdd_stage2,
vdd_stage3, vdd_detector, vdd_comparator, vdd_bias), so the supply and
start-up benches can read each block's current. A user ties them together.
Logic levels are vdd and vss.

Stage 1 is drawn in a cell of 307.4 um by 216.4 um (66,526 um2). Its R1
and R2 units (res_high_po_0p35, about 1.8 um each) are interleaved in one
row mirrored about its centre, the sense and replica devices of the current
follower and their cascodes are interleaved with dummies, the batteries and
level shifts sit side by side in one row of MIMs, and the R2 switches and
the mute sit in isolated p-wells over deep n-well. Every port is labelled on
metal 3.

![Stage 1 layout](doc/sulag_stage1_layout.png)

Stage 1's inputs must sit within 10 mV of vcm, which is a replica of the
current follower's input level (0.97 V at tt) built of three of the drawn
input device's 5 um fingers. The IF source's common-mode loop should sense
vcm without loading it, because vcm is a source follower of about 40 kOhm.
A difference between the IF common mode and the input node drives a
common-mode current through the source and R1 (0.9 uA per side at 10 mV),
which stage 1's CMFB takes at the input node for up to 3 uA per side.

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
| ready | out | output inside the window; at strong inputs the code can still step down once after ready rises. High until en falls |
| gain_code[2:0] | out | code held, 0 to 6, usable as a coarse RSSI |

The wake-up runs off (2 cycles after en), bias (10), reset release of stages
1, 2 and 3 (1 each), unmute (1), then code 6 with a discharge pulse and a
3-cycle wait. above_high steps the code down and below_low held for 16 cycles
steps it up. After a step down, and after a step up that changes stage 1
(from code 4 to 5), the discharge is held for 4 cycles instead of 1: a step
down empties the detector from a higher crest, and its divider tap needs the
hold to recover, or the chargers lift det over the new crest; and stage 1's
offset step dies in the couplings before the comparators are believed
again (design notes, second step after a rise from the top of the
window). Each branch change is make-before-break, and a made array has the
lower of its two gains. Between codes 4 and 5, where one stage lowers and the
other raises the gain, the raising stage makes first, then breaks on the edge
where the lowering stage makes, and the code changes on the edge after, so
the gain passes from one code's to the other's without an interim 10 dB under
either. ready rises after 4 cycles with no comparator asserted.

d_cosim takes one input vector and one output vector. ivlng makes the first
node of each bracket the most significant bit, so the A-device lists
`clk rst_n en above_high below_low` and
`bias_en mute fg_reset2 fg_reset1 fg_reset0 s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 discharge ready gain_code2 gain_code1 gain_code0`.
The input adc_bridge has both thresholds at vdd/2, because an unknown level on
clk would count as a second rising edge.

The controller bench (benches/ctrl_tb.sv) drives the comparator inputs from a
script: wake-ups, steps up and down, both comparators at once, en dropped in
every phase and the clock stopped with en low and high. It checks the phase
order, the code map, make-before-break, the order between codes 4 and 5 with
every interim gain within the two codes' gains less a made array's loss, the
persistence and ready, and counts every output bit that is X or Z.
The logic bench (benches/logic.py) runs it in Icarus and prints that count for
logic_reset. Its comparator inputs do not come from the loop model yet, so it
prints no failures figure for logic_bench.

The flow bench (benches/flow.py) takes the controller through the kit's stock
OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, a 5 %
derate, 1 ns of setup uncertainty and a 0.1 ns hold margin, and reads the
routing violations and worst slacks from the flow's metrics. The 1 MHz clock
gives 200 ns to each of the inputs and outputs, so setup slack is large. The
routed netlist passes the controller bench at zero delay (`make routed-tb`)
and can replace the RTL in the co-simulation (`make cosim-routed`), where the
wake bench at tt on e5451a2 gave the RTL's figures (42.07 to 42.82 us, 466.0
to 466.5 mV, against 466.0 to 466.4 mV with the RTL).

| figure | value |
|---|---|
| routing and antenna violations | 0 |
| worst setup slack | 597.1 ns |
| worst hold slack | 0.09 ns |

The figures are from the CI run of e5451a2, where the logic bench counted no
unknown output bit; the hold slack was 0.10 ns before the stage-1 hold went
from 5 to 4 cycles.

A planted logic fault (tests/faults/settled_without_reset.patch) leaves the
settled register out of the sequencer's reset, so ready is unknown after
reset. A run of benches/logic.py on a patched copy counted 33 unknown output
bits, and the CI run of e5451a2 caught the fault through logic_reset.

## Benches

All benches are plain ngspice decks in benches/, run by signoff at tt (1.8 V,
27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C). A
post script (benches/post_*.py, on benches/measure.py) turns each run's
waveforms into `name = value` lines. Every amplitude is the 500 kHz
fundamental over whole periods, in peak differential, with the output DC
printed beside it.

| bench | what it runs | rows |
|---|---|---|
| loop | sulag_top, a wake-up at 300 mV, then 10 dB falls to 0.5 mV and 10 dB rises back to 300 mV, 40 uVrms seeded input noise, 3 mismatch seeds, the output and code changes from ready on through the wake-up | settled_low, settled_high, attack, release, wake_strong, strong_ready_high, strong_ready_steps, loop_thd |
| wake | sulag_top, three wake-ups at 5 mV in one run, at IF phases 0, 45 and 90 degrees against en, with 11 us of power-down between them, input noise | wake_up, function_typical, function |
| common | sulag_top, two wake-ups at 0.5 mV from an IF source whose common-mode loop senses vcm and sits 10 mV above it, then 10 mV below it, input noise; CI runs ff seeds 1 and 2 and ss seeds 1 to 3, make sweeps 3 seeds at every corner | input_cm_low, input_cm_high |
| ready | sulag_top, wake-ups at 5 mV and then 300 mV from an IF source that senses vcm, input noise, 3 mismatch seeds at tt and ss and at ss with 1.98 V (8 in make sweeps), the output and code changes from ready on | ready_low, ready_high, ready_steps, ready_low_supply_high, ready_high_supply_high, ready_steps_supply_high |
| overload | sulag_core woken from power-down at 300 mV with the gain, reset, mute and discharge lines on the controller's timing, code 6 and then steps down to code 2 with the long hold, det - base over th_high - base over the last 6 us of each code, 3 mismatch seeds at every corner and at ss with 1.98 V (8 in make sweeps) | chain_overload_margin, lower_codes_overload_margin and their supply_high rows |
| stress | a command bench (benches/stress.py): every MOSFET of sulag_top through a wake-up at 300 mV, and of sulag_core with the gain lines held at code 6 and 5 mV in, the largest voltage across any two terminals | device_stress |
| edge | sulag_top with 4.2 mV of DC added at the input (three sigma of stage 1's offset), a wake-up at 0.5 mV, 2 dB steps through the high trip at code 6 and the low trips at codes 4 and 0, input noise; CI runs ff and ss, make sweeps every corner | edge_settled_low, edge_settled_high |
| attack | sulag_top, a wake-up at 0.75 mV (1.0 mV at ss), then 10 dB rises that alternate with 1.5 dB rises, so that a plateau sits within 1.5 dB under the high trip before a 10 dB rise, input noise; CI runs ss seeds 1 and 2, make sweeps 3 seeds at every corner | attack_top, attack_top_false_steps |
| thd | sulag_core with the gain lines driven by the bench, every code at 800 mV output, each stage's THD, each code's gain, follower headroom, saturation margins of the cancellation sources and fvb sinks at code 0 | thd, cancel_headroom |
| thd_wake | sulag_core woken from power-down on the controller's bias, reset and mute timing, code 0 and then code 1 for 30 us each at each code's nominal gain for 800 mV, the THD over ten IF periods from 10 us into each code, nominal seed | wake_thd, wake_thd_code0_ff_low, wake_thd_code1_ff_low |
| supply | sulag_top settled at 5 mV, then 300 mV, then en low with the clock stopped, one supply source per block | active_current, pd_current, pd_current_stretch |
| noise | sulag_core at code 6, .noise from 100 kHz to 1 MHz, the largest contributions | noise |
| loops | a command bench (benches/loops.py): sulag_core at every code with each stage's loops opened in turn, .ac by double injection | vf_phase_margin, cf_phase_margin, cmfb_phase_margin |
| loops_peak | a command bench (benches/loops_peak.py): sulag_core at code 0, at idle and with every stage forced by DC to its positive and its negative 800 mV peak, follower loops by double injection | vf_peak_phase_margin, cf_peak_phase_margin |
| step | sulag_core at code 0, the 500 kHz IF switched on at its crest and held there for 400 ns, ringing of each stage; CI runs ss, make sweeps every corner | crest_ringing |
| startup | sulag_core from a supply ramped in 10 us, bias released at 20 us | startup |
| fvb | a command bench (benches/fvb.py): sulag_core woken from power-down with the controller's reset timing, then each fvb generator opened at the gates fvb drives, .ac by double injection with the resets closed and open | fvb_startup, fvb_settled, fvb_phase_margin |
| thresholds | a driven source into the detector, comparators and bias, a slow amplitude ramp, and beside them a stage 3 of its own at 20 dB clipped by 1 V peak differential and read by a second detector, 12 mismatch seeds | threshold_high, threshold_low, threshold_span, clip_margin, overload_margin |
| logic | a command bench (benches/logic.py): the controller bench in Icarus on the RTL, no corners | logic_reset |
| flow | a command bench (benches/flow.py): the stock OpenROAD flow on sky130hd at its slow and fast corners, no analog corners | flow_routed, flow_setup_slack, flow_hold_slack |
| stage1 (signoff/sulag_stage1.toml) | the drawn stage 1 alone, extracted, at 0 and 20 dB at 800 mV output, loaded by a stage 2, 1 kOhm source per side, mute measured before release | stage1_thd, mute_attenuation |

A plateau of the loop counts as settled when ready is high and the code has
not changed over its last 40 us. A plateau that never settles prints a failing
figure, and so does any measure that fails. The THD of each plateau is taken
over the same 40 us, and the project's own row loop_thd holds the worst of
them to -40 dBc, so that the loop never settles with a compressed output.
At the top of the input range (300 mV) the loop must pick code 0, where
code 1 would put the output near 950 mV, so this row is also the figure that
shows the high trip inside the chain's linear range.

The transistors make no noise in a transient, so the loop and wake benches add
a seeded random source in series with the IF. Its 2 MHz samples pass a 1 MHz
RC and give 40 uVrms between 100 kHz and 1 MHz. The benches' clock has tanh-shaped
edges of 2 ns, because the corners of a pulse source are breakpoints that
cost the loop run 40 % of its timepoints. ngspice has no periodic
noise analysis, so the noise figure is an estimate from .noise around the
operating point at code 6. For that operating point the bench ties each
floating gate to its bias through a noiseless 1 GOhm, because .op cannot know
the charge that the resets leave.

The loops bench opens each loop at the terminals that one net feeds into the
loop's sensing devices: the follower input device's source (with its body),
the current-follower input device's source, and the CMFB pair's tap-side
gate. A probe source and a current injection sit at each opening, and two .ac
runs (voltage, then current injection) give the loop gain by Middlebrook's
double-injection formula. The follower loops are opened on both sides and
injected in differential mode. The probes are placed by device name, so this
bench reads the stages from their schematics even where the extracted stage 1
is simulated elsewhere. The floating gates are tied to their biases through a
noiseless 1 GOhm, as in the noise bench.

The thd bench also reads the bias devices that must stay saturated at code 0:
each cancellation follower's current source (its least Vsd over the IF
period, on both sides) and the sink under each stage's fvb. The saturation
voltage is taken as V* = 2 ID/gm of a replica at the top level that carries
the device's current in saturation, because the drawn stage 1 renumbers its
devices and their operating points cannot be read by name. The fvb bench
opens stage 1's generator at the gate of its replica follower (xmfr), and
that of stages 2 and 3 at both gates of the self-cascoded diode, whose drain
stays on fvb. Stage 3 stands for stage 2 in its loop runs. A loop whose gain
stays under unity reads 180 degrees, and the loop gain at 1 kHz is printed
beside each margin.

The class-AB devices carry several times their idle current at the signal
peak, so the loops_peak bench measures the follower loops of every stage at
code 0 again at operating points forced to the positive and the negative
800 mV peak. At a crest the signal's slope is zero and no capacitor carries
current, so a DC operating point with the crest's voltages and resistor
currents stands for it.

- Stage 1 is DC-coupled and takes a DC differential input.
- Stages 2 and 3 take a DC current source across each input MIM, which draws
  the crest current from the upstream follower and pushes it into R1.
- Every floating gate is tied through 1 GOhm to the other plate of its
  capacitor plus the voltage it held at idle, so the batteries and level
  shifts keep their charge while the plates move.

The drives are scaled until each stage's output is 800 mV peak differential,
and the bench prints each stage's output and class-AB currents beside its
margins, with the idle point for comparison. Both sides are injected
together, as in the loops bench, so the two peaks of the symmetric stage read
the same. A one-sided injection also drives the shared bias and common-mode
nodes, and on stage 1 it read a positive loop gain at DC, so it is not used.

The step bench drives sulag_core at code 0 from 0.9 V at the source, which
gives about 0.8 V at stage 1's output behind the 1 kOhm source. The IF is
switched on at its crest in 5 ns and held there for 400 ns. Between 200 and
400 ns after the step, when the outputs have slewed to the crest, the post
script takes a cubic out of each stage's output and current-follower input
and prints the largest spectral line above 30 MHz. A line left there is
ringing that has not died in about 20 periods of the follower loops. The
project's own row crest_ringing holds it under 1 mV.

The thd bench also prints each code's gain error from its nominal 0 to 60 dB,
which the project's own row gain_accuracy holds within 1 dB. Its conditions are
those of the datasheet's gain error row. clip_margin, also
the project's own, is the lower crest of that clipped stage 3 over the high
trip of the same run and seed, at least 1.05. The clipped stage 3 spends about
half of each period at the vdd rail, so its output common mode rises by
0.3 V or more. A second detector reads it, and overload_margin, also the
project's own, is that detector's det - base over th_high - base of the same
run and seed, at least 1.05, so that an overloaded chain trips the high
comparator. The overload bench reads the whole chain the same way after a
wake-up at 300 mV: chain_overload_margin at code 6, where the acquire leaves
it, and lower_codes_overload_margin at codes 5 to 2, each reached by a step
down. At ss, 1.62 V stage 3 clipped by a square slews in a ramp to a crest
of about 50 ns, which the detector holds at about three quarters of a
sine's, so the lower codes read near the trip there (signoff/pending).

## Detector

Each output couples through 0.2 pF onto its input gate, with a matched
0.17 pF to ground, and through another 0.2 pF onto a node that reaches the
tap of the hold divider through 100 kOhm. The tap therefore carries the
outputs' common mode at the ratio at which each gate carries its output, and
at the crest the common mode cancels, so each side is held against the
instantaneous midpoint of outp and outn and not against its own average. One
peak loop per side charges the 5 pF hold capacitor, and the 4.2 MOhm divider
droops it toward base, the output of a loop with no signal, so its offsets
cancel. A rail-clipped output whose common mode has risen by 0.3 V reads at
its differential crest.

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
