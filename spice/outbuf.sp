.subckt outbuf inp inn en ibias clkp clkn clk_div vdd vss

* LEVEL SHIFT
* Each side falls on its own input and rises only when the other side has
* fallen, so a single side is skewed by one pull-up delay. The pair is
* symmetric, so the skew cancels in the difference that the next stage restores.
Nla1 shiftn inp vss vss nmos_slvt nfin=3 l=20n    $ 0.40 V gate drive must win over Nla3 at ss
Nla2 shiftp inn vss vss nmos_slvt nfin=3 l=20n    $ as Nla1
Nla3 shiftn shiftp vdd vdd pmos_lvt nfin=1 l=20n  $ weak, loses to Nla1 at ff
Nla4 shiftp shiftn vdd vdd pmos_lvt nfin=1 l=20n  $ as Nla3

* RESTORE
* The weak cross-coupled pair pulls both sides to the crossing of the pair,
* which sets the duty cycle.
Nra1 restp shiftn vdd vdd pmos_lvt nfin=2 l=20n   $ fanout of three
Nra2 restp shiftn vss vss nmos_lvt nfin=2 l=20n   $ as Nra1
Nra3 restn shiftp vdd vdd pmos_lvt nfin=2 l=20n   $ as Nra1
Nra4 restn shiftp vss vss nmos_lvt nfin=2 l=20n   $ as Nra1
Nrb1 restp restn vdd vdd pmos_lvt nfin=1 l=20n    $ half the forward drive
Nrb2 restp restn vss vss nmos_lvt nfin=1 l=20n    $ half the forward drive
Nrb3 restn restp vdd vdd pmos_lvt nfin=1 l=20n    $ half the forward drive
Nrb4 restn restp vss vss nmos_lvt nfin=1 l=20n    $ half the forward drive

* ENABLE
Nea1 gatep restp vdd vdd pmos_lvt nfin=3 l=20n    $ drives Nda and Nca
Nea2 gatep en vdd vdd pmos_lvt nfin=3 l=20n       $ holds the outputs low when disabled
Nea3 gatep restp ea1 vss nmos_lvt nfin=4 l=20n    $ stacked, one fin more
Nea4 ea1 en vss vss nmos_lvt nfin=4 l=20n         $ as Nea3
Neb1 gaten restn vdd vdd pmos_lvt nfin=3 l=20n    $ as Nea1
Neb2 gaten en vdd vdd pmos_lvt nfin=3 l=20n       $ as Nea2
Neb3 gaten restn eb1 vss nmos_lvt nfin=4 l=20n    $ as Nea3
Neb4 eb1 en vss vss nmos_lvt nfin=4 l=20n         $ as Nea3

* OUTPUT DRIVERS
Nda1 clkp gatep vdd vdd pmos_lvt nfin=8 l=20n     $ INVx4 input and 10 fF in 10 ps
Nda2 clkp gatep vss vss nmos_lvt nfin=8 l=20n     $ as Nda1
Ndb1 clkn gaten vdd vdd pmos_lvt nfin=8 l=20n     $ as Nda1
Ndb2 clkn gaten vss vss nmos_lvt nfin=8 l=20n     $ as Nda1

* DIVIDER DRIVER
* The dummy on the other side keeps the two sides loaded alike.
Nca1 clk_div gatep vdd vdd pmos_lvt nfin=3 l=20n  $ divider input gate and its wiring
Nca2 clk_div gatep vss vss nmos_lvt nfin=3 l=20n  $ as Nca1
Ncb1 dummy gaten vdd vdd pmos_lvt nfin=3 l=20n    $ matches Nca1
Ncb2 dummy gaten vss vss nmos_lvt nfin=3 l=20n    $ matches Nca2

* BIAS LOAD
* The buffer needs no bias current. The diode only gives the bias branch its
* stated load, so that branch sits where the bias block expects it.
Nbias ibias ibias vdd vdd pmos_lvt nfin=1 l=40n   $ 10 uA diode

* WIRE LOAD
Cw1 shiftn vss {cwire}
Cw2 shiftp vss {cwire}
Cw3 restp vss {cwire}
Cw4 restn vss {cwire}
Cw5 gatep vss {cwire}
Cw6 gaten vss {cwire}
Cw7 ea1 vss {cwire}
Cw8 eb1 vss {cwire}
Cw9 dummy vss {cwire}
Cw10 ibias vss {cwire}
.ends outbuf
