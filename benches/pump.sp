pump: charge pump currents, range and code ratio on the loop filter
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param edge=25p

* SCHEDULE
* The run starts held at v_held, where the hold deck leaves vctrl, so the pull-down
* starts from the level it would after the hold itself.
.param v_held=0.35
.param t_start=100n t_up4=700n t_down4=1700n t_sweep=2700n
.param sweep_steps=40 sweep_period=40n sweep_on=16n t_sweep_end=4300n t_reset=5000n
.param t_up7=5010n t_down7=5510n t_idle7=6010n
.param t_up0=6020n t_stop=6925.5n

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}

* BIAS
Xbias vddo ibias ibias_rep ibias_inj ibias_buf vddo 0 bias

* PUMP SWITCH DRIVE
* Down to the bottom, a full ramp up and down at code 4, then a staircase upward in
* which every step ends with both currents on, so vctrl rests on C1 and the meter
* reads their difference. The filter resistor lifts vctrl by Icp*R while one current
* flows alone, which hides the bottom of the up ramp and the top of the down ramp.
* Back to the bottom, then up and down at code 7 and up at code 0 to the end of the run.
Vup up_source 0 PWL(0 0 {t_up4} 0 {t_up4+edge} {vdd} {t_down4} {vdd} {t_down4+edge} 0
+ {t_sweep} 0 {t_sweep+edge} {vdd} {t_sweep_end} {vdd} {t_sweep_end+edge} 0
+ {t_up7} 0 {t_up7+edge} {vdd} {t_down7} {vdd} {t_down7+edge} 0
+ {t_up0} 0 {t_up0+edge} {vdd})
Vupb upb_source 0 PWL(0 {vdd} {t_up4} {vdd} {t_up4+edge} 0 {t_down4} 0 {t_down4+edge} {vdd}
+ {t_sweep} {vdd} {t_sweep+edge} 0 {t_sweep_end} 0 {t_sweep_end+edge} {vdd}
+ {t_up7} {vdd} {t_up7+edge} 0 {t_down7} 0 {t_down7+edge} {vdd}
+ {t_up0} {vdd} {t_up0+edge} 0)
Vdn dn_ramps 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd} {t_up4} {vdd} {t_up4+edge} 0
+ {t_down4} 0 {t_down4+edge} {vdd} {t_sweep} {vdd} {t_sweep+edge} 0
+ {t_sweep_end} 0 {t_sweep_end+edge} {vdd} {t_reset} {vdd} {t_reset+edge} 0
+ {t_down7} 0 {t_down7+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)
Vdn_steps dn_source dn_ramps PULSE(0 {vdd} {t_sweep+sweep_period-sweep_on} {edge} {edge}
+ {sweep_on-2*edge} {sweep_period} {sweep_steps})
Vdnb dnb_ramps 0 PWL(0 {vdd} {t_start} {vdd} {t_start+edge} 0 {t_up4} 0 {t_up4+edge} {vdd}
+ {t_down4} {vdd} {t_down4+edge} 0 {t_sweep} 0 {t_sweep+edge} {vdd}
+ {t_sweep_end} {vdd} {t_sweep_end+edge} 0 {t_reset} 0 {t_reset+edge} {vdd}
+ {t_down7} {vdd} {t_down7+edge} 0 {t_idle7} 0 {t_idle7+edge} {vdd})
Vdnb_steps dnb_source dnb_ramps PULSE(0 {-vdd} {t_sweep+sweep_period-sweep_on} {edge} {edge}
+ {sweep_on-2*edge} {sweep_period} {sweep_steps})
Xup_buffer 0 vddo up_source up BUFx2_ASAP7_75t_R
Xupb_buffer 0 vddo upb_source upb BUFx2_ASAP7_75t_R
Xdn_buffer 0 vddo dn_source dn BUFx2_ASAP7_75t_R
Xdnb_buffer 0 vddo dnb_source dnb BUFx2_ASAP7_75t_R

* CONTROLS
* code 4 through the staircase, then 7 and 0 for the ratio
Vhold hold 0 PWL(0 {vdd} {t_start} {vdd} {t_start+edge} 0)
Vpreset preset 0 0
Vicp2 icp2 0 PWL(0 {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)
Vicp1 icp1 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)
Vicp0 icp0 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)

* PUMP AND FILTER
Xpump up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl_pump vddo 0 cp
Vmeter vctrl_pump vctrl 0
Xfilter vctrl 0 lf
.ic v(vctrl)={v_held} v(xfilter.nz)={v_held}

* Solver aids: without 1 fF on every node (cshunt) and a tight truncation tolerance,
* ngspice stalls on the BSIM-CMG devices at switching edges (timestep too small).
* One mismatch seed at ff needs more operating-point iterations (itl1).
.option method=trap reltol=1e-4 trtol=0.1 cshunt=1e-15 itl1=1000
.tran 10p {t_stop} 0 2n
.control
save v(vctrl) i(vmeter) v(vddo)
run
wrdata pump.dat v(vctrl) i(vmeter) v(vddo)
.endc
.end
