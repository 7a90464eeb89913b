loop_ring: ring frequency at one band and control voltage, as the loop runs it
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param vtune=0.35 span=4n step=4p
.param band_bit4=1 band_bit3=0 band_bit2=0 band_bit1=0 band_bit0=0
.option method=trap klu

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 {vdd}

* CONTROLS
Vtune vctrl 0 {vtune}
Ven en 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vband4 band4 0 {vdd*band_bit4}
Vband3 band3 0 {vdd*band_bit3}
Vband2 band2 0 {vdd*band_bit2}
Vband1 band1 0 {vdd*band_bit1}
Vband0 band0 0 {vdd*band_bit0}

* BIAS AND OSCILLATOR
* trim code 16
Xbias en ibias_cp ibias_rep ibias_inj ibias_buf vddo 0 bias
Xreplica vctrl
+ low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ ibias_rep vb0 vr vddo 0 replica
Xring vr band4 band3 band2 band1 band0 en outp outn vddo 0 ring
Xoutbuf outp outn en ibias_buf clkp clkn clk_div vddo 0 outbuf

* unused bias branches see their own receivers
Ncp_load ibias_cp ibias_cp vddo vddo pmos_lvt nfin=8 l=40n     $ pump input diode
Ninj_load ibias_inj ibias_inj 0 0 nmos_lvt nfin=2 l=40n        $ injector diode

* LOADS
Xloadp 0 logic clkp loadp INVx4_ASAP7_75t_R
Xloadn 0 logic clkn loadn INVx4_ASAP7_75t_R
Cloadp clkp 0 10f
Cloadn clkn 0 10f
Cdivider clk_div 0 1f                                          $ divider input gate

* WIRE LOAD
Cw1 vb0 0 {cwire_rr}
Cw2 vr 0 {cwire_rr}
Cw3 outp 0 {cwire_rr}
Cw4 outn 0 {cwire_rr}
Cw5 ibias_rep 0 {cwire}
Cw6 ibias_buf 0 {cwire}
Cw7 clk_div 0 {cwire}

.tran 1p {span} 0 {step}
.save v(clk_div) v(vr)

.control
run
wrdata loop_ring.dat v(clk_div) v(vr)
.endc
.end
