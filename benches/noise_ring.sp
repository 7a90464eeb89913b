noise_ring: ring at a held control voltage with charge kicks and current steps for its noise
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param band=16 code=16 tstop=10n step=3.7p
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
* KLU needs 1 TOhm from every node to ground (rshunt) to get past the rails' rise
.option method=trap klu rshunt=1e12

* SUPPLY
* The rails rise from zero, as in the model's ring runs, so the open band capacitors
* start from the rail and not from their operating point.
Vsupply supply 0 PWL(0 0 100p {vdd})
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}
Vlogic logic 0 PWL(0 0 100p {vdd})
Ven en 0 PWL(0 0 100p {vdd})

* BAND AND TRIM
Vband4 bit4 0 {vdd*bit(band,16)}
Vband3 bit3 0 {vdd*bit(band,8)}
Vband2 bit2 0 {vdd*bit(band,4)}
Vband1 bit1 0 {vdd*bit(band,2)}
Vband0 bit0 0 {vdd*bit(band,1)}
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

* BIAS AND OSCILLATOR
Xbias en ibias_cp ibias_rep ibias_inj ibias_buf vddo 0 bias
Xreplica vctrl
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_rep vb0 vr vddo 0 replica
Xring vr bit4 bit3 bit2 bit1 bit0 en outp outn vddo 0 ring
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

* DRIVES
* benches/noise.py writes the control voltage, the charge kicks and current steps
* for a transient, or the clamps of a frozen point for .noise, in place of the
* analysis below.
.tran 0.1p {tstop} 0 {step}
.control
save v(outp) v(outn) v(xring.a1) v(xring.b1) v(xring.a2) v(xring.b2) v(vr) v(vb0) v(vddo) v(vctrl) @n.xreplica.n0[ids]
run
wrdata noise_ring.dat v(outp) v(outn) v(xring.a1) v(xring.b1) v(xring.a2) v(xring.b2) v(vr) v(vb0) v(vddo) v(vctrl) @n.xreplica.n0[ids]
rusage totiter accept rejected
.endc
.end
