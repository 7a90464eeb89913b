pfd: phase detector on the charge pump and loop filter, feedback phase swept cycle by cycle
.param cwire=0.15f cwire_rr=0.15f
.param fref=250meg release=2n tref=8n edge=25p maxstep=2p
.param cycles=6 offset=0 step=0 later_cycles=5 later_offset=0 later_step=0 tail=0.8

* The current tolerance is 100 pA, not the default 1 pA. At 1 pA Newton needs about
* ten iterations a step on the leakage-level currents of idle nodes while the bias and
* pump settle, and the time step collapses about 4 ns into the run. At tt the figures
* read the same at 10 pA and 1 nA. No capacitance is added to any node.
* In the zero-phase cycle the reference and feedback edges fall on one instant, and
* their breakpoints can come out a rounding error apart. With the first edge at 16 ns
* the step between them failed at ff (timestep too small), so breakpoints within 1 fs
* are taken as one (minbreak), which also holds with the first edge at 8 ns.
.option method=trap reltol=1e-4 abstol=1e-10 minbreak=1e-15

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 {vdd}

* REFERENCE AND FEEDBACK
* Both cross mid-rail first at tref. Feedback lags by offset at the first edge and
* by step more at each later one, for cycles edges. A second sweep (later_) follows,
* so that both sweeps share one start-up of the bias and pump.
Vref ref_source 0 PULSE(0 {vdd} {tref-edge/2} {edge} {edge} {0.5/fref-edge} {1/fref})
Vfb fb_source fb_later PULSE(0 {vdd} {tref+offset-edge/2} {edge} {edge} {0.5/fref-edge} {1/fref+step} {cycles})
Vfb_later fb_later 0 PULSE(0 {vdd} {tref+cycles/fref+later_offset-edge/2} {edge} {edge} {0.5/fref-edge}
+ {1/fref+later_step})
Rref ref_source ref_pad 50
Rfb fb_source fb_pad 50
Xref_buffer 0 logic ref_pad ref BUFx2_ASAP7_75t_R
Xfb_buffer 0 logic fb_pad fb BUFx2_ASAP7_75t_R

* DETECTOR
Xpfd ref fb up upb dn dnb vddo 0 pfd

* PUMP AND FILTER
* Code 4 with hold off. Preset holds vctrl at mid-rail and lets go 6 ns before
* the first edge.
* The meter reads the charge into the filter.
Vhold hold 0 0
Vpreset preset 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vbias_en bias_en 0 {vdd}
Xbias bias_en ibias ibias_rep ibias_inj ibias_buf vddo 0 bias
* unused branches end in the diodes their blocks would give them; an open drain
* leaves the matrix singular
Nrep_load ibias_rep ibias_rep vddo vddo pmos_lvt nfin=8 l=40n     $ as the pump's own diode
Nbuf_load ibias_buf ibias_buf vddo vddo pmos_lvt nfin=8 l=40n     $ as the pump's own diode
Ninj_load ibias_inj ibias_inj 0 0 nmos_lvt nfin=4 l=40n           $ a diode for the 10 uA source
Xpump up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl_pump vddo 0 cp
Vmeter vctrl_pump vctrl 0
Xfilter vctrl 0 lf

* START
* The run starts from its operating point with the nodes below held, so the bias
* and pump are settled at the first step. Started cold from the same nodes, the
* run took 40 ns of 2 ps steps to reach the same state. The preset lets go at 2 ns,
* as the circuit holds its operating point until then. Against a release at 10 ns the
* figures read the same at tt, ss and ff, and the per-cycle charges within 0.0005 fC.
.ic v(vddo)={vdd} v(vctrl)={vdd/2} v(xfilter.nz)={vdd/2}
.ic v(xpfd.aup)={vdd} v(xpfd.bup)={vdd} v(xpfd.qup)=0
.ic v(xpfd.adn)={vdd} v(xpfd.bdn)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.nand)={vdd} v(xpfd.rst)=0
* the run ends tail periods after its last edge, once that cycle's window has closed
.tran 1p {tref+(cycles+later_cycles-1+tail)/fref} {tref-2/fref} {maxstep}

.control
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xpump.up_out_gate) v(xpump.down_out_gate) i(vmeter)
run
wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xpump.up_out_gate) v(xpump.down_out_gate) i(vmeter)
.endc
.end
