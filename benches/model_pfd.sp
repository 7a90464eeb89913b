model_pfd: reset pulse of the detector at the pump's switch gates, and its supply current
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param tref=0.4n high=300p edge=25p stop=1.1n maxstep=2p
* A hundredth of a femtofarad on every node (cshunt) keeps the solver out of
* sub-femtosecond steps while the pump's idle preset network settles from the start,
* which otherwise costs ten times the run. It lengthens the pulse by about 1 ps
* (45.6 ps against 44.7 ps without it at tt).
.option method=trap reltol=1e-4 cshunt=1e-17

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 {vdd}

* REFERENCE AND FEEDBACK
* Both inputs rise together at tref, so each switch is on for the reset pulse alone.
* One short pulse on each input puts a rising and a falling edge into a short run,
* which gives the detector's charge for one reference cycle.
Vref ref_source 0 PWL(0 0 {tref-edge/2} 0 {tref+edge/2} {vdd} {tref+high-edge/2} {vdd} {tref+high+edge/2} 0)
Vfb fb_source 0 PWL(0 0 {tref-edge/2} 0 {tref+edge/2} {vdd} {tref+high-edge/2} {vdd} {tref+high+edge/2} 0)
Rref ref_source ref_pad 50
Rfb fb_source fb_pad 50
Xref_buffer 0 logic ref_pad ref BUFx2_ASAP7_75t_R
Xfb_buffer 0 logic fb_pad fb BUFx2_ASAP7_75t_R

* DETECTOR
Xpfd ref fb up upb dn dnb pfd_supply 0 pfd
Vpfd_meter vddo pfd_supply 0

* PUMP AND FILTER
Vhold hold 0 0
Vpreset preset 0 0
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vbias_en bias_en 0 {vdd}
Xbias bias_en ibias ibias_rep ibias_inj ibias_buf vddo 0 bias
* unused branches end in the diodes their blocks would give them
Nrep_load ibias_rep ibias_rep vddo vddo pmos_lvt nfin=8 l=40n m=16 $ the pump's own diode, scaled to the 160 uA branch
Nbuf_load ibias_buf ibias_buf vddo vddo pmos_lvt nfin=8 l=40n     $ as the pump's own diode
Ninj_load ibias_inj ibias_inj 0 0 nmos_lvt nfin=4 l=40n           $ a diode for the 10 uA source
Xpump up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl vddo 0 cp
Xfilter vctrl 0 lf

* WIRE LOAD
Cw1 ref 0 {cwire}
Cw2 fb 0 {cwire}

* START
* No operating point, as on the detector's own bench: the run starts from the idle
* state of the detector with the control line at mid-rail.
.ic v(vddo)={vdd} v(vctrl)={vdd/2} v(xfilter.nz)={vdd/2}
.ic v(xpfd.aup)={vdd} v(xpfd.bup)={vdd} v(xpfd.qup)=0
.ic v(xpfd.adn)={vdd} v(xpfd.bdn)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.nand)={vdd} v(xpfd.rst)=0
.tran 1p {stop} 0 {maxstep} uic

.control
run
wrdata model_pfd.dat v(xpump.up_out_gate) v(xpump.down_out_gate) i(vpfd_meter)
.endc
.end
