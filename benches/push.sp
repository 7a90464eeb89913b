pesclk supply pushing: ring, replica, inject and bias behind the rail
.param cwire=0.15f cwire_rr=0.15f
.param band=16 code=16
.param tstop=13.5n maxstep=3.7p
.param tstep=1 dstep=0
.param ripple=0 fripple=20e6 tsine=1
.param ton=1 toff=1

* RAIL
* The step and the sine ride on the rail source, behind the 2 ohm.
Vsupply supply ripple PWL(0 {vdd} {tstep} {vdd} {tstep+10p} {vdd+dstep})
Vripple ripple 0 SIN(0 {ripple} {fripple} {tsine})
Rrail supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}

* CONTROLS
Ven en 0 {vdd}
Vinject inject_en 0 PWL(0 0 {ton} 0 {ton+20p} {vdd} {toff} {vdd} {toff+20p} 0)
Vctrl vctrl 0 {vdd/2}
Vband4 band4 0 {vdd*floor(band/16)}
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vtherm30 therm30 0 {code>30 ? vdd : 0}
Vtherm29 therm29 0 {code>29 ? vdd : 0}
Vtherm28 therm28 0 {code>28 ? vdd : 0}
Vtherm27 therm27 0 {code>27 ? vdd : 0}
Vtherm26 therm26 0 {code>26 ? vdd : 0}
Vtherm25 therm25 0 {code>25 ? vdd : 0}
Vtherm24 therm24 0 {code>24 ? vdd : 0}
Vtherm23 therm23 0 {code>23 ? vdd : 0}
Vtherm22 therm22 0 {code>22 ? vdd : 0}
Vtherm21 therm21 0 {code>21 ? vdd : 0}
Vtherm20 therm20 0 {code>20 ? vdd : 0}
Vtherm19 therm19 0 {code>19 ? vdd : 0}
Vtherm18 therm18 0 {code>18 ? vdd : 0}
Vtherm17 therm17 0 {code>17 ? vdd : 0}
Vtherm16 therm16 0 {code>16 ? vdd : 0}
Vtherm15 therm15 0 {code>15 ? vdd : 0}
Vtherm14 therm14 0 {code>14 ? vdd : 0}
Vtherm13 therm13 0 {code>13 ? vdd : 0}
Vtherm12 therm12 0 {code>12 ? vdd : 0}
Vtherm11 therm11 0 {code>11 ? vdd : 0}
Vtherm10 therm10 0 {code>10 ? vdd : 0}
Vtherm9 therm9 0 {code>9 ? vdd : 0}
Vtherm8 therm8 0 {code>8 ? vdd : 0}
Vtherm7 therm7 0 {code>7 ? vdd : 0}
Vtherm6 therm6 0 {code>6 ? vdd : 0}
Vtherm5 therm5 0 {code>5 ? vdd : 0}
Vtherm4 therm4 0 {code>4 ? vdd : 0}
Vtherm3 therm3 0 {code>3 ? vdd : 0}
Vtherm2 therm2 0 {code>2 ? vdd : 0}
Vtherm1 therm1 0 {code>1 ? vdd : 0}
Vtherm0 therm0 0 {code>0 ? vdd : 0}

* BLOCKS
Xbias en ibias_cp ibias_rep ibias_inj ibias_buf vddo 0 bias
Xrep vctrl therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22
+ therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12
+ therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_rep vb0 vr vddo 0 replica
Xring vr band4 band3 band2 band1 band0 en outp outn vddo 0 ring
Xinject inject_en ibias_inj vddo 0 inject

* LOADS
* The idle bias branches see the level of the diodes that take them in the core.
Rload_cp vddo ibias_cp 35k
Rload_buf vddo ibias_buf 35k

* START
* The ring starts apart in its two halves, which spares the operating point a gmin
* search through a singular matrix.
.ic v(xring.a1)=0 v(xring.b1)=0.4 v(xring.a2)=0.4 v(xring.b2)=0 v(outp)=0 v(outn)=0.4
* An open band cap hangs from an off switch and keeps the charge it starts with. Started
* empty on a node held at 0.4 V, it pulls its node low for tens of ns, and the ring creeps
* by up to 10 MHz at ss over the first 20 ns. Each open cap of the high half starts at its
* node's level instead, as those of the low half already do, so the ring settles within
* 1.5 ns. A closed switch holds its cap's bottom plate at 0 V.
.ic v(xring.b1_4)={0.4*floor(band/16)} v(xring.a2_4)={0.4*floor(band/16)} v(xring.outn_4)={0.4*floor(band/16)}
.ic v(xring.b1_3)={0.4*(floor(band/8)-2*floor(band/16))} v(xring.a2_3)={0.4*(floor(band/8)-2*floor(band/16))} v(xring.outn_3)={0.4*(floor(band/8)-2*floor(band/16))}
.ic v(xring.b1_2)={0.4*(floor(band/4)-2*floor(band/8))} v(xring.a2_2)={0.4*(floor(band/4)-2*floor(band/8))} v(xring.outn_2)={0.4*(floor(band/4)-2*floor(band/8))}
.ic v(xring.b1_1)={0.4*(floor(band/2)-2*floor(band/4))} v(xring.a2_1)={0.4*(floor(band/2)-2*floor(band/4))} v(xring.outn_1)={0.4*(floor(band/2)-2*floor(band/4))}
.ic v(xring.b1_0)={0.4*(band-2*floor(band/2))} v(xring.a2_0)={0.4*(band-2*floor(band/2))} v(xring.outn_0)={0.4*(band-2*floor(band/2))}

* ANALYSIS
* Gmin stepping fails in most runs at tt and ff, after about 3 s of search each time,
* so the operating point goes straight to source stepping, which finds the same point.
.option method=trap gminsteps=0
* The step limit divides no run length: a run that ends on a whole number of
* maximum steps aborts on its last, rounding-sized step.
.tran 1p {tstop} 0 {maxstep}

.control
save v(outp) v(vr) v(vddo) @n.xrep.n0[gm] @n.xrep.n0[gds]
run
wrdata push.dat v(outp) v(vr) v(vddo) @n.xrep.n0[gm] @n.xrep.n0[gds]
rusage time traniter accept rejected
.endc
.end
