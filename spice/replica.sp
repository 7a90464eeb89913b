.subckt replica vctrl therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 ibias vb0 vr vddo vss

* REFERENCE
* ibias is a 10 uA sink from the bias block. Ncg holds the pin at a level referred
* to vss, so the sink's own output conductance does not see the rail.
Ncg refd vcas ibias vss nmos_slvt nfin=8 l=40n       $ low density, pin near 0.25 V
Nref refd refd vddo vddo pmos_lvt nfin=4 l=80n       $ long for stiff copies
Nfixp fixd refd vddo vddo pmos_lvt nfin=4 l=80n      $ copy to the fixed-current diode
Nfixd fixd fixd vss vss nmos_lvt nfin=2 l=40n        $ same density as Nb3
Ncasp vcas refd vddo vddo pmos_lvt nfin=4 l=80n      $ copy to the cascode diode
Ncasd vcas vcas vss vss nmos_rvt nfin=1 l=40n        $ high density, nc near 0.2 V
Ngfp vgf refd vddo vddo pmos_lvt nfin=4 l=80n        $ copy to the cell gate diode
Ngfd vgf vgf vss vss nmos_rvt nfin=20 l=20n          $ weak inversion, falls when hot

* DIODE AND TAIL
* No capacitor goes from vb0 to vss, so vb0 follows vddo without a lag.
Nb2 nc vctrl vss vss nmos_slvt nfin=8 l=40n m=9      $ tuning share, a third at vmid
Nb3 nc fixd vss vss nmos_lvt nfin=2 l=40n m=104     $ fixed share, 1.0 mA
Nb1 vb0 vcas nc vss nmos_slvt nfin=8 l=20n m=24      $ cascode, low Vgs for headroom
Nb0 vb0 vb0 vddo vddo pmos_slvt nfin=500 l=40n       $ half of N0, Vsg near 0.3 V
N0 vr vb0 vddo vddo pmos_slvt nfin=1000 l=40n        $ tail, twice min length for gds
Cvb0 vb0 vddo {1p*cscale}

* FRACTIONAL CELLS
* Each cell's gate sits at a level referred to vss, so its current rises with the
* rail and is taken from Nb0. Code 31 moves G by about a third.
Nf30 x30 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns30 x30 therm30 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf29 x29 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns29 x29 therm29 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf28 x28 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns28 x28 therm28 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf27 x27 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns27 x27 therm27 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf26 x26 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns26 x26 therm26 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf25 x25 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns25 x25 therm25 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf24 x24 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns24 x24 therm24 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf23 x23 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns23 x23 therm23 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf22 x22 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns22 x22 therm22 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf21 x21 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns21 x21 therm21 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf20 x20 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns20 x20 therm20 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf19 x19 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns19 x19 therm19 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf18 x18 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns18 x18 therm18 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf17 x17 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns17 x17 therm17 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf16 x16 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns16 x16 therm16 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf15 x15 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns15 x15 therm15 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf14 x14 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns14 x14 therm14 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf13 x13 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns13 x13 therm13 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf12 x12 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns12 x12 therm12 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf11 x11 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns11 x11 therm11 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf10 x10 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns10 x10 therm10 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf9 x9 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns9 x9 therm9 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf8 x8 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns8 x8 therm8 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf7 x7 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns7 x7 therm7 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf6 x6 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns6 x6 therm6 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf5 x5 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns5 x5 therm5 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf4 x4 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns4 x4 therm4 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf3 x3 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns3 x3 therm3 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf2 x2 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns2 x2 therm2 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf1 x1 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns1 x1 therm1 nc vss nmos_lvt nfin=4 l=20n      $ switch
Nf0 x0 vgf vddo vddo pmos_rvt nfin=7 l=40n        $ unit gm, about 12 uA
Ns0 x0 therm0 nc vss nmos_lvt nfin=4 l=20n      $ switch

* WIRE LOAD
Cw1 ibias vss {cwire_rr}
Cw2 refd vss {cwire_rr}
Cw3 fixd vss {cwire_rr}
Cw4 vcas vss {cwire_rr}
Cw5 vgf vss {cwire_rr}
Cw6 nc vss {cwire_rr}
Cw7 vb0 vss {cwire_rr}
Cw8 x30 vss {cwire_rr}
Cw9 x29 vss {cwire_rr}
Cw10 x28 vss {cwire_rr}
Cw11 x27 vss {cwire_rr}
Cw12 x26 vss {cwire_rr}
Cw13 x25 vss {cwire_rr}
Cw14 x24 vss {cwire_rr}
Cw15 x23 vss {cwire_rr}
Cw16 x22 vss {cwire_rr}
Cw17 x21 vss {cwire_rr}
Cw18 x20 vss {cwire_rr}
Cw19 x19 vss {cwire_rr}
Cw20 x18 vss {cwire_rr}
Cw21 x17 vss {cwire_rr}
Cw22 x16 vss {cwire_rr}
Cw23 x15 vss {cwire_rr}
Cw24 x14 vss {cwire_rr}
Cw25 x13 vss {cwire_rr}
Cw26 x12 vss {cwire_rr}
Cw27 x11 vss {cwire_rr}
Cw28 x10 vss {cwire_rr}
Cw29 x9 vss {cwire_rr}
Cw30 x8 vss {cwire_rr}
Cw31 x7 vss {cwire_rr}
Cw32 x6 vss {cwire_rr}
Cw33 x5 vss {cwire_rr}
Cw34 x4 vss {cwire_rr}
Cw35 x3 vss {cwire_rr}
Cw36 x2 vss {cwire_rr}
Cw37 x1 vss {cwire_rr}
Cw38 x0 vss {cwire_rr}
.ends replica
