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

The datasheet, doc/datasheet.rst, gives the ports, registers, operating conditions,
results with the run behind each figure, margins, plots and open items for integration.

```
 ref -> BUFx2 -> pfd --up/dn--> cp --> lf --vctrl--> replica --vb0, vr--> ring --> outbuf --> clkp/clkn
                  ^              ^                     ^    ^              ^            |
                  |       hold, preset, icp      therm[30:0] vddo     band[4:0]        | clk_div
                  +------------- fb <------------ divider <---------------------------+
 bias --> ibias to cp, replica, inject, outbuf           inject --> 5 mA sink on vddo
 vddo: 0.7 V rail behind 2 ohm, 100 pF decap
 pesclk_ctrl (reference domain): sequencer, band search, replica calibration, lock
 detector, standby, registers; counts fb through a Gray counter and two flip-flops
```

## Results

The doubled-wire view signs. Every ring and replica net, and the core's vr, vb0, outp
and outn, carries 0.3 fF of wire, while every other local net keeps 0.15 fF. Each
figure below comes from the `signoff run signoff/pesclk.toml` of `bash .ci/run` in a
fresh clone of 84da209 on 2026-12-22, in the doubled-wire view, which ended SIGNOFF OPEN
with every miss on signoff/pending. Every figure outside the loop and model benches is
the same as in the fresh-clone run of a507d8c, from which the tuning and phase noise
plots are drawn. Rows marked model come from the real-number model,
fitted at the corner to short runs of the blocks by the same bench. doc/margins.rst
gives the margins in both views and the crossings from the runs of 2026-12-20, before
the bias and replica change for the jitter row, and was not run again.

| row | limit | tt | ss | ff | from | bench |
|---|---|---|---|---|---|---|
| band_low: lowest band at the bottom of the control range | at most 3.3 GHz | 1.64 | 1.23 | 2.07 | doubled-wire view | osc |
| band_high: highest band at the top of the control range | at least 4.7 GHz | 7.73 | 5.36 | 10.5 | doubled-wire view | osc |
| band_overlap: least overlap of adjacent bands | at least 1 step | 10.2 | 6.49 | 15.6 | doubled-wire view | osc |
| loop_bandwidth, worst of N = 14, 16, 18 | 5 to 20 MHz | 11.2 | 11.9 | 8.99 | model | model |
| loop_peaking, worst of N = 14, 16, 18 | at most 2 dB | 1.12 | 0.88 | 1.85 | model | model |
| jitter, 10 kHz to 100 MHz, estimate from impulse sensitivity and .noise | at most 4 ps rms | 3.25 | 2.68 | 3.17 | model, with noise and sensitivities of the doubled-wire view | noise |
| pushing_step, worse of a rising and a falling step, worst of three seeds | at most 1.0 GHz/V | 0.36 | 0.42 | 0.41 | doubled-wire view | push |
| pushing_sine, 20 MHz, worst of three seeds | at most 1.0 GHz/V | 0.20 | 0.21 | 0.32 | doubled-wire view | push |
| pushing untrimmed (code 0), printed beside it | | 3.65 | 5.76 | 2.52 | doubled-wire view | push |
| pushing stretch, step and sine | at most 0.4 GHz/V | 0.36 | 0.418, missed | 0.407, missed | doubled-wire view | push |
| reference_spur, control-line ripple over the last 20 cycles times Kvco | at most -35 dBc | -68.3 | -60.9 | -55.0 | doubled-wire view | loop |
| ramp_margin, 10 C/ms from either end, worst of N = 14, 16, 18 | at least 50 mV | 164 | 156 | 72.9 | model | model |
| ramp_loss_of_lock | 0 | 0 | 0 | 0 | model | model |
| cold_start, reset release to lock, worst of N = 14, 16, 18 | at most 250 us | 157.2 | 157.2 | 157.2 | model | model |
| power at tt, analog blocks in lock from the rail plus the controller | at most 20 mW | 5.52 (5.42 + 0.097) | | | doubled-wire view, and the synthesised controller at typical Liberty | loop |
| static_phase_error (stretch) | at most 30 ps | 2.1 | -6.7 | 8.7 | doubled-wire view | loop |
| model_agreement, response to a 40 ps phase step | at most 20% | 7.4 | 16.3 | 3.6 | model against the doubled-wire view | loop |
| lock_typical and lock_corners, two-run form | locked | 1 | 1 | 1 | doubled-wire view | loop |
| logic_bench, failed checks of 50 cases | 0 | 0 | | | RTL and model | logic |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL in Icarus | logic |
| flow_violations: routing DRC, antenna, slew, capacitance, fanout | 0 | 0 | | | routed controller | flow |
| flow_setup, worst of slow and fast, 5% derate | at least 0 ns | 0.230 | | | routed controller | flow |
| flow_hold, worst of slow and fast, 5% derate | at least 0 ns | 0.018 | | | routed controller | flow |
| flow_derate | at least 5% | 5 | | | routed controller | flow |

The flow rows sit at tt because the flow bench times its own slow and fast Liberty
corners in one run: setup slack is 0.230 ns at slow and 0.505 ns at fast, hold slack
0.042 and 0.018 ns. The routed controller holds 2310 cells on a 900.8 um2 die and draws
0.175 mW at typical Liberty with both clocks at 250 MHz (flow bench). The power row takes
the controller from its synthesised netlist instead, 0.097 mW, which lacks the clock
tree's 0.074 mW and the wires, because the loop bench no longer runs the whole flow. The
analog blocks draw 4.35 and 6.93 mW at ss and ff (loop bench). Of the jitter at tt, the
tail and replica line gives 2.96 ps, the filter resistor 1.05, the ring 0.79, the pump
0.24, the divider with the detector 0.12, the reference buffer 0.04, and a reference
source stated at -150 dBc/Hz (not simulated) 0.11. The model agreement compares the
transistors with the fitted model that the model bench runs, with its kept rows (Model).
The loop ran at pump code 1 at tt (code 0 before the fitted model took its kept rows),
since the kept rows give the ring's gain at the lock point, and its spur, power and
static phase at tt moved with it.
The project's own rows, at the same runs:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| osc_tune_low, least fall to the lower mark | at least 15% | 27.8 | 20.0 | 37.6 | osc |
| osc_tune_high, least rise to the upper mark | at least 15% | 23.9 | 18.8 | 25.8 | osc |
| osc_band_step_min | at least 2% | missed 1.92 | 2.02 | missed 1.76 | osc |
| osc_band_step_max | at most 5% | 4.58 | missed 5.15 | 3.87 | osc |
| osc_vr_pole | at least 1 GHz | 1.79 | 1.07 | 2.91 | osc |
| osc_ring_power, ring and tail | at most 2 mW at tt | 1.58 | | | osc |
| push_tail_headroom, tail Vsd with the injector on | at least 0.15 V | 0.30 | 0.29 | 0.33 | push |
| push_calibration, cal_fail flags | 0 | 0 | 0 | 0 | push |
| push_held_trim, band and code kept from a calibration at another corner of -20 to 110 C and 0.665 to 0.735 V, blocks as drawn | at most 1.0 GHz/V | missed 5.55 | missed 5.57 | missed 5.20 | push |
| pfd_dead_zone, on pumped charge | at most 1 ps | 0.000 | 0.000 | 0.000 | pfd |
| pfd_charge_gain | 50 to 100 uA | 72.2 | 70.4 | 80.3 | pfd |
| pfd_reset_pulse, with the pump, bias and filter as its loads | 20 to 80 ps | 46.2 | 61.8 | 36.5 | pfd |
| pump_current_up and _down at vmid | 50 to 100 uA | 72.7, 72.4 | 70.2, 70.0 | 82.1, 81.6 | pump |
| pump_code_ratio, code 7 over code 0 | 2.5 to 3.0 | 2.75 | 2.71 | 2.75 | pump |
| pump_match, worst of nominal and three seeds | at most 5% | 3.37 | 4.54 | 4.59 | pump |
| pump_compliance_low | at most 0.15 V | 0.106 | 0.136 | 0.095 | pump |
| pump_compliance_high, headroom below the rail | at most 0.15 V | 0.113 | 0.130 | 0.103 | pump |
| pump_preset, error from vdd/2 | at most 5 mV | missed 5.21 | missed 7.55 | 3.80 | pump |
| pump_hold_droop over 25 us | at most 1 mV | 0.0025 | 0.029 | 0.005 | pump |
| pump_hold_rail_step, vctrl move on a 10 mV rail step under hold | at most 0.2 mV | 0.0006 | 0.0017 | 0.0007 | pump |
| divider_ratios, wrong counts over 8 and 14 to 18 at 4 GHz | 0 | 0 | 0 | 0 | divider |
| divider_margin, top count frequency over the ring at band 31 and the top of vctrl | at least 1 | 1.96 | 2.79 | 1.44 | divider |
| outbuf_duty, deviation from 50% | at most 5% | 0.41 | 0.95 | 0.17 | outbuf |
| model_fitted_step, the model bench's fitted model against the whole transistor loop on a 40 ps phase step | at most 20% | 7.39 | 16.3 | 3.64 | loop |
| model_ring_lock, the fitted ring's lock point against the transistor ring's at the loop's band and trim, worst of the corner's temperature, -20 and 110 C | at most 10 mV | 0.15 | 0.15 | 0.16 | loop |
| model_ring_gain, the same for the ring's gain | at most 20% | 2.6 | 3.2 | 1.3 | loop |

Other figures of the same CI run: the code step of the replica is 0.44, 0.44 and 0.52
GHz/V a code at tt, ss and ff (push bench, worst seed). The band and trim that the
controller picks in the model at N = 16, with the pump code that the bench writes to ICP
for the fitted Kvco, are band 19, trim 9, code 1 at tt, band 30, trim 17, code 1 at ss,
and band 1, trim 5, code 0 at ff. The controller itself leaves ICP at its reset value
(code 4) until it is written. Tuning curves of every band at the three corners are in
doc/tuning.png, the phase noise by source at tt in doc/phase_noise.png, and the routed
controller in doc/layout_ctrl.png.

Standby in the model: relock from the kept codes takes 8.2 us at every corner, also
after a move across the whole temperature range in standby, since the kept band still
reaches N times 250 MHz. The fallback band search is shown on a parameter set whose
ring moves 1.47 times per 60 C, where the kept band can no longer lock: the controller
times out after 20 us, searches again and locks 41.0 us after the exit (model bench of
the same CI run, and the logic bench's standby_fallback case at tt, ss and ff).

## Controller

pesclk_ctrl (rtl/, synthesisable SystemVerilog, one module a file) runs on the
reference. After reset it waits 2 us for the bias, searches the band with vctrl preset
to vdd/2, calibrates the replica with the divider at 8, searches the band again at the
final trim code and lets the loop acquire. A lock detector over 256-cycle windows
raises lock after four windows within one count and a signed running sum of the count
errors under two, and raises loss of lock only in the locked state. Standby for DRAM
self-refresh keeps band, trim and pump codes and relocks from them, with a full band
search when no lock follows within 20 us. doc/logic.rst has the states, the register
map and the timing of each step. The RTL is clean under `verilator --lint-only -Wall`
and compiles in Icarus (`make lint`).

## Model

The real-number model (model/) wraps the real controller in SystemVerilog models of
the analog blocks: the detector and pump with their fitted current tables, the filter
solved exactly between events, the ring from a table of band, vctrl and temperature
with the trim's shift and the pushing at each code, the rail behind 2 ohm with the
injector, and the divider with its latency and its top frequency. It runs in Verilator
and, for a short case, in Icarus, with assertions on the invariants (vctrl inside the
rails, codes in range, no loss of lock outside the locked state, never the preset with
the injector, the pump held whenever the preset is on). The pump must be held while
the preset pair sets vctrl, since the detector runs during the band search, so hold and
preset are asserted together by design.

The model bench fits the blocks at its corner from short ngspice runs (model/fit.py):
the ring table over band, vctrl and temperature at trim 16, the trim codes' ratios and
pushing, the pump, detector and divider. The controller in the model then cold-starts at
N = 14, 16 and 18 from the corner's temperature and from both ends of -20 to 110 C, and
each band and trim code that it keeps gets a kept row: ring runs at that band and code
at each table temperature, over the control range with its lock point and a point 50 mV
either side. The cold starts run again until every code they keep has its row
(model/run.py, fitted). The model's ring runs on a kept row wherever its band and code
have one, and on the table elsewhere, during the band search and calibration. The model
bench then runs the model: bandwidth and peaking from the response to a reference phase
step, cold start, and the 10 C/ms ramps from either end of -20 to 110 C with the band
chosen at the start, each the worst of N = 14, 16 and 18, and fails when a step or ramp
runs at codes without a kept row. The loop bench makes the same fitted set with the same
runs, takes the band and trim that the controller picks in it from a cold start at
N = 16 and the pump code nearest the planned loop gain for its Kvco (written to ICP, as
an integrator would), runs the whole transistor loop at those codes, and compares the
model's response to the same 40 ps phase step with the transistors'. Its own ring runs
at that band and trim, at the corner's temperature and at both ends of the range, judge
the fitted ring's lock point and gain there (the project rows model_ring_lock and
model_ring_gain). The model's calibration reads the trim codes' pushing at the corner's
temperature only, so a cold start at either end of the range keeps the corner's trim
code.

The noise bench runs the budget (benches/noise.py, model/noise.py) at its corner. Short
ring runs find the lock point, the band nearest N times 250 MHz at vmid and the vctrl
that brings it there. For one node of each ring stage, 24 small charge kicks in one
transient at 100 steps a cycle give the ring's impulse sensitivity. .noise on the
sparse solver at 12 frozen points of the cycle gives the device noise into each node.
The tail and replica line is their noise current into vr times the ring's measured
gain from vr current. The pump with its bias, the filter resistor, the divider with
the detector and the reference buffer each come from .noise at their own bias points,
the edges over their slopes. The loop with the filter read from the netlist shapes each
source, and the jitter is integrated from 10 kHz to 100 MHz. It is an estimate from
simulated sensitivities and device noise, since ngspice has no periodic noise analysis,
and the bench says so.

## Sign-off

The project needs the `signoff` command, installed on the build machine, which judges
every configuration under signoff/ against the specification's locked rows. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on signoff/pending with its reason. The project writes no check of its
own for what signoff checks.

## Set-up and tests

On a fresh machine of the project's kind (ngspice 45, Verilator 5, Icarus Verilog 13,
the ASAP7 kit under $PDK_ROOT and `signoff` on the path):

| command | what it does |
|---|---|
| `make lock` | runs the closed loop at tt and draws the lock transient, doc/lock_tt.png |
| `make lint` | Verilator's -Wall lint and an Icarus elaboration of the controller |
| `make check` | the test command: lint, the unit tests of the measurement and fit code, then `signoff run` on every configuration in signoff/ |
| `make margins` | the whole sign-off again in the schematic view (`-D cwire_rr=0.15f`), then doc/margins.rst from both views and the crossings |
| `make crossings` | each block's shortest bench at the four crossings, outside CI (build/crossings/summary.csv) |
| `make flow` | the controller through the kit's stock OpenROAD flow (flow/run.sh) into build/flow, and doc/layout_ctrl.png |
| `make noise` | the noise budget alone at tt into build/noise/tt, and doc/phase_noise.png |
| `bash .ci/run` | what CI runs: installs the Python packages, runs `make check` and prints signoff/pending |

Python 3.11 with numpy, matplotlib and pytest (requirements.txt) drives the benches.

## Blocks

Each analog block is one hand-written subcircuit under spice/, with the reason for each
size beside the device. spice/pesclk_core.sp wires the nine blocks together and is
included by the loop decks. Every supply pin of the blocks is tied to vddo.

| block | ports | design |
|---|---|---|
| pfd | ref fb up upb dn dnb vdd vss | tristate, two dynamic resettable flip-flops, an AND and a reset delay of about 19 ps (45 ps pulses at tt) |
| cp | up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl vdd vss | current steering, 70 uA at code 4, scaled (4 + code)/8; degenerated low-density source and sink units (48 and 96 fins a unit), the source following the sink through a replica loop; dummy node held at vctrl by a rail-to-rail buffer; hold parks both currents; preset through a switched pair of 10 kOhm resistors |
| lf | vctrl vss | 2.2 kOhm in series with 52 pF, 1.2 pF shunt |
| ring | vr band4..band0 en outp outn vdd vss | three pseudo-differential stages with cross-coupled pairs on the virtual rail vr, 5-bit binary capacitor bank on each output, 2 pF on vr |
| replica | vctrl therm30..therm0 ibias vb0 vr vddo vss | 160 uA reference, diode PMOS over a cascode and the vctrl device, 2:1 tail mirror, 31 switched fractional cells each on a 2 kOhm source resistor, vb0 decoupled to vddo |
| inject | en ibias vddo vss | switched NMOS sink, 5 mA |
| divider | in en p3 p2 p1 p0 ext out vdd vss | four TSPC 2/3 cells, ratio 16 + p, or 8 + p2..p0 with ext high |
| bias | en ibias_cp ibias_rep ibias_inj ibias_buf vdd vss | constant-gm beta multiplier with start-up, about 1.25 mA a branch for low noise; 10 uA to the pump, injector and buffer, 160 uA to the replica |
| outbuf | inp inn en ibias clkp clkn clk_div vdd vss | cross-coupled level shifter to the rail, separate drivers for the outputs and the divider |

## Benches

| bench | blocks | what it measures | CPU / wall minutes at tt, ss, ff |
|---|---|---|---|
| osc | ring, replica, bias | all 32 bands at the two marks and vmid: band edges, overlap, tuning, Kvco, band steps, vr pole | 2.9 / 3.6, 2.8 / 3.5, 3.2 / 3.9 |
| push | ring, replica, inject, bias | the calibration's five-step sign search at held vctrl over three mismatch seeds, then pushing from a rising and a falling 10 mV rail step and a 10 mVpp 20 MHz sine, untrimmed figure, code step, 1 + gds0/gm0 of the tail; and the blocks as drawn calibrated at each corner of -20 to 110 C and 0.665 to 0.735 V, their band and code read with a rising step at the other three | 10.5 / 12.6, 10.0 / 11.3, 11.2 / 11.0 |
| pump | cp, lf, bias | currents and code ratio, up/down match and compliance over three mismatch seeds, preset level, hold droop over 25 us and under a 10 mV rail step | 2.7 / 2.6, 2.9 / 2.9, 2.8 / 2.7 |
| pfd | pfd, cp, lf, bias | dead zone on the pumped charge, reset pulse and skews at the pump's switch gates | 0.8 / 0.8, 0.9 / 0.9, 0.9 / 0.9 |
| divider | divider, outbuf, ring, replica, bias | ratios 8 and 14 to 18, top input frequency, and a short ring run at band 31 and the top of vctrl for the margin | 6.4 / 7.0, 5.6 / 5.6, 6.8 / 5.7 |
| outbuf | outbuf | duty and swing into a kit INVx4 and 10 fF, power | 0.3 / 0.4, 0.3 / 0.4, 0.3 / 0.5 |
| model | all nine | fits of every block at the corner, cold starts and ring runs for the kept rows at every band and trim that the controller keeps, then bandwidth, peaking, cold start, ramps and standby in the model | 6.4 / 3.8, 6.1 / 3.7, 6.9 / 4.9 |
| noise | pfd, cp, lf, ring, replica, divider, bias, outbuf | lock point from ring runs, the ring's impulse sensitivity, .noise at frozen points of the ring, the pump, the filter resistor and the driven edges, the jitter by source | 4.4 / 9.0, 4.4 / 9.0, 5.5 / 7.5 |
| loop | all nine | the model bench's fitted set and the controller's codes in it, ring runs at those codes at the corner's temperature and both ends of the range against the fitted ring, settling, the whole transistor loop started in lock, the model's response against it, and at tt the controller's synthesised power | 16.1 / 12.8, 13.7 / 11.5, 18.6 / 15.6 |
| logic | RTL and model | 50 self-checking cases at the tt, ss and ff parameter sets, one in Icarus, and the Icarus reset test | 0.9 / 1.0, once |
| flow | RTL | the controller through the kit's stock stages in two OpenROAD sessions up to the routed layout and its parasitics (flow/run.sh, flow/layout.tcl), then its own timing of the routed layout at the slow and fast Liberty corners with a 5% derate, violations, area, cells and power | 5.9 / 4.1, once |

Each bench prints its own CPU seconds, its child processes included, and its wall
seconds (cpu_s and wall_s). The figures above come from the CI run named under Results,
with signoff's eight jobs side by side, each ngspice run on one thread, the fit eight
at a time, the model's cases four, the other benches two or three, and the flow on eight
threads with jemalloc. Every bench but osc, model, loop and pfd runs under nice 5, so
that each loop corner's one chain of runs in sequence keeps a core, and the model's
Verilator builds go through ccache, which CI starts empty under build/. Every bench's
time-out is at least twice its wall time there. The specification phase took 21.0
minutes and the faults 5.0 minutes. make check took 26.1 minutes and 190.5 CPU-minutes
(printed at the end of the CI log), within the project's 45 minutes and 330 CPU-minutes
and its aim of 30 and 240; the fresh-clone CI run of 9824d39, before the fitted model
took its kept rows, took 20.3 and 153.5. The kept rows cost the model bench 10 to 15
ring runs a corner, and the loop bench as many, with six more for the table's other
temperatures and three to six at the ends of the range. This machine's speed moves by a factor of about two within a run,
so CPU-minutes stand for the run that gave them (doc/failures.rst, CI time, third
round). The pump and push benches loop over three
fixed mismatch seeds (15 mV sigma of threshold on one fin, 15 mV/sqrt(n) on a device of
n fins in all) inside one run.

The faults of signoff/pesclk.toml, each a patch applied to a copy: the pump's output
mirror at four times its size (caught by loop_bandwidth in the model bench: 41.2 to
58.7 MHz), the clkn driver's pull-up at the divider driver's size (caught by
outbuf_duty: 7.7 to 19.0%), the calibration's decision sign inverted (caught by
logic_bench: 62 failed checks) and the SDC periods written in ns where the platform
takes ps (caught by flow_setup: -1.678 ns). These figures are from the fault runs of
the same CI run. The phase detector without its reset delay is not caught and stands on
signoff/pending.

## Closed loop

One reference cycle of the whole transistor loop costs 25.4 to 32.1 s of CPU locked
in the CI run, on a loaded machine, after the pump's one-fin devices were merged.
Settling from a preset phase error takes well over 100 cycles, more than 30 minutes a
corner, so the loop bench uses the specification's two-run form and prints form = 2:

- the model bench's fitted set is made at the corner with its kept rows, while the
  model's builds and at tt the controller's synthesised power run beside it; the
  controller in the model picks the band and trim from a cold start at N = 16, and the
  pump code is the one nearest the planned loop gain for the fitted Kvco;
- ring runs at that band and trim at the other ends of -20 to 110 C find where the
  transistor ring reaches N times 250 MHz there, to judge the fitted ring;
- short ring runs at that band and trim, with the rails ramped from zero as in the
  whole loop, give Kvco and the line through the lock point;
- the settling run closes the loop with transistor pfd, cp, lf and bias around a
  behavioural oscillator and divider fitted to those ring runs, for 120 reference
  cycles from fb a quarter period late. Guard capacitors hold its step to a few ps at
  each ref and fb edge, and it grows to 97 ps (61 ps at ff) between them;
- two short held runs of the whole transistor loop measure its fb period and correct the
  starting vctrl, less the dip that the rails' rise leaves on vctrl;
- the whole transistor loop then runs 24 reference cycles from the settled state with fb
  40 ps early, and must show 16 ring cycles in every fb period, a first correction of the
  right sign, and the last 20 edges within 50 ps. The spur, power and static phase come
  from those last 20 cycles;
- the fitted model, the one that the model bench runs, starts from the transistors'
  vctrl, filter state and lead, and its phase error over the same edges is compared
  with the transistors', each taken from its own settled offset;
- at tt the power row adds the controller's power at typical Liberty, estimated from
  its synthesised netlist, to the analog blocks' power from the rail.

doc/lock_tt.png shows the lock transient at tt from the same CI run: the settling run
on the behavioural oscillator, then the whole transistor loop.

## Not done yet

The band steps miss the project's 2 to 5% (1.92% at tt and 1.76% at ff, 5.15% at ss),
because no linear bank of 31 equal units can hold them. A bank whose steps grow with
the code is the fix, not built (doc/failures.rst, Ring and replica). The pump's preset
level misses its 5 mV at tt and ss (5.21 and 7.55 mV) since the bias core was raised to
about 1.25 mA a branch for the jitter row, and the rail that this current drops moves
the preset. The stretch pushing row misses at ss and ff (0.418 and 0.407 GHz/V against
0.4). The model's calibration reads the trim codes' pushing at the corner's temperature
only, so a cold start at the other end of -20 to 110 C keeps the corner's trim code,
where the transistors' calibration would move it. Pushing after trim holds only at the
calibration's own temperature and supply:
with the code kept and the part moved to another corner of -20 to 110 C and 0.665 to
0.735 V it reaches 5.55, 5.57 and 5.20 GHz/V at tt, ss and ff (push_held_trim, signoff
sim of 2026-12-22); three attempts at a mend failed (Design failures, Ring and
replica). The detector without its reset delay is still not caught, because on this kit it
still works. The crossings and the schematic view of the margin table were run before
the bias and replica change and not again. The fresh-clone CI run of 84da209 took 26.1
minutes and 190.5 CPU-minutes for make check, within the project's 45 minutes and 330
CPU-minutes and its aim of 30 and 240.
signoff/pending lists every row, part and fault that is not met or not built, with its
reason, and CI prints it. doc/design_review.rst keeps the review findings with the run
that covers each, and doc/failures.rst the design failures met so far.
