pump: charge pump currents, range, preset and hold on the loop filter
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param edge=25p supply_step=10m

* SCHEDULE
* preset from 50 mV and hold, then the ramps
.param t_preset=10n t_release=4010n t_step=29250n t_restore=39250n
.param t_start=39300n t_up4=39900n t_down4=40900n t_sweep=41900n
.param sweep_steps=40 sweep_period=40n sweep_on=16n t_sweep_end=43500n t_reset=44200n
.param t_up7=44210n t_down7=44710n t_idle7=45210n
.param t_up0=45220n t_down0=46120n t_idle0=47020n t_stop=47030n

* SUPPLY
Vsupply supply 0 PWL(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd-supply_step}
+ {t_restore} {vdd-supply_step} {t_restore+1n} {vdd})
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}

* BIAS
Xbias vddo ibias ibias_rep ibias_inj ibias_buf vddo 0 bias

* PUMP SWITCH DRIVE
* Down to the bottom, a full ramp up and down at code 4, then a staircase upward in
* which every step ends with both currents on, so vctrl rests on C1 and the meter
* reads their difference. The filter resistor lifts vctrl by Icp*R while one current
* flows alone, which hides the bottom of the up ramp and the top of the down ramp.
* Back to the bottom, then up and down at codes 7 and 0.
Vup up_source 0 PWL(0 0 {t_up4} 0 {t_up4+edge} {vdd} {t_down4} {vdd} {t_down4+edge} 0
+ {t_sweep} 0 {t_sweep+edge} {vdd} {t_sweep_end} {vdd} {t_sweep_end+edge} 0
+ {t_up7} 0 {t_up7+edge} {vdd} {t_down7} {vdd} {t_down7+edge} 0
+ {t_up0} 0 {t_up0+edge} {vdd} {t_down0} {vdd} {t_down0+edge} 0)
Vupb upb_source 0 PWL(0 {vdd} {t_up4} {vdd} {t_up4+edge} 0 {t_down4} 0 {t_down4+edge} {vdd}
+ {t_sweep} {vdd} {t_sweep+edge} 0 {t_sweep_end} 0 {t_sweep_end+edge} {vdd}
+ {t_up7} {vdd} {t_up7+edge} 0 {t_down7} 0 {t_down7+edge} {vdd}
+ {t_up0} {vdd} {t_up0+edge} 0 {t_down0} 0 {t_down0+edge} {vdd})
Vdn dn_ramps 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd} {t_up4} {vdd} {t_up4+edge} 0
+ {t_down4} 0 {t_down4+edge} {vdd} {t_sweep} {vdd} {t_sweep+edge} 0
+ {t_sweep_end} 0 {t_sweep_end+edge} {vdd} {t_reset} {vdd} {t_reset+edge} 0
+ {t_down7} 0 {t_down7+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0
+ {t_down0} 0 {t_down0+edge} {vdd} {t_idle0} {vdd} {t_idle0+edge} 0)
Vdn_steps dn_source dn_ramps PULSE(0 {vdd} {t_sweep+sweep_period-sweep_on} {edge} {edge}
+ {sweep_on-2*edge} {sweep_period} {sweep_steps})
Vdnb dnb_ramps 0 PWL(0 {vdd} {t_start} {vdd} {t_start+edge} 0 {t_up4} 0 {t_up4+edge} {vdd}
+ {t_down4} {vdd} {t_down4+edge} 0 {t_sweep} 0 {t_sweep+edge} {vdd}
+ {t_sweep_end} {vdd} {t_sweep_end+edge} 0 {t_reset} 0 {t_reset+edge} {vdd}
+ {t_down7} {vdd} {t_down7+edge} 0 {t_idle7} 0 {t_idle7+edge} {vdd}
+ {t_down0} {vdd} {t_down0+edge} 0 {t_idle0} 0 {t_idle0+edge} {vdd})
Vdnb_steps dnb_source dnb_ramps PULSE(0 {-vdd} {t_sweep+sweep_period-sweep_on} {edge} {edge}
+ {sweep_on-2*edge} {sweep_period} {sweep_steps})
Xup_buffer 0 vddo up_source up BUFx2_ASAP7_75t_R
Xupb_buffer 0 vddo upb_source upb BUFx2_ASAP7_75t_R
Xdn_buffer 0 vddo dn_source dn BUFx2_ASAP7_75t_R
Xdnb_buffer 0 vddo dnb_source dnb BUFx2_ASAP7_75t_R

* CONTROLS
* code 4 through the staircase, then 7 and 0 for the ratio
Vhold hold 0 PWL(0 {vdd} {t_start} {vdd} {t_start+edge} 0)
Vpreset preset 0 PWL(0 0 {t_preset} 0 {t_preset+edge} {vdd} {t_release} {vdd} {t_release+edge} 0)
Vicp2 icp2 0 PWL(0 {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)
Vicp1 icp1 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)
Vicp0 icp0 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {vdd} {t_idle7} {vdd} {t_idle7+edge} 0)

* PUMP AND FILTER
Xpump up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl_pump vddo 0 cp
Vmeter vctrl_pump vctrl 0
Xfilter vctrl 0 lf
.ic v(vctrl)=50m v(xfilter.nz)=50m

* Solver aids: without 1 fF on every node (cshunt) and a tight truncation tolerance,
* ngspice stalls on the BSIM-CMG devices at switching edges (timestep too small).
* One mismatch seed at ff needs more operating-point iterations (itl1).
.option method=trap reltol=1e-4 trtol=0.1 cshunt=1e-15 itl1=1000
.tran 10p {t_stop} 0 2n
.control
run
wrdata pump.dat v(vctrl) i(vmeter) v(vddo)
.endc
.end
