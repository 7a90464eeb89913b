.subckt replica vctrl therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 ibias vb0 vr vddo vss

* REFERENCE
* ibias is a 160 uA sink from the bias block. Ncg holds the pin at a level referred
* to vss, so the sink's own output conductance does not see the rail.
Ncg refd vcas ibias vss nmos_slvt nfin=8 l=40n m=16  $ low density, pin near 0.25 V
Nref refd refd vddo vddo pmos_lvt nfin=4 l=80n m=16  $ long for stiff copies, 160 uA for a sixteenth of the relative noise power at 10 uA
Nfixp fixd refd vddo vddo pmos_lvt nfin=4 l=80n m=64 $ four times Nref, 640 uA so its own noise and the diode's count less
Nfixd fixd fixd vss vss nmos_lvt nfin=2 l=40n m=64   $ same device as Nb3
Ncasp vcas refd vddo vddo pmos_lvt nfin=4 l=80n m=4  $ a quarter of Nref, 40 uA to the cascode diode
Ncasd vcas vcas vss vss nmos_rvt nfin=1 l=40n m=4    $ high density, nc near 0.2 V
Ngfp vgf refd vddo vddo pmos_lvt nfin=4 l=80n m=4    $ a quarter of Nref, 40 uA to the cell gate diode
Ngfd vgf vgf vss vss nmos_rvt nfin=20 l=20n m=4      $ weak inversion, falls when hot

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
* rail and is taken from Nb0. Code 31 moves G by about a third. A cell without its
* source resistor runs in weak inversion, where a rising rail step moves its current
* more than a falling one, and the calibration nulls the falling step only.
Rf30 vddo s30 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf30 x30 vgf s30 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns30 x30 therm30 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf29 vddo s29 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf29 x29 vgf s29 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns29 x29 therm29 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf28 vddo s28 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf28 x28 vgf s28 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns28 x28 therm28 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf27 vddo s27 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf27 x27 vgf s27 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns27 x27 therm27 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf26 vddo s26 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf26 x26 vgf s26 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns26 x26 therm26 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf25 vddo s25 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf25 x25 vgf s25 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns25 x25 therm25 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf24 vddo s24 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf24 x24 vgf s24 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns24 x24 therm24 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf23 vddo s23 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf23 x23 vgf s23 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns23 x23 therm23 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf22 vddo s22 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf22 x22 vgf s22 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns22 x22 therm22 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf21 vddo s21 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf21 x21 vgf s21 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns21 x21 therm21 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf20 vddo s20 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf20 x20 vgf s20 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns20 x20 therm20 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf19 vddo s19 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf19 x19 vgf s19 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns19 x19 therm19 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf18 vddo s18 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf18 x18 vgf s18 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns18 x18 therm18 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf17 vddo s17 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf17 x17 vgf s17 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns17 x17 therm17 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf16 vddo s16 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf16 x16 vgf s16 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns16 x16 therm16 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf15 vddo s15 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf15 x15 vgf s15 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns15 x15 therm15 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf14 vddo s14 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf14 x14 vgf s14 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns14 x14 therm14 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf13 vddo s13 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf13 x13 vgf s13 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns13 x13 therm13 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf12 vddo s12 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf12 x12 vgf s12 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns12 x12 therm12 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf11 vddo s11 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf11 x11 vgf s11 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns11 x11 therm11 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf10 vddo s10 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf10 x10 vgf s10 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns10 x10 therm10 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf9 vddo s9 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf9 x9 vgf s9 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns9 x9 therm9 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf8 vddo s8 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf8 x8 vgf s8 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns8 x8 therm8 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf7 vddo s7 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf7 x7 vgf s7 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns7 x7 therm7 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf6 vddo s6 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf6 x6 vgf s6 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns6 x6 therm6 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf5 vddo s5 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf5 x5 vgf s5 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns5 x5 therm5 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf4 vddo s4 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf4 x4 vgf s4 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns4 x4 therm4 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf3 vddo s3 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf3 x3 vgf s3 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns3 x3 therm3 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf2 vddo s2 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf2 x2 vgf s2 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns2 x2 therm2 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf1 vddo s1 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf1 x1 vgf s1 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
Ns1 x1 therm1 nc vss nmos_lvt nfin=4 l=20n      $ switch
Rf0 vddo s0 {2k*rscale}                $ degeneration, evens the rising and falling steps
Nf0 x0 vgf s0 vddo pmos_rvt nfin=24 l=40n        $ about 23 uA at tt, gm*R near 0.9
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
* cell sources
Cws30 s30 vss {cwire_rr}
Cws29 s29 vss {cwire_rr}
Cws28 s28 vss {cwire_rr}
Cws27 s27 vss {cwire_rr}
Cws26 s26 vss {cwire_rr}
Cws25 s25 vss {cwire_rr}
Cws24 s24 vss {cwire_rr}
Cws23 s23 vss {cwire_rr}
Cws22 s22 vss {cwire_rr}
Cws21 s21 vss {cwire_rr}
Cws20 s20 vss {cwire_rr}
Cws19 s19 vss {cwire_rr}
Cws18 s18 vss {cwire_rr}
Cws17 s17 vss {cwire_rr}
Cws16 s16 vss {cwire_rr}
Cws15 s15 vss {cwire_rr}
Cws14 s14 vss {cwire_rr}
Cws13 s13 vss {cwire_rr}
Cws12 s12 vss {cwire_rr}
Cws11 s11 vss {cwire_rr}
Cws10 s10 vss {cwire_rr}
Cws9 s9 vss {cwire_rr}
Cws8 s8 vss {cwire_rr}
Cws7 s7 vss {cwire_rr}
Cws6 s6 vss {cwire_rr}
Cws5 s5 vss {cwire_rr}
Cws4 s4 vss {cwire_rr}
Cws3 s3 vss {cwire_rr}
Cws2 s2 vss {cwire_rr}
Cws1 s1 vss {cwire_rr}
Cws0 s0 vss {cwire_rr}
.ends replica
