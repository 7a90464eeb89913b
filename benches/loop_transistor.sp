loop_transistor: whole loop on transistors from preset codes and control voltage
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param fref=250meg stop=130n release=7n tref=5n vstart=0.35 nzstart=0.35 step=4p
.param band_bit4=1 band_bit3=0 band_bit2=0 band_bit1=0 band_bit0=0
.param icp_bit2=1 icp_bit1=0 icp_bit0=0
.option method=trap klu

* SUPPLY
* The rails rise from zero, because the operating point of the whole loop at
* full supply does not converge at every corner.
Vsupply supply 0 pwl(0 0 100p {vdd})
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 pwl(0 0 100p {vdd})

* REFERENCE
* A pulse source breaks the time step at its corners, which the buffer's input
* parasitics cannot follow with trap integration, so the edges are smooth:
* 10 to 90 percent in 25 ps. The first edge rises at tref and none comes before it.
Bref ref_source 0 V = {vdd}*0.5*(1 + tanh(56*sin(2*pi*fref*(time - tref))))*u(time - tref + 0.25/fref)
Rref ref_source ref_pad 50
Xref_buffer 0 logic ref_pad ref BUFx2_ASAP7_75t_R

* CONTROLS
* The pump holds until release, after the divider has started.
Vhold hold 0 pwl(0 0 100p {vdd} {release} {vdd} {release+25p} 0)
Ven en 0 pwl(0 0 100p {vdd})
Vhigh high 0 pwl(0 0 100p {vdd})
Vlow low 0 0
Vicp2 icp2 0 pwl(0 0 100p {vdd*icp_bit2})
Vicp1 icp1 0 pwl(0 0 100p {vdd*icp_bit1})
Vicp0 icp0 0 pwl(0 0 100p {vdd*icp_bit0})
Vband4 band4 0 pwl(0 0 100p {vdd*band_bit4})
Vband3 band3 0 pwl(0 0 100p {vdd*band_bit3})
Vband2 band2 0 pwl(0 0 100p {vdd*band_bit2})
Vband1 band1 0 pwl(0 0 100p {vdd*band_bit1})
Vband0 band0 0 pwl(0 0 100p {vdd*band_bit0})

* CORE
* trim code 16, divide by 16, injector off
Xcore ref en hold low icp2 icp1 icp0 band4 band3 band2 band1 band0
+ low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ low low low low low low clkp clkn vddo 0 pesclk_core

* LOADS
Xloadp 0 logic clkp loadp INVx4_ASAP7_75t_R
Xloadn 0 logic clkn loadn INVx4_ASAP7_75t_R
Cloadp clkp 0 10f
Cloadn clkn 0 10f

* START
.ic v(xcore.vctrl)={vstart} v(xcore.xlf.nz)={nzstart}
.tran 1p {stop} 0 {step}
.save v(ref) v(xcore.fb) v(xcore.vctrl) v(xcore.clk_div) v(xcore.up) v(xcore.dn) i(vsupply) v(vddo)

.control
run
wrdata loop_transistor.dat v(ref) v(xcore.fb) v(xcore.vctrl) v(xcore.clk_div) v(xcore.up) v(xcore.dn) i(vsupply)
.endc
.end
