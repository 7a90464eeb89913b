.subckt pesclk_core ref en hold preset icp2 icp1 icp0 band4 band3 band2 band1 band0
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ p3 p2 p1 p0 ext inject_en clkp clkn fb vddo vss

* BIAS
Xbias en ibias_cp ibias_rep ibias_inj ibias_buf vddo vss bias

* PHASE DETECTOR AND PUMP
Xpfd ref fb up upb dn dnb vddo vss pfd
Xcp up upb dn dnb hold preset icp2 icp1 icp0 ibias_cp vctrl vddo vss cp
Xlf vctrl vss lf

* OSCILLATOR
Xreplica vctrl
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ibias_rep vb0 vr vddo vss replica
Xring vr band4 band3 band2 band1 band0 en outp outn vddo vss ring
Xinject inject_en ibias_inj vddo vss inject

* OUTPUT AND FEEDBACK
Xoutbuf outp outn en ibias_buf clkp clkn clk_div vddo vss outbuf
Xdivider clk_div en p3 p2 p1 p0 ext fb vddo vss divider

* WIRE LOAD
Cw1 fb vss {cwire}
Cw2 up vss {cwire}
Cw3 upb vss {cwire}
Cw4 dn vss {cwire}
Cw5 dnb vss {cwire}
Cw6 vctrl vss {cwire}
Cw7 ibias_cp vss {cwire}
Cw8 ibias_rep vss {cwire}
Cw9 ibias_inj vss {cwire}
Cw10 ibias_buf vss {cwire}
Cw11 clk_div vss {cwire}
Cw12 vb0 vss {cwire_rr}
Cw13 vr vss {cwire_rr}
Cw14 outp vss {cwire_rr}
Cw15 outn vss {cwire_rr}
.ends pesclk_core
