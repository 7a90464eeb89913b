pfd: phase detector into the pump's input gates, feedback phase swept cycle by cycle
.param cwire=0.15f cwire_rr=0.15f
.param fref=250meg tref=1n cycles=5 offset=0 step=0 maxstep=2p

* Trap with xmu a little under one half damps the ringing of the kit buffers'
* extracted RC, on which plain trap cuts its step to nothing.
.option method=trap xmu=0.45

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 {vdd}

* REFERENCE AND FEEDBACK
* Smooth sources with 25 ps edges (10 to 90 percent), because the corners of a
* pulse source stall the solver on the buffers' extracted input network.
* Both start low and rise first at tref; feedback lags by offset at the first edge
* and by step more at each later one.
.param ffb={1/(1/fref + step)}
Bref ref_source 0 V = {vdd}*0.5*(1 + tanh(56*sin(2*pi*fref*(time - tref))))
Bfb fb_source 0 V = {vdd}*0.5*(1 + tanh(56*sin(2*pi*ffb*(time - tref - offset))))
Rref ref_source ref_pad 50
Rfb fb_source fb_pad 50
Xref_buffer 0 logic ref_pad ref BUFx2_ASAP7_75t_R
Xfb_buffer 0 logic fb_pad fb BUFx2_ASAP7_75t_R

* DETECTOR
Xpfd ref fb up upb dn dnb vddo 0 pfd

* PUMP INPUTS
* Each output drives a copy of the gate that the pump puts on it, with its other
* input held at the enabling level, and that gate drives its steering switch.
* The switches carry a small current about mid-range; with no drain-source voltage
* their internal nodes leave the matrix singular.
Vmid mid 0 {vdd/2}
Vtop top 0 {vdd/2+50m}
Vbottom bottom 0 {vdd/2-50m}
Nup_p1 up_switch up vddo vddo pmos_lvt nfin=2 l=20n            $ pump's nand(up, holdb)
Nup_p2 up_switch vddo vddo vddo pmos_lvt nfin=2 l=20n
Nup_n1 up_switch up up_stack 0 nmos_lvt nfin=2 l=20n
Nup_n2 up_stack vddo 0 0 nmos_lvt nfin=2 l=20n
Nup_sw mid up_switch top vddo pmos_slvt nfin=16 l=20n          $ pump's output switch
Nupb_p1 upb_stack upb vddo vddo pmos_lvt nfin=4 l=20n          $ pump's nor(upb, hold)
Nupb_p2 upb_switch 0 upb_stack vddo pmos_lvt nfin=4 l=20n
Nupb_n1 upb_switch upb 0 0 nmos_lvt nfin=2 l=20n
Nupb_n2 upb_switch 0 0 0 nmos_lvt nfin=2 l=20n
Nupb_sw mid upb_switch top vddo pmos_slvt nfin=16 l=20n        $ pump's dummy switch
Ndn_p1 dn_switch dn vddo vddo pmos_lvt nfin=2 l=20n            $ pump's nand(dn, holdb)
Ndn_p2 dn_switch vddo vddo vddo pmos_lvt nfin=2 l=20n
Ndn_n1 dn_switch dn dn_stack 0 nmos_lvt nfin=2 l=20n
Ndn_n2 dn_stack vddo 0 0 nmos_lvt nfin=2 l=20n
Ndn_sw mid dn_switch bottom 0 nmos_slvt nfin=8 l=20n              $ pump's dummy switch
Ndnb_p1 dnb_stack dnb vddo vddo pmos_lvt nfin=4 l=20n          $ pump's nor(dnb, hold)
Ndnb_p2 dnb_switch 0 dnb_stack vddo pmos_lvt nfin=4 l=20n
Ndnb_n1 dnb_switch dnb 0 0 nmos_lvt nfin=2 l=20n
Ndnb_n2 dnb_switch 0 0 0 nmos_lvt nfin=2 l=20n
Ndnb_sw mid dnb_switch bottom 0 nmos_slvt nfin=8 l=20n            $ pump's output switch
Cw1 up_switch 0 {cwire}
Cw2 up_stack 0 {cwire}
Cw3 upb_switch 0 {cwire}
Cw4 upb_stack 0 {cwire}
Cw5 dn_switch 0 {cwire}
Cw6 dn_stack 0 {cwire}
Cw7 dnb_switch 0 {cwire}
Cw8 dnb_stack 0 {cwire}

* START
* both flip-flops reset, with the reference and feedback low
.nodeset v(xpfd.aup)={vdd} v(xpfd.bup)={vdd} v(xpfd.qup)=0
.nodeset v(xpfd.adn)={vdd} v(xpfd.bdn)={vdd} v(xpfd.qdn)=0
.nodeset v(xpfd.nand)={vdd} v(xpfd.rst)=0
.tran 1p {tref+(cycles+0.5)/fref} 0 {maxstep}
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(up_switch) v(dnb_switch)

.control
run
wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(up_switch) v(dnb_switch)
.endc
.end
