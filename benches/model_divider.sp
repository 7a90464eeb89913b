model_divider: divider behind the output buffer at one input frequency and ratio
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param freq=4g swing=0.45 edge=20p cycles=98 step=2p
.param ext=0 p3=0 p2=0 p1=0 p0=0
* rshunt ties every node to ground through 1 Tohm, as on the divider's own bench:
* the dynamic stages leave internal nodes undriven.
.option method=trap klu rshunt=1e12

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vdivider_meter vddo divider_supply 0
Vload load 0 {vdd}

* RATIO
Vext ext 0 {ext*vdd}
Vp3 p3 0 {p3*vdd}
Vp2 p2 0 {p2*vdd}
Vp1 p1 0 {p1*vdd}
Vp0 p0 0 {p0*vdd}

* RING STAND-IN
* Two kit inverters on a rail at the ring's swing give the buffer a complementary
* 0-to-vr input with real edges and source impedance.
Vring ring_rail 0 {swing}
Vphase phase 0 PULSE(0 {swing} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
Vantiphase antiphase 0 PULSE({swing} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
Xdrivep 0 ring_rail antiphase inp INVx1_ASAP7_75t_R
Xdriven 0 ring_rail phase inn INVx1_ASAP7_75t_R

* BUFFER AND LOADS
Iref ibias 0 10u
Xbuffer inp inn vddo ibias clkp clkn clk_div vddo 0 outbuf
Xloadp 0 load clkp loadp INVx4_ASAP7_75t_R
Xloadn 0 load clkn loadn INVx4_ASAP7_75t_R
Cloadp clkp 0 10f
Cloadn clkn 0 10f

* DIVIDER
* The two devices copy the gate load of the detector's fb input.
Xdivider clk_div vddo p3 p2 p1 p0 ext out divider_supply 0 divider
Nfbp fbload out vddo vddo pmos_rvt nfin=2 l=20n
Nfbn fbload out 0 0 nmos_rvt nfin=3 l=20n
Cw1 fbload 0 {cwire}
Cw2 clk_div 0 {cwire}
Cw3 out 0 {cwire}

* The rail starts charged, so the count settles within the first two output periods.
.ic v(vddo)={vdd}
.tran {step} {cycles/freq} 0 {step} uic

.control
run
wrdata model_divider.dat v(clk_div) v(out) i(vdivider_meter)
.endc
.end
