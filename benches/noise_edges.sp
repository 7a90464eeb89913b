noise_edges: divider behind the output buffer, and the reference buffer, into the phase detector
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param freq=4g swing=0.45 edge=20p tstop=13n step=2p
* rshunt ties every node to ground through 1 Tohm, as on the divider's own bench:
* the dynamic stages leave internal nodes undriven.
.option method=trap klu rshunt=1e12

* SUPPLY
Vsupply supply 0 {vdd} ac 1
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vload load 0 {vdd}
Vlow low 0 0

* RING STAND-IN
* Two kit inverters on a rail at the ring's swing give the buffer a complementary
* 0-to-vr input with real edges and source impedance.
Vring ring_rail 0 {swing}
Vphase phase 0 PULSE(0 {swing} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
Vantiphase antiphase 0 PULSE({swing} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
Xdrivep 0 ring_rail antiphase inp INVx1_ASAP7_75t_R
Xdriven 0 ring_rail phase inn INVx1_ASAP7_75t_R

* OUTPUT BUFFER AND LOADS
Iref ibias 0 10u
Xbuffer inp inn vddo ibias clkp clkn clk_div vddo 0 outbuf
Xloadp 0 load clkp loadp INVx4_ASAP7_75t_R
Xloadn 0 load clkn loadn INVx4_ASAP7_75t_R
Cloadp clkp 0 10f
Cloadn clkn 0 10f

* DIVIDER AT 16
Xdivider clk_div vddo low low low low low fb vddo 0 divider

* REFERENCE
* benches/noise.py writes the source Vref on ref_source, a pulse with 25 ps edges
* for the transient or its level at a frozen point.
Rref ref_source ref_pad 50
Xref_buffer 0 load ref_pad ref BUFx2_ASAP7_75t_R

* DETECTOR
Xpfd ref fb up upb dn dnb vddo 0 pfd

* PUMP GATE LOADS
* The first gate of each of the pump's four steering paths, at its own size.
Nup_load_p up_gate up vddo vddo pmos_lvt nfin=4 l=20n
Nup_load_n up_gate up 0 0 nmos_lvt nfin=4 l=20n
Nupb_load_p upb_gate upb vddo vddo pmos_lvt nfin=8 l=20n
Nupb_load_n upb_gate upb 0 0 nmos_lvt nfin=4 l=20n
Ndnb_load_p dnb_gate dnb vddo vddo pmos_lvt nfin=6 l=20n
Ndnb_load_n dnb_gate dnb 0 0 nmos_lvt nfin=3 l=20n
Ndn_load_p dn_gate dn vddo vddo pmos_lvt nfin=3 l=20n
Ndn_load_n dn_gate dn 0 0 nmos_lvt nfin=3 l=20n

* WIRE LOAD
Cw1 clk_div 0 {cwire}
Cw2 fb 0 {cwire}
Cw3 ref 0 {cwire}
Cw4 ref_pad 0 {cwire}
Cw5 up 0 {cwire}
Cw6 upb 0 {cwire}
Cw7 dn 0 {cwire}
Cw8 dnb 0 {cwire}
Cw9 up_gate 0 {cwire}
Cw10 upb_gate 0 {cwire}
Cw11 dn_gate 0 {cwire}
Cw12 dnb_gate 0 {cwire}

* ANALYSIS
* benches/noise.py replaces the lines below with the clamps and .noise runs of the
* frozen points.
.ic v(vddo)={vdd}
.tran {step} {tstop} 0 {step} uic
.end
