outbuf duty, swing and power
.param vdd=0.7 rscale=1 cscale=1
.param cwire=0.15f cwire_rr=0.15f
.param freq=4g swing=0.45 edge=20p cycles=24 window=16 step=1p
.option method=trap klu rshunt=1e12

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vddo {2*rscale}
cdecap vddo 0 {100p*cscale}
vload load 0 {vdd}

* RING STAND-IN
* Two kit inverters on a rail at the ring's swing give a complementary
* 0-to-vr input with real edges and source impedance.
vring ringrail 0 {swing}
vphase phase 0 pulse(0 {swing} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vantiphase antiphase 0 pulse({swing} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
xdrivep 0 ringrail antiphase inp INVx1_ASAP7_75t_R
xdriven 0 ringrail phase inn INVx1_ASAP7_75t_R

* BUFFER AND LOADS
* The kit inverter on clk_div stands in for the divider's input gate.
iref ibias 0 10u
xbuf inp inn vddo ibias clkp clkn clk_div vddo 0 outbuf
xloadp 0 load clkp loadp INVx4_ASAP7_75t_R
xloadn 0 load clkn loadn INVx4_ASAP7_75t_R
cloadp clkp 0 10f
cloadn clkn 0 10f
xloaddiv 0 load clk_div loaddiv INVx1_ASAP7_75t_R

.tran {step} {cycles/freq} 0 {step} uic
.meas tran isupply avg i(vsupply) from={(cycles-window)/freq} to={cycles/freq}

.control
run
wrdata waves v(clkp) v(clkn) v(clk_div) v(inp) v(inn)
quit
.endc
.end
