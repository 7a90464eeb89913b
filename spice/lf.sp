.subckt lf vctrl vss
* zero at 1.4 MHz, well under the 10 MHz loop bandwidth
R1 vctrl nz {2.2k*rscale}
C1 nz vss {52p*cscale}
* ripple pole at 60 MHz
C2 vctrl vss {1.2p*cscale}
Cw1 nz vss {cwire}
Cw2 vctrl vss {cwire}
.ends lf
