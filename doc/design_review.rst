Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan. The first review (R1 to R11) changed the plan. The second (S1
to S4) came later and was worked through against the blocks as built. The third (V1 to
V5) read the first closed loop on transistors. The fourth (W1 to W16) read the whole
built specification and reran CI in a fresh clone; its findings join the table as they
are worked. Each finding is kept with the test or run that covers it, or with the note
that its part is not built yet. A finding whose part is not built stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Loss of lock stayed armed after first lock, so the first calibration window (2
       counts from the injector, 6 to 15 from the trial trim) raised it and the
       sequencer restarted forever. Standby entry raised it too.
     - breaks the design
     - Loss of lock is armed only in the locked state, and leaving that state clears
       lock without raising it. Calibration runs before the first lock.
     - logic bench cases cold_n14, cold_n16, cold_n18 and div_lock_14_16 at every
       parameter set (no lol raised); model bench cold_start_us
   * - R2
     - The trim moves the tail current at a fixed vctrl, but the band was searched before
       calibration, so at ss vctrl ends 20 to 60 mV past its mark during the ramp.
     - misses ramp rows
     - Band search again at the final trim. Tuning of at least 15% to either mark, drift
       at most 8%, centring within half a step.
     - osc bench prints tune_low_pct and tune_high_pct at each corner; model bench
       ramp_margin_mv and ramp_lol at tt, ss and ff, from both ends, worst of N = 14, 16
       and 18
   * - R3
     - At ss the tail M0 kept about 80 mV of Vsd, so 1 + gds0/gm0 rose above the top
       code and calibration ended at 31 with cal_fail.
     - misses pushing at ss
     - M0 keeps at least 150 mV at ss with the injector on. G spans 1.00 to 1.25, with
       1 + gds0/gm0 in the middle half.
     - push bench prints gds_gm_m0 and the chosen code at each corner; pushing rows
   * - R4
     - A vb0 pole at 400 MHz lags vddo by 2.9 degrees at 20 MHz, and the trim cancels
       only the in-phase part of the response.
     - misses pushing_sine
     - vb0 lags vddo by at most 0.3 degrees at 20 MHz. Its capacitance goes to vddo.
     - push bench prints the in-phase and quadrature parts at 20 MHz; pushing_sine row
   * - R5
     - A 10:1 mirror from Mb0 to M0 multiplies the replica's noise 21 times, 3.9 ps of
       jitter at ss.
     - misses jitter at ss
     - The tail mirrors the replica 2:1, and tail and replica have their own line in
       the noise budget. The budget then found the line at 18 ps, from the thermal
       noise of the bias core and the 10 uA reference that the replica copies about
       200 times into the tail. The bias core now runs at about 1.25 mA a branch and the
       replica's reference at 160 uA.
     - noise bench jitter_ps and jitter_tail_ps at tt, ss and ff (3.25, 2.68 and
       3.17 ps in the CI run of a507d8c on 2026-12-21); doc/failures.rst, Jitter
   * - R6
     - A whole transistor loop may not settle within the CI budget.
     - misses the CI aim
     - Measure the cost of one reference cycle first, and use the specification's two
       runs where settling would take over 30 minutes a corner.
     - loop bench log; the CPU figure in README
   * - R7
     - At N = 18 one count is 0.22 GHz/V, so the search can stop 0.44 GHz/V from the
       optimum.
     - degrades pushing margin
     - Calibration counts with the divider at 8. The Gray counter then runs at up to
       1.31 GHz (band 31 at ff), and the flow times it at that rate.
     - logic bench cold-start cases check the trim code against the optimum of the
       fitted pushing; the divider bench counts ratio 8; the flow bench's setup and
       hold slack at the slow and fast corners with the fb clock at 762 ps
   * - R8
     - The preset through the pump's buffer carried its offset, about 21 mV at 15 mV a
       device.
     - degrades ramp_margin
     - Preset through a switched pair of 10 kOhm resistors across the rail.
     - pump bench preset_error_mv over three mismatch seeds
   * - R9
     - A search ending at code 0 never measured code 0, so cal_fail was set when the
       optimum lay between 0 and 1.
     - false failure flag
     - Count code 0 once more, and set cal_fail only if G is still too large there.
     - push bench search (benches/push.py); logic bench case cal_zero
   * - R10
     - The loop table left out the vr pole, the vb0 pole and the divider latency, so the
       ff bandwidth reached 21 MHz.
     - misses loop_bandwidth at ff
     - vr pole above 1 GHz, loop re-centred, model carries both poles and the latency.
     - osc bench prints vr_pole_ghz; model bench bw_mhz and peaking_db at tt, ss and
       ff, with both poles and the latency in the model
   * - R11
     - Port slips: the bias block's vmid had no receiver, the pump had no vmid input, and
       outbuf's ibias was only in the diagram.
     - would stop the first netlist
     - Ports corrected.
     - spice/pesclk_core.sp elaborates in the loop bench
   * - S1
     - Calibration holds vctrl at the preset vmid with the preset left on, and the preset
       divider sits across vddo. The injector's 10 mV step moves vctrl 5 mV, which the
       search reads as 2.4 GHz/V of pushing, so the ring ends overcompensated or at code
       31 with cal_fail. The push bench has no pump, so its rows pass.
     - misses pushing rows in lock
     - Preset with the injector off, then release preset and keep hold through the three
       windows of each step.
     - pump bench hold_droop_mv and the vctrl move on a 10 mV rail step under hold; the
       model asserts that preset and the injector are never on together, in every
       logic bench case
   * - S2
     - At ss with N = 18, acquisition with UP on most of the time can take the ring to
       5.5 GHz, past a divider that counts only to 1.1 times band 31 at vmid. The
       divider then drops edges, the pump rails vctrl, and the PLL hangs.
     - breaks the design
     - The divider and outbuf must count right at band 31 with vctrl at the highest level
       the pump reaches, at every corner. Acquisition gets a timeout that presets and
       retries.
     - divider bench div_margin row at every corner; logic bench case runaway
   * - S3
     - A DIV write from 14 to 16 or 18 reacquires at the old band, 14 or 29% off
       centre, so the loop locks near a mark or never.
     - loses lock over temperature
     - Every accepted DIV change runs the band search first, and a change made in standby
       searches on exit.
     - logic bench cases div_lock_14_16, div_lock_14_18, div_standby_14_16 and
       div_standby_14_18
   * - S4
     - A steady frequency error below 1/256 reads 255 or 256 in every window, so lock is
       set while the output slips a period every 333 cycles.
     - false lock
     - A signed running sum of count errors over consecutive windows refuses lock or
       raises loss of lock at two.
     - logic bench case false_lock
   * - V1
     - CI took 54 to 81 minutes, the loop bench 35 to 60 of them a corner and its
       settling run 33 minutes at tt. The pump's 334 one-fin devices were half the
       loop's devices, and the benches' own pools started up to ten ngspice runs beside
       signoff's eight jobs.
     - blocks every later landing
     - Pump devices merged with the same mismatch statistics, the settling run's step
       grows between edges, each bench caps its workers at two.
     - README bench times and the whole .ci/run time from the fresh-clone CI run
   * - V2
     - The PFD fault does not bite, since 65 ps pulses without the reset delay still
       switch the pump fully.
     - a fault that cannot fail
     - The PFD fault stays as a listed miss. The output buffer's clkn pull-up at the
       divider driver's size is added as a second circuit slip, and the pump mirror at
       four times its size moves the model's bandwidth.
     - faults outbuf_clkn_driver (outbuf bench) and pump_mirror_4x (model bench)
   * - V3
     - pushing_step at ss is 0.95 GHz/V against 1.0. The code step is coarse against one
       count, and the rail response is even while the calibration nulls the falling
       step only.
     - threatens pushing at ss in the doubled-wire view
     - Each fractional cell sits on a 2 kOhm source resistor, so its current follows
       the rail nearly linearly. The push bench counts after the injector's rail has
       settled, reads the step against a settled window and draws mismatch per fin.
       Pushing is the worse of a rising and a falling step.
     - push bench at tt, ss and ff in the doubled-wire view (step figures per sign and
       the code step printed); push bench at the crossings (doc/margins.rst); the
       stretch rows stand on signoff/pending
   * - V4
     - The loop and its benches ran N = 16 and the band nearest 4 GHz only.
     - could hide ramp and cold-start misses
     - Cold start, ramp margin and ramp loss of lock are the worst of N = 14, 16 and 18,
       and so are bandwidth and peaking.
     - model bench at tt, ss and ff
   * - V5
     - pump_match is 10.6 to 13.0% against 5%, pump_compliance_low 0.20 V against 0.15 V.
     - degrades margin
     - Third attempt: units of 48 (source) and 96 (sink) fins at low density, an
       eight-unit replica, wide amplifier pairs and a smaller replica-loop capacitor.
       Match and low compliance now pass at tt, ss and ff. At ss and -20 C the replica
       loop still fails at the bottom of the range.
     - pump bench at tt, ss and ff and at the crossings (doc/margins.rst); static phase
       and spur rows of the loop bench at every corner
   * - W16
     - A fresh-clone bash .ci/run took 2 h 25 min and 706 CPU-minutes on an 8-core
       2.0 GHz machine and ended SIGNOFF FAIL: the model bench ran out of its 45 minutes
       at two corners, and the flow bench out of its 20 under the SDC fault. The loop
       bench took 64 to 71 minutes a corner.
     - main is not green on a fresh machine
     - Each bench prints its CPU and wall seconds. The noise budget is its own bench, so
       the pump-mirror fault reruns only the model bench. The loop bench takes the
       controller's power from a synthesised estimate, its settling run steps long
       between edges, and the flow's repair is bounded. Push, divider, osc, pfd, fit and
       noise runs lost work that no figure reads (doc/failures.rst, CI time). The
       model's Verilator builds go through ccache and its ramps run at half the CPU,
       the loop bench builds beside its fit, the
       push and fit runs start settled, the pump's hold runs on its own deck, the flow
       runs in two sessions, and benches off the loop's path run under nice 5
       (doc/failures.rst, CI time, second round). The flow runs with jemalloc on eight
       threads, the fit eight runs at once, the pump's seeds stop their staircase where
       their figures are fixed, and the divider's top counts step at 2 ps
       (doc/failures.rst, CI time, third round). Time-outs are at least twice the
       loaded wall time. The fresh-clone CI run of a513249 took 37.5 minutes and 281.6
       CPU-minutes for make check, SIGNOFF OPEN, with every figure as in the run of
       a507d8c, which took 47.3 and 352.5.
     - README bench table with CPU and wall minutes of each bench at each corner, from
       the fresh-clone CI run of a513249
   * - H1
     - A kept trim code pushes 5.2 to 5.6 GHz/V once temperature or supply moves
       after calibration.
     - misses pushing after trim
     - Not mended after three attempts (Design failures, Ring and replica); row
       pending.
     - push bench, push_held_trim
   * - H2
     - The model signing the loop rows ran 41.6 to 77.9% off the transistors' step.
     - model_agreement judged on a patched model
     - The fit adds ring rows at every kept band and trim.
     - loop bench, model_fitted_step, model_ring_lock, model_ring_gain
