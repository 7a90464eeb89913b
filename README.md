# pesclk

pesclk is a clock PLL for the PHY of a DRAM controller. It multiplies a 250 MHz
reference by 14 to 18 into a 3.5 to 4.5 GHz differential clock for the write clock and
strobe timing of DDR5 and LPDDR5X. It is a type-II charge-pump loop around a three-stage
current-starved pseudo-differential ring on ASAP7 FinFETs at 0.7 V, as a pre-layout
design on the kit's predictive BSIM-CMG models.

The PLL shares a tile rail fed by a switched-capacitor converter. The ring is fed by a
PMOS tail whose gate follows the rail through a replica block, with a gain slightly
above one that a 5-bit thermometer code trims, so ripple on the rail does not move the
ring's frequency. A switched sink on the rail injects a known 10 mV step, and the
calibration picks the code at which the frequency stops following it.

```
 ref -> BUFx2 -> pfd --up/dn--> cp --> lf --vctrl--> replica --vb0, vr--> ring --> outbuf --> clkp/clkn
                  ^              ^                     ^    ^              ^            |
                  |       hold, preset, icp      therm[30:0] vddo     band[4:0]        | clk_div
                  +------------- fb <------------ divider <---------------------------+
 bias --> ibias to cp, replica, inject, outbuf           inject --> 5 mA sink on vddo
 vddo: 0.7 V rail behind 2 ohm, 100 pF decap
```

## Results

Every figure below is from the schematic (the blocks' SPICE netlists with 0.15 fF on
every local net), measured by the project's own benches in the `signoff run
signoff/pesclk.toml` of `bash .ci/run` in a fresh clone on 2026-12-20. Nothing here is
from an extracted layout or the doubled-wire-load view, and the model does not exist
yet. The logic's power is not included, since the logic is not built.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| band_low: lowest band at the bottom of the control range | at most 3.3 GHz | 1.84 | 1.41 | 2.31 | osc |
| band_high: highest band at the top of the control range | at least 4.7 GHz | 7.98 | 5.60 | 10.74 | osc |
| band_overlap: least overlap of adjacent bands | at least 1 step | 8.7 | 5.1 | 13.7 | osc |
| pushing_step after trim, worst of three seeds | at most 1.0 GHz/V | 0.76 | 0.95 | 0.51 | push |
| pushing_sine after trim, 20 MHz, worst of three seeds | at most 1.0 GHz/V | 0.32 | 0.44 | 0.24 | push |
| pushing untrimmed (code 0), printed beside it | | 3.76 | 5.23 | 2.98 | push |
| pushing stretch | at most 0.4 GHz/V | missed (0.76) | missed (0.95) | missed (0.51) | push |
| lock_typical and lock_corners, whole transistor loop started in lock (two-run form) | locked | 1 | 1 | 1 | loop |
| reference_spur, control-line ripple over the last 20 cycles times Kvco | at most -35 dBc | -48.0 | -50.9 | -52.4 | loop |
| power, analog blocks in lock from the rail, injector off | at most 20 mW at tt | 3.17 | (2.38) | (4.07) | loop |
| static_phase_error (stretch), reference to fb in lock | at most 30 ps | -19.4 | -12.4 | -7.8 | loop |
| loop_bandwidth, loop_peaking, jitter, cold_start, ramp rows, model_agreement | | not built (model) | | | |
| logic and flow rows | | not built | | | |

The project's own rows, at the same run:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| osc_tune_low, least fall to the lower mark | at least 15% | 24.4 | 16.3 | 34.0 | osc |
| osc_tune_high, least rise to the upper mark | at least 15% | 21.0 | 15.3 | 23.3 | osc |
| osc_band_step_min | at least 2% | 1.95 (missed) | 2.05 | 1.80 (missed) | osc |
| osc_band_step_max | at most 5% | 4.65 | 5.20 (missed) | 3.89 | osc |
| osc_vr_pole | at least 1 GHz | 1.88 | 1.14 | 3.06 | osc |
| osc_ring_power, ring and tail | at most 2 mW at tt | 1.74 | | | osc |
| push_tail_headroom, tail Vsd with the injector on | at least 0.15 V | 0.28 | 0.28 | 0.31 | push |
| push_calibration, cal_fail flags (code picked) | 0 | 0 (10) | 0 (20) | 0 (5) | push |
| pfd_dead_zone, on pumped charge | at most 1 ps | 0.000 | 0.000 | 0.000 | pfd |
| pfd_charge_gain | 50 to 100 uA | 71.4 | 68.1 | 80.7 | pfd |
| pfd_reset_pulse | 20 to 80 ps | 123 (missed) | 175 (missed) | 90 (missed) | pfd |
| pump_current_up and _down at vmid | 50 to 100 uA | 71.2, 71.3 | 67.7, 67.9 | 80.8, 79.7 | pump |
| pump_code_ratio, code 7 over code 0 | 2.5 to 3.0 | 2.73 | 2.71 | 2.75 | pump |
| pump_match, worst of nominal and three seeds | at most 5% | 10.6 (missed) | 8.9 (missed) | 13.0 (missed) | pump |
| pump_compliance_low | at most 0.15 V | 0.202 (missed) | 0.239 (missed) | 0.166 (missed) | pump |
| pump_compliance_high, headroom below the rail | at most 0.15 V | 0.133 | 0.154 (missed) | 0.119 | pump |
| pump_preset, error from vdd/2 | at most 5 mV | 3.5 | 5.5 (missed) | 2.2 | pump |
| pump_hold_droop over 25 us | at most 1 mV | 0.001 | 0.021 | 0.008 | pump |
| pump_hold_rail_step, vctrl move on a 10 mV rail step under hold | at most 0.2 mV | 0.0004 | 0.0018 | 0.0004 | pump |
| divider_ratios, wrong counts over 8 and 14 to 18 at 4 GHz | 0 | 0 | 0 | 0 | divider |
| divider_margin, top count frequency over the ring at band 31 and the top of vctrl | at least 1 | 2.21 | 2.75 | 1.42 | divider |
| outbuf_duty, deviation from 50% | at most 5% | 0.41 | 0.95 | 0.17 | outbuf |

Other figures of the same run: 1 + gds0/gm0 of the tail 1.044, 1.062 and 1.031 (worst
seed), the 20 MHz response's in-phase and quadrature parts -0.29/+0.12, -0.43/+0.13 and
-0.22/+0.09 GHz/V, and Kvco in the band nearest 4 GHz 6.3, 5.0 and 7.5 GHz/V, at tt, ss
and ff. Tuning curves of every band at the three corners are in doc/tuning.png.

## Sign-off

The project needs the `signoff` command, installed on the build machine, which judges
every configuration under signoff/ against the specification's locked rows. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on signoff/pending with its reason. The project writes no check of its
own for what signoff checks.

## Set-up and tests

On a fresh machine of the project's kind (ngspice 45, the ASAP7 kit under $PDK_ROOT and
`signoff` on the path):

| command | what it does |
|---|---|
| `make lock` | runs the closed loop at tt and draws the lock transient, doc/lock_tt.png |
| `make check` | the test command: runs the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | what CI runs: installs the Python packages, runs `make check` and prints signoff/pending |

Python 3.11 with numpy, matplotlib and pytest (requirements.txt) drives the benches.

## Blocks

Each analog block is one hand-written subcircuit under spice/, with the reason for each
size beside the device. spice/pesclk_core.sp wires the nine blocks together and is
included by the loop decks. Every supply pin of the blocks is tied to vddo.

| block | ports | design |
|---|---|---|
| pfd | ref fb up upb dn dnb vdd vss | tristate, two dynamic resettable flip-flops, an AND and a reset delay of about 19 ps (45 ps pulses at tt) |
| cp | up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl vdd vss | current steering, 70 uA at code 4, scaled (4 + code)/8; dummy node held at vctrl by a rail-to-rail buffer; hold parks both currents; preset through a switched pair of 10 kOhm resistors |
| lf | vctrl vss | 2.2 kOhm in series with 52 pF, 1.2 pF shunt |
| ring | vr band4..band0 en outp outn vdd vss | three pseudo-differential stages with cross-coupled pairs on the virtual rail vr, 5-bit binary capacitor bank on each output, 2 pF on vr |
| replica | vctrl therm30..therm0 ibias vb0 vr vddo vss | diode PMOS over a cascode and the vctrl device, 2:1 tail mirror, 31 switched fractional cells, vb0 decoupled to vddo |
| inject | en ibias vddo vss | switched NMOS sink, 5 mA |
| divider | in en p3 p2 p1 p0 ext out vdd vss | four TSPC 2/3 cells, ratio 16 + p, or 8 + p2..p0 with ext high |
| bias | en ibias_cp ibias_rep ibias_inj ibias_buf vdd vss | constant-gm beta multiplier with start-up, 10 uA a branch |
| outbuf | inp inn en ibias clkp clkn clk_div vdd vss | cross-coupled level shifter to the rail, separate drivers for the outputs and the divider |

## Benches

| bench | blocks | what it measures | wall time at tt |
|---|---|---|---|
| osc | ring, replica, bias | all 32 bands at the two marks and vmid: band edges, overlap, tuning, Kvco, band steps, vr pole | 3 min 9 s |
| push | ring, replica, inject, bias | the calibration's five-step sign search at held vctrl over three mismatch seeds, then pushing from a 10 mV rail step and a 10 mVpp 20 MHz sine, untrimmed figure, 1 + gds0/gm0 of the tail | 7 min 34 s |
| pump | cp, lf, bias | currents and code ratio, up/down match and compliance over three mismatch seeds, preset level, hold droop over 25 us and under a 10 mV rail step | 12 min 25 s |
| pfd | pfd, cp, lf, bias | dead zone on the pumped charge, reset pulse and skews at the pump's switch gates | 6 min 25 s |
| divider | divider, outbuf, ring, replica, bias | ratios 8 and 14 to 18, top input frequency against the ring at band 31 and the top of vctrl | 16 min 9 s |
| outbuf | outbuf | duty and swing into a kit INVx4 and 10 fF, power | 28 s |
| loop | all nine | band and Kvco from short ring runs, settling, the whole transistor loop started in lock: lock, spur, power, static phase | about 60 min |

The wall times were taken at tt on a machine running four to ten other simulations,
each ngspice run on one thread. Every bench reads the corner that signoff gives it, and
the pump and push benches loop over three fixed mismatch seeds (15 mV sigma of threshold
on every device) inside one run.

## Closed loop

One reference cycle of the whole transistor loop costs 44 s of CPU at tt with 3.3 ps
steps (53 s at ss, measured in the CI run; about 25 s with the first cut of the pump,
which had half the transistors). Settling from a preset phase error takes 100 cycles or more, well over
30 minutes a corner, so the loop bench uses the specification's two-run form and prints
form = 2:

- short ring runs at the corner find the band whose f(vmid) is nearest 4.0 GHz (N = 16)
  and measure Kvco there, and the pump code is chosen so that Icp times Kvco is nearest
  the plan's 70 uA times 4.8 GHz/V;
- the settling run closes the loop with transistor pfd, cp, lf and bias around a
  behavioural oscillator and divider fitted to those ring runs, for 80 reference cycles
  from fb a quarter period late;
- two short held runs of the whole transistor loop measure its fb period and correct the
  starting vctrl;
- the whole transistor loop then runs 24 reference cycles from the settled state with fb
  40 ps early, and must show 16 ring cycles in every fb period, a first correction of the
  right sign, and the last 20 edges within 50 ps. The spur, power and static phase come
  from those last 20 cycles.

doc/lock_tt.png shows the lock transient at tt from the same CI run: the settling run
on the behavioural oscillator, then the whole transistor loop. At tt the whole bench
took about an hour of wall time on the loaded CI machine, of which the settling run
was 33 minutes.

## Not done yet

The control logic, the real-number model with its fits and noise budget, the OpenROAD
flow of the logic and the doubled-wire-load view are not built. signoff/pending lists
every row, part and fault that is not met or not built, with its reason, and CI prints
it. The rules that the logic must follow, including the cases of the second design
review, are in doc/logic.rst. doc/design_review.rst keeps the review findings with the
run that covers each, and doc/failures.rst the design failures met so far.
