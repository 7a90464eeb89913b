Design failures
===============

Each failure met while building the blocks and benches, with its cause and fix. A
failure that is not fixed says so and stands on signoff/pending.

Bias
----

- The beta multiplier gave no current. Nref2's drain and source were swapped. Rewired.
- The replica's G at code 0 came out 0.83 to 0.93 instead of 1.00, because the reference
  chain moved with the rail (the bias sink's output conductance, about 1% per 10 mV of
  supply rejection in the bias core, and resistor dividers for vcas and vgf). The ibias
  pin of the replica is now held at a level referred to vss, diodes replaced the
  dividers, and the bias core uses 80 nm devices with a cascode on Nref2. What remains is
  covered by a wider cell range.

Ring and replica
----------------

- The band bank's switches had 2 fins per unit capacitor (about 35 ps of RC), so the
  ring alone pushed -0.48 GHz/V on one sign of the rail step and -0.11 on the other. Now
  14 fins per unit capacitor, and the ring alone pushes about -0.02 GHz/V.
- The fractional cells lost strength at ss with a fixed gate voltage. Their gate now
  comes from a low-density rvt NMOS diode, whose voltage falls when hot.
- Tuning was compressed in the top bands at ss (about 12% to the marks). A larger ring and
  a larger vctrl share of the tail current (Nb2 from m=7 to m=9) fixed it, at the cost
  of a Kvco above the plan's 1.2 f/V at tt and ff.
- The rail response is not odd. The fractional cells run in weak inversion, so a rising
  and a falling 10 mV step give different pushing (-0.76 and +0.14 GHz/V at tt). The
  calibration lowers the rail, so the code it picks leaves the error on a rising step.
  Cells in stronger inversion cut the even term by about 35% but left too little range at
  ss, and a linear pre-trim resistor from vddo gave no gain.
- In the doubled-wire view the push bench read 1.30 GHz/V at ss, past the 1.0 limit,
  with the design unchanged. Three faults of the bench itself were behind most of it:

  * the calibration counted 1 ns after the injector switched, but the sink's gate
    charges from its 10 uA diode and the rail takes about 3 ns to settle, so the
    delta read 7 to 8.7 mV of a 10.6 mV step and the search picked a code that did
    not null the settled falling step;
  * the window ahead of a rail step started 2.5 ns after the ring did, while the
    frequency still drifted by about 1 MHz/ns, which read as pushing of the same
    sign on both steps;
  * every device line drew 15 mV whatever its size, so the 208-fin fixed share and the
    1000-fin tail drew the offset of one fin. The bench now draws per fin, as the pump
    bench does.

  With the bench mended, the committed design read 0.40 GHz/V at tt and 0.78 at ss.
- Attempts on the design, in the doubled-wire view:

  * a better rail rejection of the bias block (cascoded beta-multiplier mirror), run on
    the push bench before its mending, left the untrimmed pushing at ss unchanged
    (5.43 against 5.41 GHz/V) and took seed 3 to code 31 with cal_fail, so the bias
    stays as it was;
  * lvt and slvt cells in strong inversion, in DC sweeps, lost the temperature tracking
    of their gate level (ss at 110 C would need code 41) or drew 1 mA at code 31;
  * on the mended push bench over three seeds, a 2 kOhm source resistor on each cell
    (24 fins, about 23 uA at tt, gm*R near 0.9) makes the cell's current nearly
    linear in the rail. Pushing is 0.30, 0.55 and 0.19 GHz/V at tt, ss and ff, and
    0.81 at ss and -20 C. A 1 kOhm resistor on 14 fins gave 0.48, 0.56 and 0.27 (0.98
    at ss and -20 C). This is the design now.

  The code step is 0.40 to 0.61 GHz/V a code, coarser than one calibration count
  (about 0.1 GHz/V). The stretch row of 0.4 GHz/V still misses at ss, where the even
  part of the response and the step leave 0.55.
- The band steps miss the project's 2 to 5% (1.93% at tt and 1.77% at ff against 2%,
  5.16% at ss against 5%, osc bench in the CI run of 2026-12-20). Sizing the binary bank
  was the first attempt. The second was this analysis. With f proportional to 1/C, a
  bank of 31 equal units u steps by u/C. The smallest step, at band 0, needs
  C(0) <= 50u, and the largest, at band 31, needs C(31) >= 20u. But C(0) - C(31) = 31u,
  which gives C(0) >= 51u. So no linear bank meets both ends even at one corner. The
  ring's fixed delay lowers the ratio of largest to smallest step to 2.19 to 2.55, but
  the bank's ideal capacitors spread by 20% against the devices' own capacitance, which
  moves the smallest step by a factor of 1.14 and the largest by 1.33 between corners.
  A fix needs a bank whose steps grow with the code. One way is a 7-bit binary bank
  that the controller drives through a 32-entry table, placing the bands on a geometric
  ladder of about 3% a step. That changes the ring's ports, the controller and every
  deck that sets a band, so it was not built in this round. Both rows stay on
  signoff/pending.
- Pushing after trim holds only at the calibration's own temperature and supply. The
  controller calibrates at start-up and keeps band and code through lock, ramps and
  standby, but the code that nulls the rail step moves with temperature and supply: at
  tt it is 8, 9 and 13 at -20, 25 and 110 C, and 12 at 0.665 V against 7 at 0.735 V,
  at about 0.45 GHz/V a code. The push bench calibrated and read at one point, and the
  model carries each code's pushing at the corner's own temperature, so nothing read a
  kept code elsewhere. The push bench now calibrates the blocks as drawn at each corner
  of -20 to 110 C and 0.665 to 0.735 V and reads the kept band and code with a rising
  10 mV step at the other three (project row push_held_trim, at most 1.0 GHz/V). It
  reads 5.55, 5.57 and 5.20 GHz/V at tt, ss and ff (push bench, signoff sim at each
  corner, 2026-12-22, doubled-wire view), and stands on signoff/pending.

  The cause, from DC rail steps of bias, replica and injector with the ring as a
  resistor (scratch runs, not kept): the fixed share follows the bias core, whose beta
  multiplier amplifies the channel-length modulation of its PMOS pair, so the 160 uA
  output moves 0.6 to 1.4 per volt of rail, most when hot and at 0.665 V; the replica's
  PMOS copies and cascode diode add up to 0.8 more at ss; the cells, PMOS devices in
  weak inversion under a gate referred to vss, lose half their strength at ss, -20 C
  and 0.665 V; and the tail's own output conductance moves from about 0.19 to 0.28 per
  volt over temperature and supply. Three attempts, each on scratch copies of the
  blocks, in the doubled-wire view; the first two were read with the held-trim
  procedure of the push bench without mismatch (2026-12-22, not kept):

  * The replica's sink made rail-flat on a sourced reference: the reference current
    runs down a resistor into a diode, which give the cascode and fixed-share gates, the
    cascode and fixed share are longer, and each cell is one 16 kOhm resistor. On an
    ideal reference current, flat in rail and temperature, it read 0.67, 1.18 and 0.42
    GHz/V at tt, ss and ff, and 0.55, 0.94 and 0.38 with an 80 nm tail. With the bias
    core's temperature slope on that reference (+0.24%/C) it read 1.35, 2.72 and 0.94:
    a fixed cell conductance falls behind a tail current that rises when hot. On the
    present bias core, through a PMOS copy of its output, the calibrations ended at
    codes 21 to 31, where the ring ran too slow for the read's window, so no figure was
    read.
  * Cells whose output conductance follows the tail's (PMOS copies of the diode, 16
    fins at 20 nm, each with a 4 kOhm drain resistor) read 0.06, 0.57 and 0.09 on the
    ideal reference, but on the present bias the calibration ended at code 31 with
    cal_fail at tt, and cells strong enough for a cascoded bias moved the tail current
    from 3.18 to 0.79 mA over the codes at tt: a cell that works by output conductance
    draws about the diode's own current.
  * The bias core cascoded and the fixed share made flat over temperature, with the
    resistor cells of the first attempt. The NMOS pair was four times wider (vbn near
    0.28 V), the PMOS pair had cascodes whose gate a resistor in the diode branch set
    45 mV under vbp, so five devices stayed in weak inversion within 0.65 V at ss,
    0.665 V and 110 C, and the core moved 0.03 to 0.10 per volt; the replica's reference
    was a cascoded PMOS source into an rvt diode whose slvt copy, the fixed share,
    stayed within about 10% over temperature; the tail was 80 nm and the cells 24 kOhm.
    A fresh-clone CI run of that tree (2026-12-22, SIGNOFF FAIL, not kept) read
    push_held_trim 0.51, 0.66 and 0.48 GHz/V, pushing_step 0.058, 0.146 and 0.032 and
    jitter 2.18, 2.00 and 2.01 ps at tt, ss and ff, but broke rows that hold now:
    logic_bench failed 12 checks, because a code of 0.1 GHz/V is one divider count and
    the calibration landed two or three codes under the best code; pump_match read
    6.61% at ss and 5.18% at ff and pump_compliance_low 0.152 V at ss, because the
    weak-inversion core gives the pump 74.3 and 75.8 uA where the present core gives
    70.2 and 82.1 (with the pump's copy 6% smaller at ss, or 6% larger at ff, the pump
    bench read 4.54% and 0.136 V, and 4.77%, signoff sim); and the phase detector bench
    found no operating point at ff. Cells of 6 kOhm, about 0.4 GHz/V a code as in the
    present design, read 1.06, 1.25 and 1.02 GHz/V (held-trim procedure, not kept).

  The design is unchanged. A mend needs the third attempt's bias and replica with the
  pump's current kept at its present values over process and temperature, and a code
  step that the calibration's counts resolve to one code (0.44 GHz/V a code now), while
  with such a step the drift left after the calibration read 1.02 to 1.25 GHz/V.

Charge pump
-----------

- A source from a plain PMOS mirror lost up to 28% near the top of the control range at
  ss, and up/down match was about 25% at the range ends. The sink became the fixed
  reference, and the source follows it through a replica loop.
- The replica amplifier's load diode sat about 110 mV from its output, a 7 uA error near
  the top. The loads were sized to the source units' density and both switches tripled.
- The preset edge stalled the simulator, because clamp current ran through the divider
  while preset switched. Delayed-preset logic now drives the rail switches and pass gates
  only when preset and its delayed copy agree.
- A first cut built each mirror from one device at about 1.25 uA a fin. With 15 mV of
  threshold mismatch one seed put 69 mV between diode and copy, and the current fell to
  14%. Splitting the mirrors cut the worst match to 39%.
- In a second attempt every unit became six one-fin devices over a shared source
  resistor of 4 kOhm (about 35 mV), which carries no mismatch, and the replica grew to
  four units. The worst match fell to 10.6% at tt, still over its 5% row (on
  signoff/pending). A 6.8 kOhm resistor (60 mV) put the sink in triode at 0.15 V and
  gave 11% even without mismatch, so 35 mV is the compromise. The pump now has 334
  transistors and costs about twice the simulation time of the first cut.
- Long (80 nm) loads in the replica amplifier moved its bias points, so the replica sat
  80 mV off vctrl at the bottom of the range. Reverted to 40 nm loads, split into small
  devices.
- Degenerating the PMOS input diode while its tails stayed plain changed the tail
  currents and broke the replica loop at the range ends. The tails got resistors at the
  same voltage.

- The pump's 334 one-fin instances made it half the loop's devices. Each group of
  parallel fins over a shared source resistor is now one device of as many fins, which
  is the same circuit without mismatch. The pump bench draws 15 mV/sqrt(n) on an n-fin
  device, as for n independent fins. Devices that were single multi-fin instances
  before drew 15 mV whatever their fins, so the worst-seed figures moved with the new
  draws: pump_match went from 10.6 to 11.9% at tt, and pump_compliance_high at ss
  (0.154 to 0.138 V) and pump_preset at ss (5.5 to 4.4 mV) now pass. The pump bench
  fell from 917 to 378 s of CPU at tt.
- Third match attempt. A unit's six fins at about 1.5 uA a fin left it a 6 mV
  threshold spread against a small overdrive. Each step below was measured on the pump
  bench or a DC sweep of the same netlist, worst seed at tt:

  * 24-fin units over 35 mV gave 8.4% (DC), and 6.4% with 70 mV on the resistor.
  * 48-fin units with an eight-unit replica gave 4.6% in DC but 10.9% on the bench.
    The replica loop's 2 pF recovered slowly after the up-only steps at the top of the
    staircase. With 0.5 pF it read 4.7%.
  * A 96-fin sink at 44 mV, 64-fin amplifier pairs and 4-fin 160 nm loads in the PMOS
    amplifier (the 40 nm loads put the replica 31 mV above vctrl at 0.14 V at ss) gave
    3.5, 3.6 and 4.7% at tt, ss and ff. pump_compliance_low is 0.107, 0.133 and
    0.096 V. This is the design now.
  * A 96-fin source over 6k moved up_bias off the loads' balance and gave 6.3% at ss.

  At ss and -20 C the replica loop fails at the bottom of the range, because the long
  NMOS loads raise their diode voltage and the wide PMOS pair runs out of drain
  voltage when cold (21.4% match, 0.192 V compliance). The old pump missed there too
  (15.7%, 0.180 V). A mirror with both drains held equal, or a folded amplifier, would
  remove the dependence on the load voltage. Both are still to be tried.

Phase detector
--------------

- The first all-rvt detector gave 62 ps reset pulses at tt, and 45 ps even without its
  reset delay. The reset path and the AND moved to lvt, which gives 45 ps with the delay
  and 26 ps without.
- The detector with its reset delay removed has an odd number of inversions around the
  reset loop, and its operating point fails. The bench now starts without an operating
  point, from a stated state with preset holding vctrl at mid-rail for 40 ns.
- Without its reset delay the detector still gives 65 ps pulses at tt that fully switch
  the pump, so the pumped charge shows no dead zone and the planted fault is not caught.
  Not fixed: the fault stands on signoff/pending.
- Second attempt on that fault: the patched detector ran on the pfd bench at tt, ff and
  at ff with 0.665 V and 110 C, where its pulses are shortest or its pump strongest. The
  pulses were 26.5, 21.5 and 26.3 ps, the dead zone 0 ps at each, and the charge gain
  76.3, 83.7 and 111.7 uA (72.6 uA at tt with the delay). On this kit the missing delay
  leaves a detector that works, so no bench of the signed corners can catch it.
- A first dead-zone figure read on-time at copies of the pump's gates, not charge. The
  bench now loads the detector with the real pump, bias and filter and reads the net
  charge per reference edge, with the idle leakage read on both sides of the window.
- At a 10 ps maximum step the charge per cycle scattered by about 0.7 ps of phase, which
  read as a 0.48 ps dead zone. The bench steps at 2 ps.
- The bench put 1 fF on every node (cshunt) to get past what looked like a stall at the
  first reference edge. This lengthened the reset pulse to 123 ps at tt against the
  design's 45 ps. The stall came about 4 ns into the run, while bias and pump settle,
  from Newton's ten or more iterations a step on leakage-level currents at the
  default 1 pA current tolerance. At 100 pA the bench runs without any added
  capacitance at about two iterations a step, and at tt its figures read the same at
  10 pA and 1 nA.

Divider and output buffer
-------------------------

- The TSPC stage toggled twice, because the rising edge of the modulus control coupled
  the first-stage node up to 0.24 V while the clock was high. The programming device now
  sits next to that node, with the control at the bottom of the stack.
- The held TSPC output shared charge with its own stack every half period and sagged
  from 0.70 to 0.58 V. The clock device now sits next to the output.
- The dynamic nodes have no unique DC solution, so the whole bench's operating point
  failed. The bench starts with uic and the rail charged.

- The model's fit found that at ff and -20 C, with vctrl at 0.15 and 0.20 V, clk_div
  stays flat in bands 0, 16 and 31 while the ring still runs with vr about 0.32 V: the
  output buffer's level shifter does not switch on that swing. The osc bench reads the
  ring without its buffer, so it could not show this. The fit reads the ring on outp
  minus outn and counts such windows. Not fixed: it stands on signoff/pending. A loop
  that fell there would see no fb edges, and the detector would then pump vctrl up
  again. That recovery has not been simulated.

Crossings
---------

The blocks' shortest benches ran at the four crossings (make crossings, doc/margins.rst).
What failed there, and is not mended yet:

- The pump's currents follow 1/R of the bias resistor, so with the passives 20% low at
  ss they reach 103 uA at code 4 against 100, 108 uA at ff, 0.665 V and 110 C, and with
  the passives 20% high at ff they fall to 48.7 uA against 50 (match 6.7%). The same
  current sets pfd_charge_gain to 102, 106 and 48 uA there. A bias resistor of lower
  spread, or a code table that the controller trims, would hold the current.
- With the passives low at ss the ring tunes only 13.7% and 13.3% to the marks against
  15%. The cause is not traced yet.
- With the passives low at ss the pump's match is 15.6%, its low compliance 0.194 V and
  its preset 6.0 mV, as at ss and -20 C (21.4%, 0.192 V), where the replica loop runs
  out of drain voltage at the bottom of the range.
- At ss and -20 C band 0 at vctrl 0.15 V runs near 1 GHz, and with the passives high at
  ff band 0 at the lower mark runs with vr at 0.26 V. The osc bench's 1.5 ns windows hold
  under two of their cycles, so the bench stops in both cases. The windows are too short
  for them; the ring still runs.
- Two runs first ran out of signoff's 30 minutes because they were started at low
  priority beside the CI run. They were run again alone.

Closed loop
-----------

- The behavioural detector of the first settling deck paired the wrong edges, because
  the XSPICE bridge defaults to 1 ns of delay. Its delays are now set.
- The detector's operating point left DN set, so fb paired with the next reference edge
  and the loop slipped a cycle. The settling run gives two reference edges before the
  first fb edge, and the whole loop always starts with the reference after an fb edge.
- The whole core's operating point at ss did not converge. The rails ramp from zero in
  100 ps.
- Time steps of 4 ps and more abort the whole loop at ff and now and then at tt. Each
  corner has its own maximum step, chosen so that it does not divide a run, and a retry
  scales it by 0.63.
- xmu=0.45 made the settling deck about ten times slower. It was removed from the loop
  decks.
- The loop at ss showed a standing phase error. With the pump held, the whole
  transistor loop at the settled vctrl ran 0.2 to 0.3% slower than the short ring runs
  predicted (0.21% at tt and 0.42% at ss, band 28), and the integral path could not pull
  in within the run. A held run measures the fb period and corrects the starting vctrl.
- The cause of that offset was traced with copies of the ring and whole-loop decks,
  changed one place at a time. It is two start-up effects and no steady difference:

  - The short ring runs started from their operating point, where an open band
    capacitor's bottom plate sits near ground. Once the ring swings the plate goes
    about 0.2 V below ground, its off switch conducts on every low swing, and the ring
    runs fast while the plates charge over tens of nanoseconds: +0.08% at tt and +0.23%
    at ss in the 2 to 4 ns window. With the rails ramped from zero in 100 ps, as in the
    whole-loop deck, the ring reads its settled frequency within 0.01% from 2 ns (tt)
    and 4 ns (ss). The model's ring runs now start that way.
  - While the rails rise, the pump's output switches pull about 9 fC off vctrl, a dip
    of 7.6 mV that recovers through the filter in about 2.6 ns. Over the held run's fb
    period vctrl is still 0.8 mV (tt) to 1.2 mV (ss) low, which accounts for -0.18% and
    -0.19%.

  What stays is the rail drop of the current that the pump, detector and divider draw
  through the 2 ohm feed, +0.03% at tt and -0.02% at ss with the pushing at trim code
  16. The model carries it as i_core.
- The measured Kvco is 6 to 10 GHz/V, 1.3 to 2 times the plan's 4.8, so the loop gain
  was too high with the pump at code 4. The bench picks the pump code from the measured
  Kvco, as the ICP register allows.
- With the new pump the whole loop at ss locked but failed its first-correction check.
  The check read vctrl's move over the first cycle, which carries the recovery from
  the rails' rise (a dip of about 2 mV) against the pump's 0.05 mV for 63 ps of phase
  error. The held run now goes on past the first live edges, and its vctrl is taken off
  before the sign is read.
- The first version of that change kept vctrl only at the two edges it judged, and the
  drift figure that reads vctrl 20 edges back stopped the bench. This happened in the
  schematic run of make margins, so its loop rows have no schematic figure in
  doc/margins.rst. Mended before the CI run.
- The KLU solver stopped on a too-small step during the rails' rise in every ring run of
  the model fit once the replica's cells sat on source resistors. A 1 TOhm shunt from
  every node to ground (rshunt, under 1 pA a node) lets KLU through, as on the divider
  decks, and the ring runs take 27 s against 35 s with the sparse solver.
- With the codes that the controller picks in the model, the pump runs at code 0 at tt
  (the model's gain at its lock point is 8.7 GHz/V). The settling run's quarter-period
  step then still showed 50 ps of error after 80 reference cycles, and lock at tt was
  missed. The settling run now takes 120 cycles. A run of that settling deck alone at tt
  then held its last 20 edges inside the 50 ps tolerance, with a static phase of -8.8 ps.
- pesclk_core kept fb as an inner net, so the controller's fb input had no source in
  any netlist. fb is now a port of the core, and the loop bench loads it with a kit
  BUFx2 as the root of the controller's counter clock.

Model
-----

- The first fit measured the ring in three bands (0, 16, 31) and took the period as
  linear in the band code. The bank's period is bowed by 0.3 to 0.5% between them, so
  the model ran 0.2% off in band 18 at tt. The table now takes the five checked bands
  too, each measured at vmid and carried over the table's vctrl and temperature shape.
- With five vctrl points (the range ends, the marks and vmid) the interpolated curve
  missed the slope at the lock point by 10 to 20%, and the model's phase-step response
  carried a frequency error. Two more points at vmid +-50 mV fixed the early response:
  at tt the first four edges after a 40 ps step agree with the whole transistor loop
  within 5 ps.
- The whole transistor loop settles at about +7 ps of static phase at tt, where the
  settling run, with the same detector and pump around the behavioural oscillator,
  settles at -27.6 ps. With the same pump code and in-situ Kvco (7.9 GHz/V against 7.6
  from the ring runs), its first corrections also pump about 1.3 times the charge of
  Icp times the phase error. The cause is not found. The model's agreement is judged on
  the response to the step, each trajectory taken from its own settled offset.
- Model agreement, first attempt: 24.0% at tt, 57.3% at ss and 50.7% at ff against 20%
  in the CI run (18.8, 48.5 and 47.0% in loop runs with an 80-cycle settling run just
  before it).
  At ss the transistor loop removes the 40 ps step about twice as fast as the model and
  overshoots, as at tt before the fixes above. At ff the loop locks in band 0 at trim 5,
  at the table's lowest band and -20 C, and the model's ring there runs about 0.5% slow,
  so its response is dominated by the frequency error.
- Model agreement, second attempt. Rerun from the CI run's own start state, the model
  gave the same 45.9, 70.2 and 80.4%, so the start was not the cause. At the loop's band
  and trim the fitted table ran -0.35, -0.36 and -0.89% off the transistor ring at the
  lock point (14 to 35 ps of drift a reference cycle), with a gain 19, 1 and 33% high.
  The table carries each trim code as one frequency ratio read at vmid, but trims 9 and
  5 also flatten the ring's curve, and at ss band 29 lies between the table's bands 24
  and 31. The loop bench now gives the model the four ring runs it makes at the loop's
  band and trim, as a lock curve of ratios to the table, and the model uses it only
  there. Loop bench runs of this change gave 5.6, 12.1 and 4.5% at tt, ss and ff. The
  bench prints the table's own figure beside it (step_error_table_pct), with the
  table's tuning and gain errors at the lock point. The model bench's bandwidth and
  peaking still come from the table alone, whose gain at these trims is up to 33%
  high, so they read conservatively high.

- The model that signed the loop rows was not the one that met model_agreement. The
  loop bench gave its model a lock curve from its own ring runs, while the model bench,
  whose figures sign bandwidth, peaking, the ramps and cold start, ran the fitted table
  alone. Judged on the whole transistor loop's 40 ps step, that table read 41.6, 77.9
  and 71.6% at tt, ss and ff against 20%. At the loop's band and trim its lock point lay
  28.1 mV (tt, 110 C) and 76.2 mV (ff, 110 C) off the transistor ring's, and its gain
  29.3% and 52.8% high (loop bench, signoff sim at each corner on 2026-12-22, doubled-wire
  view). The cause: the fit read the ring at trim 16 over temperature, band and vctrl,
  and carried every other code as one frequency ratio at vmid and the corner's
  temperature, but the trim code changes the ring's temperature drift and the shape of
  its curve. At ff the kept trim 5 runs 10.7% faster at 110 C than the table said, so the
  model's ramp margin read 158.3 mV where the transistors leave about 73 mV.
  Fix: the fit now cold-starts the model at N = 14, 16 and 18 from the corner's
  temperature and both ends of the range, and runs the ring at every band and trim code
  that the controller keeps, at each table temperature, over the control range with the
  lock point and a point 50 mV either side. These kept rows are part of the fitted set,
  the model runs on them at those codes, and the loop bench compares the same set with
  the transistors. The first kept rows read the lock point 0.5 ns after a 50 mV move and
  ran 0.4% slow at ss behind the slow vr pole there (2.1 mV of lock error); each row's
  run now reads its lock point first, from the start-up settling. At ff the band search
  moved from band 7 to 6 to 5 at N = 18 as rows were added, since the table runs about
  2% slow at trim 5 in every band, and the cold starts now run up to five rounds until
  every kept code has its row.

- With the parameter sets in tests/cases renewed from that fit, the logic bench's
  standby fallback case failed its own premise at tt (1 failed check): a ring 1.55 times
  slower after the 60 C move left band 31, the edge of the range, nearest N fref at
  vmid, since band 31 there runs only 1.52 times the kept band 19. The derived ring now
  moves 1.47 times, which leaves the kept band short of N fref at every set (3.86 and
  3.93 GHz at most at tt and ff, 4.32 GHz at least at ss) and band 30, 20 and 19 nearest
  (logic bench, signoff sim of 2026-12-22, 0 failed checks).

Jitter
------

- The first noise budget gave 18.1 ps at tt and 18.0 ps at ff against 4 ps, 99.5% of it
  from the tail and replica line. A 20 nA, 10 MHz current into the bias output moved the
  ring by 0.207 GHz per uA, within 2% of the transfer that .noise implies, so the figure
  stands. The noise is white from 300 kHz to 100 MHz. It is the thermal noise of the bias
  core and of the 10 uA reference, which the replica copies about 200 times into the
  tail, so larger devices alone do not lower it. Only more reference current (the
  relative noise power falls as 1/I) or filtering does.
- Second attempt: four times the bias core's current (80 uA a branch, outputs still
  10 uA) and a 160 uA copy into the replica's fixed-share diode gave 10.7 ps at tt and
  ff for about 0.2 mW more. Pushing after trim rose from 0.30 to 0.39 GHz/V at tt, from
  0.55 to 0.60 at ss and from 0.19 to 0.33 at ff, still inside 1.0 GHz/V.
- Third attempt, the design now: the replica's reference (ibias_rep) at 160 uA instead of
  10 uA, with the bias output, the replica's reference diode and its cascode 16 times
  their devices, and the copies re-ratioed so that the cascode and cell-gate diodes
  carry 40 uA and the fixed-share diode 640 uA (the fixed share itself is still 1.0 mA).
  The bias core runs at about 1.25 mA a branch. No replica level moved by more than
  7 mV at tt, ss and ff. The noise bench gave 3.25 ps at tt and 3.17 ps at ff, of which
  the tail and replica line is 2.96 and 2.92 ps. Pushing after trim is 0.39, 0.50 and
  0.40 GHz/V at tt, ss and ff. The bias and replica draw about 3.1 mA more from the
  rail at tt (about 2.2 mW).
- That current drops the rail about 6 mV more across the 2 ohm feed, and the pump's
  preset level follows the rail, so pump_preset rose from 4.45 to 7.55 mV at ss against
  its 5 mV. It stands on signoff/pending. What is left of the tail line at 1 MHz is the
  bias core (41%), the bias output (19%), the replica's reference diode (14%) and the
  fixed-share mirror, cascode diodes and tail devices (25%). Bias devices in strong
  inversion, where gm/I is lower, would give the same noise at less current.
- The budget's first ISF fit at ff was 470 fs off on the first stage, and its
  twice-charge kick 14% off. One kick was centred 0.6 ps after a rising edge of a1, and
  the fit treated that edge, already moved by the kick's first half, as undisturbed.
  Edges from half a kick width before the centre are now left out, and the bench fails
  when the twice-charge kick is more than 10% off the fit.
- At ss the free-running period fell by about 30 fs over the 30 ns kick record on every
  node, which biased the kick steps by about 10% against a fixed period. The fit now
  carries a linear drift of the period and logs it. The cause of the drift is not traced.
- The frozen edge points of the divider and detector did not converge at ss and 110 C
  with a 1 Gohm shunt to ground, and at ff and -20 C with 100 Mohm. The dynamic nodes
  float at a frozen point and hang on the shunt. A hot corner now tries 100 Mohm first and
  a cold one 1 Gohm, the deck runs again with the other when a point fails, and the bench
  fails unless the shunt's own noise is under 1% of each node's white noise (it is four
  to five decades under). With the bias and replica of the third attempt, 1 Gohm failed
  at ff and -20 C in the CI run of 2026-12-21 too, and the run went on with 100 Mohm, so
  the choice by temperature does not hold and a cold corner pays for a failed pass.
- An RC filter on the reference line would reach 1.8 to 2.5 ps, but it takes the bias
  current's rail dependence (0.6 to 1.3% per 10 mV over the corners) out of the 20 MHz
  response while the calibration still sees it at DC, 1.9 GHz/V of difference at tt. A
  capacitor split matched at tt left +1.05 GHz/V at ss and -0.95 GHz/V at ff. It would
  also need a time constant of 100 ns or more, which the decks that ramp the rails from
  zero cannot wait out. It was not built.

Controller flow
---------------

- OpenROAD stopped with signal 11 in its fanout check when the count was asked for in a
  fresh session. The timing script now runs the slew, capacitance and fanout report
  first, as the flow's own metrics script does.
- This OpenSTA has no -datapath_only. The Gray crossing is held by set_max_delay with
  -ignore_clock_latency, and the path report shows the 762 ps requirement with no clock
  latency at either end.
- report_design_area ignores redirection, so the bench reads the die and core areas
  from the routed database instead.
- The kit's KLayout colours drew fins, gates and fill over the routing. The layout plot
  draws M1 to M6 in colours of its own.
- An apostrophe inside a ${VAR:?message} of the run script made bash stop with an
  unexpected end of file. The message was reworded.

Benches and simulation
----------------------

- A deck's own default of vdd, rscale and cscale came after the corner's values and
  overrode them, so some ss and ff runs ran at 0.7 V with nominal passives. The deck
  composer now always puts the corner's values last.
- ngspice stopped with "timestep too small" at the stop time when the stop time was a
  whole number of maximum steps. The maximum step is chosen so that it does not divide
  the run.
- Plain trap integration on the kit's extracted BUFx2 (its 0.03 ohm resistors) collapsed
  the time step. The decks use xmu=0.45 and a tight truncation tolerance.
- A node with no capacitance aborted a run. Every node now carries its wire capacitor.
- ngspice -b with run in a .control block ran the transient twice. Such blocks end with
  quit.
- A first cut of the push bench's step runs stopped them before the injector switched
  on at 13 ns. The last cycle of the step window already sees that switch, so falling
  and untrimmed pushing moved by up to 0.006 GHz/V, which is the bench's own resolution
  on a step. The runs keep the switch and stop 0.5 ns after the window.
- The divider bench's ring_top run used a fixed 2 ps step, which gives about 45 steps a
  cycle on the 11.2 GHz ring at ff, under the 50 that frequency runs need. The step now
  follows the fastest ring of the process corner, and the bench fails if the measured
  ring runs faster than its step allows.
- The pfd bench simulated the bias and pump start-up twice, once for each sweep. Both
  sweeps now run in one deck from one start-up, which cut its CPU time by about a third
  with the same figures at tt and ss.

CI time
-------

A fresh-clone run of bash .ci/run at review took 2 h 25 min and 706 CPU-minutes on an
8-core 2.0 GHz machine and ended SIGNOFF FAIL, because the model bench ran out of its 45
minutes at two corners and the flow bench out of its 20 under the SDC fault. We ran each
bench alone at tt on that tree (signoff sim, 2026-12-21, beside the others under a load
of about 11) and read its CPU, children included:

- loop 53.3 CPU-minutes, of which 19.6 were the controller's whole flow, run beside the
  loop for the power row alone;
- model 35.1, of which the noise budget and the model's Verilator runs took 27.5;
- divider 23.2, push 21.9, pump 12.5, osc 8.6 and pfd 4.0.

The model bench ran six times in CI, at three corners and again under the pump-mirror
fault, and the flow ran three times. What we changed, largest first:

- The noise budget is its own bench, so the pump-mirror fault reruns only the fit and
  the Verilator cases. The noise bench finds its own lock point on the transistor ring
  and keeps the band nearest N fref at vmid, as the band search does.
- Every .noise operating point of the frozen ring points, the edge points and the pump
  failed Newton and both gmin methods before source stepping converged, at 39 s of CPU
  a ring point at tt. They now start with source stepping and give the same noise to
  1e-7 at 3.2 s a point. The edge points take 100 Mohm first at every corner. The 1 Gohm
  pass that failed at ff in the last CI run is kept as a fallback only.
- The loop bench takes the controller's power from a synthesised estimate (the flow's
  own synthesis and report_power at typical Liberty, 0.097 mW, 34 CPU-seconds) in place
  of the whole flow. It lacks the clock tree's 0.074 mW and the wires. The routed figure
  is 0.175 mW, from the flow bench.
- The flow's detailed routing searched the pins' access points again after global
  routing had stored them (about 120 CPU-seconds) and now reads the stored points. The
  metric reports that nothing reads are skipped, and the threads wait asleep. The flow
  bench took 934 CPU-seconds against 1092, with the routed layout, slacks, area and
  power identical.
- Under the SDC fault all 696 endpoints fail, and each timing repair worked on every
  one of them with a last gasp for about 7 minutes, twice. Repair now works on the
  worst endpoint without a last gasp, which is OpenROAD's own default. The controller
  has no failing endpoint at any repair, so its run is unchanged, and the faulted bench
  took 502 s and still misses flow_setup at -1.678 ns. A later change that breaks
  timing will be repaired at its worst path only, and the slack rows show the rest.
- The settling deck's 7.7 ps maximum step (4.85 ps at ff) held the quiet three quarters
  of every reference cycle to the step that its edges need. Three guard capacitors, each
  driven at a frequency that rises as the time to the next ref or fb edge shrinks, hold
  the step to a few ps at the edges through their truncation error, and the step grows
  to 97.3 ps (61.3 ps at ff) between them. Run alone, the deck took 271, 267 and 260 s
  at tt, ss and ff against 401, 390 and 489 s, with the settled vctrl within 5 uV and
  the static phase within 0.03 ps. A guard of 0.2 stalled at tt and 0.15 at ff. Guards
  driven as voltages did not shorten the step at all.
- The second held run went on to 17.5 ns while the correction check reads its vctrl
  only to 6 ns after the release. It now ends 1 ns after that reading, with every
  whole-loop figure unchanged.
- The push bench's runs hold 50 steps a cycle of their own ring, from the frequency an
  earlier run of the seed measured, and fail if the ring outruns the step. Gmin stepping
  failed in 25 of 42 runs at tt and is skipped. The seeds share the two ngspice slots
  run by run, and band runs read 1.0 ns after 1.5 ns, which picks the same band.
- The divider bench's 32 ns ring run read the ring's top frequency and counted behind
  it. The ring holds that frequency within 0.03% from 2 ns on, so the run stops at 6 ns
  and fails if the two halves of its window differ by 0.1%. The count behind the ring
  went with the long run, since the sweep already counts every ratio above the ring's
  top wherever div_margin is met. Each count run holds one settling period in place of
  two.
- Every osc band at tt and ff failed gmin stepping and spent about 2500 Newton
  iterations before source stepping found its operating point, so source stepping runs
  alone. The pfd bench starts from its operating point and releases the preset at 10
  ns in place of 40 ns. A 1 fs minbreak keeps the coincident edges of its zero-phase
  cycle from aborting the run at ff.
- The fit's push windows hold 2.5 guessed periods in place of 1.6 ns, the rail settles
  1.7, 2.6 and 1.5 ns at tt, ss and ff, and the divider's 4 GHz trial runs only when no
  trial above it passes. Fits run side by side took 395, 341 and 477 CPU-seconds at tt,
  ss and ff against 443, 377 and 544, with the same parameters but pushing.

Levers we tried and left:

- A longer maximum step. Band 0 of the fit at 5.2 ps rejected points and took twice the
  iterations, and at 6.15 ps it stopped on a too-small step with or without xmu. The
  divider's counts aborted at ff at 3 ps and at tt at 4.9 ps. The whole loop at 3.9 ps
  cut its run by a fifth but moved the spur by 1.1 dB and the static phase by 0.5 ps.
  The osc bench at 50 steps a cycle of each band moved band 0 by 428 ppm.
- KLU on the osc bench gave no gain: device evaluation is 90% of its run.
- The pump bench's hold and ramps in two runs, the hold on a 10 ns step, took a third
  less CPU. Its ramps then sampled the trap ringing of the meter current at another
  phase, which moved pump_compliance_low at tt by 1.45 mV the wrong way, so it was not
  taken.
- A floorplan that routes in fewer passes. Utilisation 55 and density 0.70 still took
  four passes, and so did padded cells.

Figures that moved with these changes, in the fresh-clone CI run of caaecef on
2026-12-21 against the earlier CI run of that day and the runs of each bench before
and after:

- loop_bandwidth at tt, 10.94 to 11.16 MHz. At N = 18 the model's calibration picked
  trim 9 in place of 10, since the fit's push windows now average 2.5 ring periods and
  the fitted pushing at tt moved by up to 0.01 GHz/V. Kvco at the lock point rose from
  11.34 to 11.56 GHz/V. Peaking at tt went from 1.143 to 1.137 dB and at ff from 1.51
  to 1.50 dB.
- jitter, 3.254, 2.673 and 3.18 ps to 3.252, 2.681 and 3.174 ps. The noise bench finds
  its lock point on the transistor ring, where the fitted table had placed it at ss at
  0.342 V and 4.010 GHz. The bench now locks at 0.341 V, and at 0.342 V it still gives
  2.673 ps.
- pushing_step, 0.3915, 0.5004 and 0.4042 to 0.3919, 0.5001 and 0.4060 GHz/V, and
  pushing_sine by under 0.001 GHz/V, from trap integration at 4.2 to 4.9 ps in place of
  3.7 ps. Bands, codes, trials and cal_fail held at every seed and corner.
- divider_margin at ss, 2.7912 to 2.7910. The ring drifts down by 0.03% over 30 ns,
  which the long run averaged and the 6 ns run does not.
- The whole loop at tt started 4.7 uV higher from the settling run with guards, which
  moved reference_spur from -70.16 to -70.49 dBc, static_phase_error from 2.54 to
  2.47 ps and model_agreement from 6.70 to 6.71%.
- power, 5.59 to 5.51 mW, since the controller's part is now the synthesised 0.097 mW.
- pfd_charge_gain at ss, 70.392 to 70.396 uA. The preset now lasts 10 ns, so vctrl
  starts about 0.26 mV nearer vdd/2.

The fresh-clone CI run of caaecef on 2026-12-21 ended SIGNOFF OPEN with every miss on
signoff/pending, and make check took 73.0 minutes and 423 CPU-minutes: 56.4 minutes and
365 CPU-minutes for the specification's benches, then 16.4 minutes and 57 CPU-minutes
for the faults. That is against 2 h 25 min and 706 CPU-minutes at review, but still over
the project's 45 minutes and 330 CPU-minutes. Where it stands:

- The loop bench sets the length. It starts only when the first osc job ends, about 6
  minutes in, and then runs one chain (fit, the model's choice, ring runs, settling,
  free, held and whole runs) for 40 to 44 minutes. For the last 20 minutes of the
  specification phase the loops ran nearly alone on the machine.
- The loop bench took 29 to 38 CPU-minutes a corner, noise 15 to 18, push 15 to 18,
  divider 17 to 18, model 12 to 14 and pump 10 to 11. The faults repeat the model
  bench, the pfd bench (its fault is not caught) and the flow.
- The CPU of one deck swung by 20 to 50% with the machine's load in these runs, so the
  same work read more CPU in CI's loaded run than alone.
- Levers not yet taken: the whole loop's 3.3 ps step (the largest single run, 12 to 16
  CPU-minutes a corner), the two Verilator builds in each model and loop bench (about
  2.5 CPU-minutes), the pump's hold on a longer step with a reading of the meter
  current that does not depend on the sample phase, and the noise bench's 7.5 ns edge
  settle.

The first closing line of .ci/run passed awk a variable named system, which is awk's
own function, so that run exited 2 after make check had ended SIGNOFF OPEN. The
variable is renamed. The script's ending was run again on that run's own time record
and around a stand-in make check that passes and one that fails, not as a whole run.

CI time, second round
---------------------

Each bench was run alone at tt, and at ss and ff where its steps or run lengths
changed (signoff sim, 2026-12-21, beside the other benches under loads of 3 to 28),
against the CI run of caaecef. Time points and Newton iterations, which the load does
not move, are given where CPU seconds would mislead. Largest first:

- The model's Verilator builds, model_tb and analog_tb, cost about 115 CPU-seconds in
  every model and loop bench and again in every fault copy. They now go through ccache,
  with the sources named from the top of the tree, because Verilator writes their paths
  into the C++ and a fault copy elsewhere must compile to the same text. CI gives ccache
  an empty cache under build/, so no earlier run shortens a later one. A warm build
  takes 4 CPU-seconds against 72 cold. The logic bench builds its own top as before.
- A 13 ms ramp of the model took 30.6 CPU-seconds. The integration is kept out of the
  engine's coroutine, the ring and pump tables are fixed arrays, a settled pole skips
  its exponential, each wait arms an alarm in place of a fork with a disable, and the
  C++ is compiled at -O3. A ramp takes 15.4 CPU-seconds run beside the old binary, and
  every case log and trace at tt, ss and ff is the same. The cases run four at a time
  with the ramps first.
- The fit's ring runs started from an operating point on rails rising from zero, which
  left band 0 at 0.15 V 0.74% fast in its first window at tt. They start with the
  decoupling capacitor charged, so the first window opens at 2.0, 2.8 and 2.0 ns at tt,
  ss and ff in place of 2.5, 4.0 and 2.5 ns, and a push step's rail settles in 1.0, 1.3
  and 0.9 ns, since the step now overshoots at the supply for 100 ps. The loop bench
  fits its ring table at its own corner's temperature, the only one its model reads,
  and picks the same band, trim and pump code at every corner. Fits run four at a time,
  longest first. The model bench's fit takes 7, 15 and 8% fewer time points at tt, ss
  and ff, the loop bench's 32, 37 and 29%.
- The divider's counts at 4 GHz stepped at 2 ps, 125 steps an input cycle. They step at
  4 ps at tt and ss and 2.5 ps at ff, and end four input cycles after their counted
  periods in place of six. Newton fails where the divider's output rises in about 4 ps
  on some ratios, ratio 16 at tt among them, and such a count runs once more at 2 ps,
  the step at which every ratio passed at every corner. The bench takes 29, 37 and 15%
  fewer time points.
- The push deck started the open band caps of the ring's high half empty, and they
  took tens of ns to charge back, so the ring crept by 3 MHz at tt and 10 MHz at ss
  through every run. Each open cap now starts at its node's level, the ring settles
  within 1.5 ns, and the runs are cut to that settling. The bench takes 22% fewer time
  points at every corner. Its sine run, two 20 MHz periods at 50 steps a ring cycle, is
  now half of it.
- The pump's preset and 25 us hold took 18950 of the nominal run's 33729 time points at
  the ramps' 2 ns step. They run on a deck of their own at 10 ns, and the ramps start
  from the level the hold leaves. The ramps are read on the mean meter current of each
  step, which is the charge the step moved, so the trap ringing of the meter current no
  longer reaches them. Applied to the old runs' own records this reading gives the new
  figures within 3 uV. The bench takes half its time points.
- The noise bench's kick runs take 100 steps a cycle in place of 200 (2.33 ps at ff),
  and its edge run takes the divider's second output edge and the reference edge
  before it, the same detector sequence a divider period earlier, so it stops at 8.3 ns
  in place of 12.95 ns.
- The flow ran the kit's sixteen stages one OpenROAD session each, and each read the
  Liberty of both corners again. It now runs them in two sessions and stops at the
  routed database and its parasitics, with every stage database, the routed DEF, the
  SPEF and every timing report the same byte for byte. The density fill, final report
  and GDS merge, which no figure reads, are left to make flow. The slow, fast and power
  timing sessions run side by side. Pin access and detailed routing, which the layout
  fixes, are now five sixths of the bench.
- The loop bench builds the model and runs the controller's synthesised power beside
  its fit, and steps its ring runs at ff at the fit's 2.33 ps, where three of four had
  stopped at 3.7 ps and gone again.
- In the CI run of caaecef the loop's settling run took 550 s of wall time for 310 s of
  CPU, one process among eight jobs of two to four each. Every bench but osc, model and
  loop now runs under nice 5, and the project's own benches start longest first.
- The pfd run lets go of its preset at 2 ns and meets its first edge at 8 ns, 13% fewer
  time points. osc runs its bands longest first and keeps its cost, since every band is
  held to its 3.7 ps step at 3.0 Newton iterations a point and its windows open within a
  few hundred ppm of settled at ss.

Levers tried and left:

- Free and held runs beside the settling run, started where its oscillator line reaches
  N fref, began the whole loop 38 uV lower in vctrl at tt. The loop is still settling
  over its last 20 cycles, R times C1 being 114 ns, so the spur read -64.22 dBc against
  -70.49 and the static phase 4.64 ps against 2.47. The four ring runs at once would
  need the lock point from the line through three, which lies 1.4 to 3.9 mV off it.
- Noise kicks every four cycles with two left out saved a further fifth of the kick
  runs, but at ss the ring's amplitude takes three cycles to recover and Gamma_dc fell
  by 1.5%.
- The fit at 5.2 and 7.4 ps stopped on a too-small step at tt. Windows of 2.1 periods
  read a cycle still settling, 100 to 470 ppm off. Gear, or trap with xmu at 0.45, took
  no fewer iterations and moved the period by 110 to 280 ppm.
- The divider at 3 ps stopped at ff on ratios 8 and 17, and chgtol, xmu, trtol, gear or
  a guard on its output did not take it further. The flow on one thread took 11% off
  the first routing pass and added 40% to its wall time, and jemalloc gave nothing.

Figures that moved, in the fresh-clone CI runs of 493bd63 and a507d8c on 2026-12-21,
which gave every row the same, against that of caaecef:

- pushing_step from 0.392, 0.500 and 0.406 to 0.360, 0.418 and 0.407 GHz/V at tt, ss
  and ff, and pushing_sine from 0.209, 0.224 and 0.316 to 0.204, 0.215 and 0.315. The
  ring's creep had read as about 0.03 GHz/V against every rising step and for every
  falling one. At ff the window before a step now ends at another phase of the ring
  cycle across the step, a read error of about 0.01 GHz/V either way. At ss seed 3 now
  takes band 29 in place of 28, since the old band reading was 0.2% fast there.
  push_tail_headroom fell by 40 to 175 uV against its 0.15 V limit with the same read
  timing.
- pump_match from 3.362, 4.545 and 4.585% to 3.368, 4.540 and 4.590%, and
  pump_compliance_high from 112.2, 130.3 and 103.4 mV to 112.8, 130.3 and 103.4, with the
  meter current's ringing read out. pump_hold_droop rose by 0.1 uV at ss and ff on the
  10 ns step, within the leakage's own 5% scatter.
- loop_bandwidth from 11.16, 12.33 and 13.42 MHz to 11.20, 12.34 and 13.43, and
  loop_peaking from 1.137 and 1.504 dB to 1.139 and 1.507 at tt and ff. The fit's first
  window no longer reads band 0 fast, and the model's Kvco at the lock point rose by 0.2
  to 0.4%. ramp_margin at ff went from 158.33 to 158.32 mV.
- jitter from 3.2521, 2.6807 and 3.1738 to 3.2523, 2.6809 and 3.1739 ps. Gamma_dc of the
  first stage reads 0.5% higher with kicks at 100 steps a cycle, about 0.6% further from
  its step-free value than at 200 steps.
- With the fit at the corner's temperature and the ring runs at 2.33 ps at ff, Kvco at
  ff fell from 8.509 to 8.500 GHz/V, model_agreement moved from 6.71, 15.78 and 3.6 to
  6.68, 15.79 and 3.56%, the spur at ff from -54.9 to -54.97 dBc, and the static phase
  at ff from 8.77 to 8.74 ps.
- div_current_ua at ss and ff rose by 0.5 and 0.2% from the longer step. No row reads
  it.

The CI run of 493bd63 took 51.3 minutes and 362 CPU-minutes for make check, and failed
on the logic bench, which built the model with flags of its own and met Verilator's
refusal of the out-of-line integration. The logic bench now builds with it allowed, and
every case's figures and log at tt are the same as before.

The fresh-clone CI run of a507d8c on 2026-12-21 ended SIGNOFF OPEN with every miss on
signoff/pending, and all four faults were caught as before. make check took 47.3
minutes and 353 CPU-minutes: 38.4 minutes and 298 CPU-minutes of benches, then 8.6
minutes and 53 CPU-minutes of faults, against 73.0 and 423 in the run of caaecef. That
is still over the project's 45 minutes and 330 CPU-minutes. Where it stands:

- The loop bench at ff sets the benches' phase. It starts about 7 minutes in, as the
  first model and osc jobs end, and its settling, free, held and whole runs take 26 of
  its 29.7 minutes in sequence, each from the state the one before leaves. The whole run
  at ff, 46600 time points at 2.2 ps, is 17 minutes of it.
- The faults add 8.6 minutes after the benches. The flow under the SDC fault takes 6.7
  of them, and the model bench under the pump fault about 3 a corner, two corners and
  then the third.
- The loop bench took 25 to 34 CPU-minutes a corner, the flow 15, push 13 to 15,
  divider 12 to 15, noise 10 to 13, model 9 to 11 and pump 7 to 7.4.
- Levers not yet taken: a settling run that rejects fewer of its steps (30 to 44% of
  its attempted points) and still leaves the whole loop the start state that the spur
  depends on, the noise bench's kicks spaced by the ring's own recovery at each corner,
  the divider's settling period, and the push bench's sine run, now half of that bench.

CI time, third round
--------------------

Each bench was run at tt, and at ss and ff where its runs changed (signoff sim,
2026-12-21, beside the other benches under loads of 2 to 22), against the CI run of
a507d8c. Time points and Newton iterations, which the load does not move, are given
where CPU seconds would mislead. Largest first:

- Pin access in the flow spent about 40% of its time in glibc's malloc and free, and
  detailed routing 16%. The kit's tools now run with jemalloc preloaded, which CI
  installs, and on eight threads, which cost no more CPU than four in routing's first
  pass (266 and 264 CPU-s under a load of 16). Under a load of 2 to 6 the flow bench
  took 679 CPU-s and 195 s against 832 and 328, and under the SDC fault 795 CPU-s and
  253 s. Every stage database, the SPEF and every timing report are the same byte for
  byte. The second round had timed jemalloc on routing's first pass alone, where it
  gives 242 against 252 CPU-s.
- The pump's mismatch seeds ran the nominal's 40-step staircase, though their figures
  are fixed once it has passed their compliance edges and match range. On the records of
  the CI run of a507d8c, 28 steps gave every figure at ss and fewer did elsewhere. The
  seeds stop at 30, and a seed whose curves end inside its edges runs again on 40. The
  nominal keeps 40 steps, since its code 7 ramp at ss is read 24 ns after it starts from
  where the staircase leaves vctrl, and 30 steps moved the code ratio from 2.70673 to
  2.70606. Its unread code 0 down ramp is gone. The pump takes 13% fewer Newton
  iterations at tt, and the pfd run, which now stops 0.8 period after its last reference
  edge in place of 1.5, 5.2% fewer time points.
- The divider's counts at the top of its sweep stepped at 1.25 ps, fifty steps a cycle at
  16 GHz, and ratio 16 at tt ran 9 ns at 4 ps before it stopped on a too-small step and
  ran again at 2 ps. Counts above 10 GHz step at 2 ps, still nine steps on the 18.75 ps
  input edge, with one retry at 1.25 ps, ratio 16 at tt starts at 2 ps, and each group of
  ratios starts its longest run first. The bench takes 352k, 318k and 415k Newton
  iterations at tt, ss and ff against 402k, 344k and 445k. The counted output rises at
  16 GHz moved by at most 0.5 ps, and at ss four ratios start one input cycle earlier.
- When the fit's divider search miscounts at its first trial, 1.5 times the fastest ring
  frequency, it halves twice between that trial and the fastest ring frequency, in place
  of three times down from 4 GHz. That is one run fewer at ff and in the loop bench at tt
  and ff. fit_div_fmax at ff reads 12.85 GHz in place of 11.17 (14.22 GHz miscounts), and
  no row reads it. The fit runs eight runs at once in place of four, so each of its two
  stages takes two rounds. A fixed ring deck took 11.4 and 11.7 CPU-s with 19 and 29
  processes on the eight cores, so the extra workers cost no CPU. In the CI run of a513249
  the model bench took 4.6 to 4.7 minutes a corner in place of 6.5, and the loop bench
  started 4.7 to 6 minutes in, in place of 6.5 to 6.9.
- Only the model's time-step code is built at -O3, and its start-up code and the analog
  testbench at -O0. A cold build takes 87 CPU-s against 131. The time-step objects are
  the same bytes as before, so every case log and trace is unchanged.
- The push bench's seeds 2 and 3 walk from the first seed's band in two or three runs in
  place of the five-run search, and the untrimmed step runs beside the calibration. It
  makes 36 or 37 runs in place of 42, with 2.0 to 2.6% fewer time points.
- The noise bench runs the lock run of the band's neighbour, on the side that the search
  line points to, beside the searched band's, and its runs go to worker processes, so
  that its log gives each run's time points, Newton iterations, CPU and wall time. At tt
  the three kick runs took 333 of its 551 CPU-s, the edge transient 85, the lock runs 40,
  the frozen ring points 33 and the rest 61. Its wall time at tt fell from 454 to 396 s
  with the same runs.
- The loop bench runs the three gain points of its ring at once, and the phase
  detector's bench runs at full priority. Under the reset-delay fault, beside the pump
  fault's model benches, nice 5 had held it to a third of a core, 379 s of wall time for
  109 CPU-s at tt, and it ended the faults phase (CI run of a70d301).

Levers tried and left:

- Table windows read on their last whole cycle over 2.0 guessed periods in place of the
  mean over 2.5 took 10% fewer time points from the ring table's runs and read nearer the
  settled ring at every corner. In the CI run of abd2e99 they moved loop_peaking by
  +0.0005 dB at tt and +0.0067 dB at ss, loop_bandwidth by -0.25, +0.66 and -0.10% and
  ramp_margin at tt by -0.03 mV, so they were taken back. A fit startup 20% shorter read
  first windows up to 1.2e-3 off the settled ring at tt, and ring steps of 5.0 and 6.1 ps
  stopped band 0 at tt on a too-small step.
- Seed 1's push sine, run alone at tt, read 0.15742, 0.15704, 0.15663 and 0.15505 GHz/V
  at 102, 51, 41 and 26 steps a ring cycle. A coarser step only reads the pushing lower,
  so the step stays.
- Noise kicks four cycles apart with three left out, read off the tt and ff kick records,
  moved Gamma_dc of the first stage by -0.16% and +0.24%. Kicks from 2.5 ns left edges
  over a picosecond off their fit. The sparse solver took 3.3 times the iterations on the
  ff edge transient.
- The pump's hold deck on 20 ns steps raised the droop from 2.475 to 2.494 uV at tt, and
  the pfd run at 2.5 ps moved the charge gain from 72.19 to 71.96 uA.
- All six model ramps at once took 19 in place of 16 CPU-s a ramp. Link-time
  optimisation took 6.9% off a ramp's instructions, but its link step misses ccache.
- Shorter osc windows read the ring still settling, up to 3.5e-4 off the present read
  on the records of the CI run of a507d8c. The osc deck on KLU took 12.6 s against 10.3 on
  the sparse solver, and the loop's free run on the sparse solver 73.6 s against 66.4 on
  KLU, so no deck changes solver.

This machine's speed moves by a factor of about two within a run. A fixed ngspice deck,
run every two minutes beside the CI runs of a70d301 and a513249, took 7.9 to 16.2 s of
user time, against 8.9 to 10.4 s on the idle machine. Between the CI runs of a507d8c and
abd2e99 the osc bench, whose runs did not change, took 35% less CPU, and the loop's
settling and whole runs, with the same time points and iterations, 9 to 21% less. The
cuts above are therefore given in time points and iterations, and the CPU-minutes of a
CI run stand for that run.

Fresh-clone CI runs of bash .ci/run on 2026-12-21, each SIGNOFF OPEN with every miss on
signoff/pending and all four faults caught:

.. list-table:: make check, wall and CPU minutes (/usr/bin/time)
   :header-rows: 1

   * - tree
     - wall
     - CPU
     - benches
     - faults
   * - a507d8c
     - 47.3
     - 352.5
     - 38.4 min, 298 CPU-min
     - 8.6 min, 53 CPU-min
   * - abd2e99, with the table windows above
     - 35.2
     - 263.8
     - 29.3 min, 229 CPU-min
     - 5.7 min, 34 CPU-min
   * - a70d301
     - 37.8
     - 275.0
     - 29.7 min, 226 CPU-min
     - 7.9 min, 48 CPU-min
   * - a513249, with the phase detector's bench at full priority
     - 37.5
     - 281.6
     - 31.4 min, 240 CPU-min
     - 5.9 min, 41 CPU-min

Every run is within the project's 45 minutes and 330 CPU-minutes, and short of its aim
of 30 and 240. In the run of a513249 the loop bench at ff ended 47 s before the benches'
phase, and the flow under the SDC fault set the faults' 5.9 minutes. Every printed
figure of every bench and fault in that run is the same as in the run of a507d8c, but
for fit_div_fmax_ghz at ff.
