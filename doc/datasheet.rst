pesclk clock PLL datasheet
==========================

pesclk is a clock PLL for the PHY of a DRAM controller. It multiplies a 250 MHz
reference by N = 14 to 18 into a differential clock of 3.5 to 4.5 GHz for the write
clock and strobe timing of DDR5 and LPDDR5X. The loop is a type-II charge pump around a
three-stage current-starved pseudo-differential ring on ASAP7 FinFETs at 0.7 V. It is a
pre-layout design, simulated in ngspice 45 on the kit's predictive BSIM-CMG models.

The PLL shares a tile rail fed by a switched-capacitor converter. The ring draws its
current through a PMOS tail whose gate follows the rail through a replica block. The
replica's gain sits slightly above one and is trimmed by a 5-bit thermometer code, so
ripple on the rail does not move the ring's frequency. At start-up a switched sink steps
the rail by 10 mV, and the calibration picks the code at which the frequency stops
following the step. Pushing after trim holds only at the temperature and supply of that
calibration: with the code kept and the part moved to another corner of -20 to 110 C
and 0.665 to 0.735 V, pushing reaches 5.55, 5.57 and 5.20 GHz/V at tt, ss and ff
against the 1.0 GHz/V of the specification (push bench, blocks as drawn, doubled-wire
view, 2026-12-22). A 5-bit capacitor bank sets the band, and the control voltage tunes
within it.

The IP consists of the analog core (pesclk_core, nine hand-written SPICE blocks) and the
controller (pesclk_ctrl, synthesisable SystemVerilog clocked by the reference).

Block diagram
-------------

::

                                                   vddo, tail gate vb0 follows it
                                                   |
                                                   v
    ref --> pfd --up/dn--> cp --> lf --vctrl--> replica --vr--> ring --outp/outn--> outbuf --> clkp, clkn
             ^             ^                       ^              ^                     |
             |             |                       |              |                     | clk_div
             |             |                       |              |                     v
             +-------------|-------- fb -----------|--------------|---------+------- divider
                           |                       |              |         |           ^
                     hold, preset,            therm[30:0]     band[4:0]     | fb   p[3:0], ext
                       icp[2:0]                    |              |         v           |
       +-------------------+-----------------------+--------------+---------+-----------+---+
       | pesclk_ctrl (reference domain): sequencer, band search, replica calibration,       |
       | lock detector, standby and registers                                               |
       +---------+-----------------------------------------+--------------------------------+
                 | en                                      | inject_en
                 v                                         v
    bias --> ibias to cp, replica, inject, outbuf        inject --> 5 mA sink on vddo

The enable en also turns on the ring, the output buffer and the divider. Every block is
supplied from vddo. Inside the replica the tail's gate vb0 follows vddo, and the tail's
drain is the ring's virtual rail vr. The divider output fb is both the detector's
feedback input and the clock of the controller's edge counter. The controller also takes
rst_n and the register port, and drives rdata and the flags lock, lol, cal_fail and
cfg_err.

Analog core ports
-----------------

The control inputs are static levels from the controller's flip-flops, from 0 to the
rail, and change only on reference edges.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 20 44

   * - port
     - direction
     - width
     - domain
     - meaning
   * - ref
     - in
     - 1
     - reference
     - 250 MHz reference into the phase detector, rail to rail
   * - en
     - in
     - 1
     - reference, static
     - bias, ring, output buffer and divider on
   * - hold
     - in
     - 1
     - reference, static
     - both pump currents parked on the dummy node
   * - preset
     - in
     - 1
     - reference, static
     - vctrl set to vdd/2 through the pump's pair of 10 kOhm resistors, only with hold
   * - icp2 to icp0
     - in
     - 3
     - reference, static
     - pump current code, 70 uA at code 4, scaled by (4 + code)/8
   * - band4 to band0
     - in
     - 5
     - reference, static
     - band code of the ring's capacitor bank, frequency rises with the code
   * - therm30 to therm0
     - in
     - 31
     - reference, static
     - replica cells, therm k high when the trim code is above k
   * - p3 to p0
     - in
     - 4
     - reference, static
     - divider program, ratio 16 + p with ext low
   * - ext
     - in
     - 1
     - reference, static
     - extended range, ratio 8 + p2..p0 with ext high
   * - inject_en
     - in
     - 1
     - reference, static
     - 5 mA sink on vddo, used by the calibration only
   * - clkp, clkn
     - out
     - 2
     - output, N times 250 MHz
     - differential clock, restored to the rail
   * - fb
     - out
     - 1
     - output, 250 MHz in lock
     - divider output, to the controller's fb input
   * - vddo
     - supply
     - 1
     - \-
     - rail of every block, 0.7 V
   * - vss
     - ground
     - 1
     - \-
     - reference of every level

The loop bench loads fb with a kit BUFx2, the root of the controller's counter clock.
The model runs the controller's RTL around models of the blocks, and the loop bench
drives the core's controls from sources.

Controller ports
----------------

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 20 44

   * - port
     - direction
     - width
     - domain
     - meaning
   * - clk
     - in
     - 1
     - reference
     - the 250 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, active low, released inside through two flip-flops
   * - fb
     - in
     - 1
     - divider
     - divider output, clocks the Gray edge counter (up to 1.31 GHz at ratio 8, band 31 at ff)
   * - addr
     - in
     - 4
     - reference
     - register address
   * - wdata
     - in
     - 8
     - reference
     - register write data
   * - we
     - in
     - 1
     - reference
     - write enable, taken on the reference edge
   * - rdata
     - out
     - 8
     - reference
     - register read data, one cycle after addr
   * - en
     - out
     - 1
     - reference
     - bias, ring, output buffer and divider on
   * - hold
     - out
     - 1
     - reference
     - pump held
   * - preset
     - out
     - 1
     - reference
     - vctrl preset to vdd/2, never without hold and never with inject_en
   * - icp
     - out
     - 3
     - reference
     - pump current code, from the ICP register
   * - band
     - out
     - 5
     - reference
     - band code
   * - therm
     - out
     - 31
     - reference
     - thermometer lines of the trim code
   * - p
     - out
     - 4
     - reference
     - divider program
   * - ext
     - out
     - 1
     - reference
     - divider extended range, high for ratios 14 and 15 and for 8 during calibration
   * - inject_en
     - out
     - 1
     - reference
     - rail injector on
   * - lock
     - out
     - 1
     - reference
     - loop locked
   * - lol
     - out
     - 1
     - reference
     - loss of lock, raised only from the locked state, held until cleared
   * - cal_fail
     - out
     - 1
     - reference
     - replica calibration ended outside its range
   * - cfg_err
     - out
     - 1
     - reference
     - a DIV write outside 14 to 18 was refused

The controls to the analog core come straight from flip-flops on the reference clock,
so they do not glitch. The register port is synchronous to the reference, so a host in another
clock domain must bring its writes across.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 8 54

   * - address
     - name
     - access
     - reset
     - fields
   * - 0
     - CTRL
     - read, write
     - 0x01
     - bit 0 enable, bit 1 standby, bit 2 restart (write 1, reads 0)
   * - 1
     - DIV
     - read, write
     - 16
     - bits 4 to 0, divide ratio 14 to 18
   * - 2
     - BAND
     - read
     - 16
     - bits 4 to 0, band code in use
   * - 3
     - TRIM
     - read
     - 16
     - bits 4 to 0, trim code in use
   * - 4
     - ICP
     - read, write
     - 4
     - bits 2 to 0, pump current code, applied at once
   * - 5
     - STATUS
     - read, write 1 to clear
     - 0x00
     - bit 0 lock, bit 1 lol, bit 2 cal_fail, bit 3 cfg_err, bits 7 to 4 sequencer state
   * - 6
     - CALDELTA
     - read
     - 0
     - last calibration decision value, signed, saturated to 8 bits
   * - 7
     - BANDCNT
     - read
     - 0
     - last band-search count minus 256, signed, saturated to 8 bits

Addresses 8 to 15 read 0 and ignore writes. Note that a CTRL write rewrites the enable
and standby bits too, so a restart is written as 0x05. A DIV write outside 14 to 18 is
refused and sets cfg_err. Every accepted DIV write runs the band search at the new ratio
before the loop acquires again, and lock falls without raising lol. Writing 1 to STATUS
bit 1 or bit 3 clears lol or cfg_err. The sequencer states in STATUS bits 7 to 4 are 0
OFF, 1 BIAS, 2 BAND, 3 CAL, 4 RELOCK, 5 ACQ, 6 LOCKED and 7 STANDBY.

The controller does not choose the pump code. ICP resets to code 4, and no loop figure
below was taken there. The model and loop benches run the code whose current times the
ring's gain at the lock point lies nearest 70 uA times 4.8 GHz/V. In the CI run of
the fresh-clone CI run of 84da209 on 2026-12-22 that was code 1 at tt and ss and code 0 at ff, at N = 16. The ring's measured
gain is 6 to 10 GHz/V (Design failures, Closed loop).

Operating conditions
--------------------

The results below hold for the conditions that the benches apply.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - condition
   * - supply
     - 0.7 V with a tolerance of 5% (0.665 to 0.735 V), fed to vddo through 2 Ohm
       with 100 pF of decoupling on vddo, both spread with the passives
   * - temperature
     - -20 to 110 C
   * - reference
     - 250 MHz from 0 to vdd with 25 ps edges (10 to 90%), from a 50 Ohm source through
       a kit buffer (BUFx2_ASAP7_75t_R) into ref
   * - divide ratio
     - 14 to 18 (3.5 to 4.5 GHz)
   * - output load
     - each of clkp and clkn drives a kit inverter input (INVx4_ASAP7_75t_R) and 10 fF
   * - passives
     - ideal resistors and capacitors, 20% low at ff and 20% high at ss
   * - wire load
     - 0.15 fF on every local net, and 0.3 fF on every ring and replica net and on the
       core's vr, vb0, outp and outn in the signed view

The decoupling and the 2 Ohm feed are not part of pesclk_core, so the tile must provide
them. The calibration reads the frequency change on the step that the injector's 5 mA
makes across the feed, which is 10 mV at 2 Ohm. A stiffer rail gives a smaller step and
fewer counts for each decision.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - tt
     - tt
     - 0.70 V
     - 25 C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 110 C
     - 1.2 times
   * - ff
     - ff
     - 0.735 V
     - -20 C
     - 0.8 times

The blocks' shortest benches also ran at four crossings outside CI. These are ss at
-20 C, ff at 0.665 V and 110 C, ss with the passives 20% low, and ff with the passives
20% high. They ran on 2026-12-20, before the bias and replica change for the jitter
row, and not again.

Start-up and standby
--------------------

CTRL resets with enable set, so the start-up begins when rst_n is released. The
controller then runs these steps:

- it waits 2 us for the bias with vctrl preset to vdd/2 and the pump held,
- it searches the band at vdd/2 over about 12.8 us,
- it calibrates the replica with the divider at 8 and vctrl held, five steps of three
  count windows each (125.4 us, and 25.1 us more when the search ends at code 0),
- it searches the band again at the final trim code,
- it releases the preset and the hold, and raises lock after four good windows of 256
  cycles.

The earliest lock comes 157 us after reset, and the control logic notes give the cycles
of each step (Control logic, Start-up). The model reads 157.2 us from reset release to
the lock flag at every corner, the worst of N = 14, 16 and 18. When no lock
follows within 20 us of the release, the controller presets vctrl and searches the band
again. A calibration that ends at code 31, or at code 0 with the gain still too large,
sets cal_fail and the start-up goes on with the code found.

Standby is meant for DRAM self-refresh. Setting the CTRL standby bit turns off the ring,
divider, output buffer and pump, and keeps the band, trim and pump codes. On exit the
controller waits for the bias, presets vctrl for 512 cycles and relocks from the kept
codes. In the model this takes 8.2 us at every corner, also after a move across the
whole temperature range in standby. When no lock follows within 20 us, a full band
search runs. On a parameter set whose ring moves 1.47 times per 60 C, where the kept
band can no longer lock, the loop locks 41.0 us after the exit (model bench of the
fresh-clone CI run of 84da209 on 2026-12-22).

Results
-------

Every figure below comes from the fresh-clone CI run of 84da209 on 2026-12-22. That run
ended SIGNOFF OPEN, with every miss on the pending list (signoff/pending), and gave every
figure outside the loop and model benches as the fresh-clone CI run of a507d8c on
2026-12-21 did. make check took 26.1 minutes and 190.5 CPU-minutes on an 8-core
machine (README, Benches). We sign the
doubled-wire view, which is the transistor schematic with the wire load of the ring and
replica nets doubled in place of a layout, since no analog block is drawn on this kit.
The source column names one of these:

- doubled-wire view, a transistor bench in the signed view
- model, the real-number model fitted at the corner to short ngspice runs of the blocks
  in the doubled-wire view, with ring runs at each band and trim code that its controller
  keeps from cold starts at N = 14, 16 and 18; at the loop's band and trim its lock point
  lies within 0.16 mV of the transistor ring's and its gain within 3.2%, at the corner's
  temperature and both ends of -20 to 110 C (loop bench, project rows model_ring_lock and
  model_ring_gain)
- RTL, the controller's SystemVerilog in Verilator or Icarus
- routed controller, the report of the controller's flow
- synthesised controller, the controller's netlist from the flow's synthesis alone,
  without clock tree and wires

A dash marks a corner at which the specification gives no limit. The schematic view's
figures are in the margin table.

.. list-table:: Rows of the specification, fresh-clone CI run of 84da209 on 2026-12-22 (bash .ci/run, signoff run signoff/pesclk.toml)
   :header-rows: 1
   :widths: 26 14 9 9 9 8 25

   * - row
     - limit
     - tt
     - ss
     - ff
     - bench
     - source
   * - band_low, lowest band at the bottom of the control range (GHz)
     - at most 3.3
     - 1.64
     - 1.23
     - 2.07
     - osc
     - doubled-wire view
   * - band_high, highest band at the top of the control range (GHz)
     - at least 4.7
     - 7.73
     - 5.36
     - 10.5
     - osc
     - doubled-wire view
   * - band_overlap, least overlap of adjacent bands (band steps)
     - at least 1
     - 10.2
     - 6.49
     - 15.6
     - osc
     - doubled-wire view
   * - loop_bandwidth, worst of N = 14, 16, 18 (MHz)
     - 5 to 20
     - 11.2
     - 11.9
     - 8.99
     - model
     - model
   * - loop_peaking, worst of N = 14, 16, 18 (dB)
     - at most 2
     - 1.12
     - 0.880
     - 1.85
     - model
     - model
   * - jitter, integrated 10 kHz to 100 MHz (ps rms)
     - at most 4
     - 3.25
     - 2.68
     - 3.17
     - noise
     - model estimate from .noise and impulse sensitivity in the doubled-wire view
   * - pushing_step, worse of a rising and a falling 10 mV step, worst of three seeds, at the calibration's own temperature and supply (GHz/V)
     - at most 1.0
     - 0.360
     - 0.418
     - 0.407
     - push
     - doubled-wire view
   * - pushing_sine, 10 mVpp at 20 MHz, worst of three seeds, at the calibration's own temperature and supply (GHz/V)
     - at most 1.0
     - 0.20
     - 0.215
     - 0.315
     - push
     - doubled-wire view
   * - pushing_untrimmed, code 0, printed beside the trimmed figure (GHz/V)
     - none
     - 3.65
     - 5.76
     - 2.52
     - push
     - doubled-wire view
   * - push_held_trim, rising 10 mV step with the band and code kept from a calibration at another corner of -20 to 110 C and 0.665 to 0.735 V, worst of twelve moves, project row (GHz/V)
     - at most 1.0
     - missed 5.55
     - missed 5.57
     - missed 5.20
     - push
     - doubled-wire view, blocks as drawn
   * - reference_spur, control-line ripple over the last 20 cycles times Kvco (dBc)
     - at most -35
     - -68.3
     - -60.9
     - -55.0
     - loop
     - doubled-wire view
   * - ramp_margin, 10 C/ms from either end, worst of N = 14, 16, 18 (mV)
     - at least 50
     - 163.9
     - 156.0
     - 72.9
     - model
     - model
   * - ramp_loss_of_lock (flags)
     - 0
     - 0
     - 0
     - 0
     - model
     - model
   * - cold_start, reset release to lock, worst of N = 14, 16, 18 (us)
     - at most 250
     - 157.2
     - 157.2
     - 157.2
     - model
     - model
   * - power at tt, analog blocks in lock from the rail (5.42 mW) plus the synthesised controller (0.097 mW) (mW)
     - at most 20
     - 5.52
     - \-
     - \-
     - loop
     - doubled-wire view and synthesised controller at typical Liberty
   * - pushing_step_stretch, stretch (GHz/V)
     - at most 0.4
     - 0.360
     - 0.418, missed
     - 0.407, missed
     - push
     - doubled-wire view
   * - pushing_sine_stretch, stretch (GHz/V)
     - at most 0.4
     - 0.20
     - 0.215
     - 0.315
     - push
     - doubled-wire view
   * - static_phase_error, stretch, before trim (ps)
     - at most 30
     - 2.13
     - -6.65
     - 8.74
     - loop
     - doubled-wire view
   * - model_agreement, response to a 40 ps phase step (%)
     - at most 20
     - 7.39
     - 16.3
     - 3.64
     - loop
     - model against the doubled-wire view
   * - model_ring_lock, fitted ring's lock point against the transistor ring's at the loop's band and trim, worst of the corner's temperature, -20 and 110 C, project row (mV)
     - at most 10
     - 0.15
     - 0.15
     - 0.16
     - loop
     - model against the doubled-wire view
   * - model_ring_gain, the same for the ring's gain, project row (%)
     - at most 20
     - 2.6
     - 3.2
     - 1.3
     - loop
     - model against the doubled-wire view
   * - lock_typical, two-run form (locked)
     - 1
     - 1.00
     - \-
     - \-
     - loop
     - doubled-wire view
   * - lock_corners, two-run form (locked)
     - 1
     - 1.00
     - 1.00
     - 1.00
     - loop
     - doubled-wire view
   * - logic_bench, failed checks of 50 cases
     - 0
     - 0
     - \-
     - \-
     - logic
     - RTL and model
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     - \-
     - \-
     - logic
     - RTL in Icarus
   * - flow_violations: routing DRC, antenna, slew, capacitance, fanout
     - 0
     - 0
     - \-
     - \-
     - flow
     - routed controller
   * - flow_setup, worst of slow and fast with a 5% derate (ns)
     - at least 0
     - 0.23
     - \-
     - \-
     - flow
     - routed controller
   * - flow_hold, worst of slow and fast with a 5% derate (ns)
     - at least 0
     - 0.018
     - \-
     - \-
     - flow
     - routed controller
   * - flow_derate (%)
     - at least 5
     - 5.00
     - \-
     - \-
     - flow
     - routed controller

The lock rows use the specification's two-run form, because settling the whole
transistor loop would take over 30 minutes a corner. The settling run closes the loop
with the transistor detector, pump, filter and bias around a behavioural oscillator and
divider fitted at the corner. The whole transistor loop then runs 24 reference cycles
from the settled state with fb 40 ps early. The spur, power and static phase come from
its last 20 cycles. The loop ran at band 19 and trim 9 at tt, band 30 and trim 17 at
ss, and band 1 and trim 5 at ff, the codes that the controller picks in the model from
a cold start at N = 16. The analog blocks draw 5.42 mW at tt, of which the ring and
its tail take 1.58 mW (osc bench) and the bias and replica about 3.5 mW, since the
bias core runs at about 1.25 mA a branch for the jitter row. They draw 4.35 and
6.93 mW at ss and ff. The routed controller draws 0.175 mW at typical Liberty with both
clocks at 250 MHz and a data activity of 0.1 (flow bench). The power row takes the
controller from its synthesised netlist at the same clocks and activity, 0.097 mW,
which lacks the clock tree's 0.074 mW and the wires (loop bench).

Of the jitter at tt, the tail and replica line gives 2.96 ps, the filter resistor
1.05 ps, the ring 0.79 ps, the pump with its bias 0.24 ps, the divider with the
detector 0.12 ps and the reference buffer 0.04 ps, with a reference source stated at
-150 dBc/Hz (not simulated) adding 0.11 ps. At ss the total is 2.68 ps and at ff
3.17 ps (noise bench). These are estimates from the ring's impulse sensitivity, taken
from charge kicks in a transient, and .noise at frozen points of the cycle and at the
other blocks' bias points, shaped by the loop with the filter of the netlist at the
lock point that the bench's own ring runs find. ngspice has no periodic
noise analysis, so they are not measured jitter.

The routed controller holds 2310 cells on a 900.8 um2 die. Its setup slack is 0.230 ns
at the slow corner and 0.505 ns at the fast one, and its hold slack 0.042 and
0.018 ns, each with a 5% derate, the reference at 4000 ps and fb at 762 ps.

Margins
-------

In the fresh-clone CI run of 84da209 on 2026-12-22 the specification's rows with the
smallest margins are loop_peaking at ff (1.85 dB, 7% under 2 dB, model), band_high at ss
(5.36 GHz, 14% above 4.7 GHz), model_agreement at ss (16.3%, 19% under 20%), jitter at
tt (3.25 ps, 19% under 4 ps) and ramp_margin at ff (72.9 mV, 46% over 50 mV, model). loop_bandwidth at ff (8.99 MHz) lies 80% above 5 MHz. The cold
start (157.2 us) stays 37% under 250 us at every corner. Among the project's own block
rows, osc_band_step_min at ss (2.02% against 2%), pump_match at ff (4.59% against 5%)
and osc_vr_pole at ss (1.07 GHz against 1 GHz) are the closest.

The margin table (Margins of the doubled-wire view, doc/margins.rst) gives every row in
both views, and the crossings, from the runs of 2026-12-20, before the bias and replica
change for the jitter row. It was not run again. There, doubling the wire loads moved
no figure by more than 3.5%, except the model's bandwidth at ss (13.4 against
12.2 MHz).

Plots
-----

.. figure:: tuning.png
   :width: 100%

   Tuning curves of every band at ss, tt and ff, osc bench of the CI run of a507d8c on
   2026-12-21, doubled-wire view.

.. figure:: lock_tt.png
   :width: 70%

   Lock transient at tt in the two-run form, settling run then the whole transistor
   loop, loop bench of the fresh-clone CI run of 84da209 on 2026-12-22, doubled-wire view.

.. figure:: phase_noise.png
   :width: 70%

   Phase noise by source at tt, noise bench of the CI run of a507d8c on 2026-12-21, an estimate
   from .noise and the ring's impulse sensitivity in the doubled-wire view.

.. figure:: layout_ctrl.png
   :width: 70%

   The controller routed with ASAP7 cells through the kit's stock OpenROAD flow
   (make flow, metal layers M1 to M6).

Open items
----------

Each item below stands on the pending list with its reason. The design failure notes
(Design failures) give the attempts behind each miss.

Rows missed:

- osc_band_step_min reads 1.92% at tt and 1.76% at ff against 2%, and osc_band_step_max
  5.15% at ss against 5%. These are the project's own rows. No linear bank of 31 equal
  units holds steps of 2 to 5% even at one corner, so a bank whose steps grow with the
  code is needed (a 7-bit bank driven through a table from the 5-bit band code). The
  bands still overlap by 6.6 steps or more.
- pump_preset reads 5.21 mV at tt and 7.55 mV at ss against 5 mV. The
  bias core now draws about 2.6 mA more for the jitter row, and the preset level follows
  the rail that this current drops across the 2 Ohm feed. The model's ramp margin of at
  least 72.9 mV (ff) absorbs it.
- The stretch row pushing_step_stretch misses at ss and ff (0.50 and 0.406 GHz/V
  against 0.4).
- push_held_trim reads 5.55, 5.57 and 5.20 GHz/V at tt, ss and ff against 1.0: pushing
  after trim holds only at the calibration's own temperature and supply. A bias core
  cascoded in weak inversion, a fixed share flat over temperature and resistor cells
  held it at 0.51 to 0.66 GHz/V, but moved the pump's current by 6 to 8% and left a
  code step finer than the calibration's count, so that design was not kept (Design
  failures, Ring and replica).

Fault not caught:

- The phase detector without its reset delay still gives pulses of 21.5 to 26.5 ps over
  tt, ff and ff at 0.665 V and 110 C, which switch the pump fully, so the pumped charge
  shows no dead zone.

Crossings (outside CI, run on 2026-12-20 before the bias and replica change):

- The pump's current follows 1/R of the bias resistor. It reached 108.0 uA at ff,
  0.665 V and 110 C, 102.9 uA with the passives low at ss, and 48.7 uA with the passives
  high at ff, against 50 to 100 uA. pfd_charge_gain follows the same current.
- The pump's replica loop fails at the bottom of the range at ss and -20 C and with the
  passives low at ss (match 21.4% and 15.6% against 5%).
- With the passives low at ss the ring tunes 13.7% and 13.3% to the marks against 15%.
- At ss and -20 C, and with the passives high at ff, band 0 at the low end of the control
  range runs under two cycles in the osc bench's 1.5 ns window, so that bench stops. The
  ring still oscillates.

Design findings not fixed:

- The model's calibration reads the trim codes' pushing at the corner's temperature
  only, so a cold start at the other end of -20 to 110 C keeps the corner's trim code (9
  at tt, 17 at ss, 5 at ff), where the transistors' calibration moves with temperature
  and supply (push bench, held-trim points). The ramp rows from that end run on the
  model's ring at the model's code.
- At ff and -20 C with vctrl at 0.15 and 0.20 V the ring's swing (vr about 0.32 V) does
  not switch the output buffer, so clk_div stays flat. The recovery of a loop that falls
  there has not been simulated.
