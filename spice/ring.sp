.subckt ring vr band4 band3 band2 band1 band0 en outp outn vdd vss

* ENABLE
Nenbp enb en vdd vdd pmos_lvt nfin=2 l=20n              $ logic only
Nenbn enb en vss vss nmos_lvt nfin=2 l=20n              $ logic only

* BAND BITS
* A cap is switched in while its bit is low, so frequency rises with the code.
Nbp4 bandb4 band4 vdd vdd pmos_lvt nfin=2 l=20n       $ logic only
Nbn4 bandb4 band4 vss vss nmos_lvt nfin=2 l=20n       $ logic only
Nbp3 bandb3 band3 vdd vdd pmos_lvt nfin=2 l=20n       $ logic only
Nbn3 bandb3 band3 vss vss nmos_lvt nfin=2 l=20n       $ logic only
Nbp2 bandb2 band2 vdd vdd pmos_lvt nfin=2 l=20n       $ logic only
Nbn2 bandb2 band2 vss vss nmos_lvt nfin=2 l=20n       $ logic only
Nbp1 bandb1 band1 vdd vdd pmos_lvt nfin=2 l=20n       $ logic only
Nbn1 bandb1 band1 vss vss nmos_lvt nfin=2 l=20n       $ logic only
Nbp0 bandb0 band0 vdd vdd pmos_lvt nfin=2 l=20n       $ logic only
Nbn0 bandb0 band0 vss vss nmos_lvt nfin=2 l=20n       $ logic only

* STAGE 1
* Stage 1 is clocked by en, so the ring rests without a fight when off.
Npa1 a1 outp hd1 vdd pmos_slvt nfin=320 l=40n        $ full swing near 4.7 GHz at ss from vr under 0.4 V; twice min length for flicker
Nna1 a1 outp ft1 vss nmos_slvt nfin=256 l=40n        $ matched to Npa1 for a mid-rail crossing
Npb1 b1 outn hd1 vdd pmos_slvt nfin=320 l=40n        $ as Npa1
Nnb1 b1 outn ft1 vss nmos_slvt nfin=256 l=40n        $ as Nna1
Nhead hd1 enb vr vdd pmos_slvt nfin=640 l=20n           $ both halves, twice the main device
Nfoot ft1 en vss vss nmos_slvt nfin=512 l=20n           $ both halves, twice the main device
Nrest1 a1 en vr vdd pmos_lvt nfin=2 l=20n              $ parks the a side high when off
Nrest2 b1 enb vss vss nmos_lvt nfin=2 l=20n            $ parks the b side low when off
Npxa1 a1 b1 vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxa1 a1 b1 vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter
Npxb1 b1 a1 vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxb1 b1 a1 vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter

* STAGE 2
Npa2 a2 a1 vr vdd pmos_slvt nfin=320 l=40n        $ as stage 1
Nna2 a2 a1 vss vss nmos_slvt nfin=256 l=40n        $ as stage 1
Npb2 b2 b1 vr vdd pmos_slvt nfin=320 l=40n        $ as stage 1
Nnb2 b2 b1 vss vss nmos_slvt nfin=256 l=40n        $ as stage 1
Npxa2 a2 b2 vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxa2 a2 b2 vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter
Npxb2 b2 a2 vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxb2 b2 a2 vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter

* STAGE 3
Npa3 outp a2 vr vdd pmos_slvt nfin=320 l=40n        $ as stage 1
Nna3 outp a2 vss vss nmos_slvt nfin=256 l=40n        $ as stage 1
Npb3 outn b2 vr vdd pmos_slvt nfin=320 l=40n        $ as stage 1
Nnb3 outn b2 vss vss nmos_slvt nfin=256 l=40n        $ as stage 1
Npxa3 outp outn vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxa3 outp outn vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter
Npxb3 outn outp vr vdd pmos_slvt nfin=106 l=40n          $ a third of the main inverter
Nnxb3 outn outp vss vss nmos_slvt nfin=86 l=40n          $ a third of the main inverter

* BAND BANK
* Caps hang from their switches, so an open bit leaves only a small series junction
* on the node.
* A switch's on-resistance follows its gate, which is the rail, so each unit cap gets
* 14 fins (5 ps); a slower switch makes the band frequency push with the rail.
Ca1_4 a1 a1_4 {120f*cscale}
Nsa1_4 a1_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ 14 fins a unit cap
Ca1_3 a1 a1_3 {60f*cscale}
Nsa1_3 a1_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ 14 fins a unit cap
Ca1_2 a1 a1_2 {30f*cscale}
Nsa1_2 a1_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ 14 fins a unit cap
Ca1_1 a1 a1_1 {15f*cscale}
Nsa1_1 a1_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ 14 fins a unit cap
Ca1_0 a1 a1_0 {7.5f*cscale}  $ binary weight, 5 % top step
Nsa1_0 a1_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ 14 fins a unit cap
Ca1_fixed a1 vss {78f*cscale}  $ sets the top band

Cb1_4 b1 b1_4 {120f*cscale}
Nsb1_4 b1_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ as a1
Cb1_3 b1 b1_3 {60f*cscale}
Nsb1_3 b1_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ as a1
Cb1_2 b1 b1_2 {30f*cscale}
Nsb1_2 b1_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ as a1
Cb1_1 b1 b1_1 {15f*cscale}
Nsb1_1 b1_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ as a1
Cb1_0 b1 b1_0 {7.5f*cscale}
Nsb1_0 b1_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ as a1
Cb1_fixed b1 vss {78f*cscale}

Ca2_4 a2 a2_4 {120f*cscale}
Nsa2_4 a2_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ as a1
Ca2_3 a2 a2_3 {60f*cscale}
Nsa2_3 a2_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ as a1
Ca2_2 a2 a2_2 {30f*cscale}
Nsa2_2 a2_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ as a1
Ca2_1 a2 a2_1 {15f*cscale}
Nsa2_1 a2_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ as a1
Ca2_0 a2 a2_0 {7.5f*cscale}
Nsa2_0 a2_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ as a1
Ca2_fixed a2 vss {78f*cscale}

Cb2_4 b2 b2_4 {120f*cscale}
Nsb2_4 b2_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ as a1
Cb2_3 b2 b2_3 {60f*cscale}
Nsb2_3 b2_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ as a1
Cb2_2 b2 b2_2 {30f*cscale}
Nsb2_2 b2_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ as a1
Cb2_1 b2 b2_1 {15f*cscale}
Nsb2_1 b2_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ as a1
Cb2_0 b2 b2_0 {7.5f*cscale}
Nsb2_0 b2_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ as a1
Cb2_fixed b2 vss {78f*cscale}

Coutp_4 outp outp_4 {120f*cscale}
Nsoutp_4 outp_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ as a1
Coutp_3 outp outp_3 {60f*cscale}
Nsoutp_3 outp_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ as a1
Coutp_2 outp outp_2 {30f*cscale}
Nsoutp_2 outp_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ as a1
Coutp_1 outp outp_1 {15f*cscale}
Nsoutp_1 outp_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ as a1
Coutp_0 outp outp_0 {7.5f*cscale}
Nsoutp_0 outp_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ as a1
Coutp_fixed outp vss {78f*cscale}

Coutn_4 outn outn_4 {120f*cscale}
Nsoutn_4 outn_4 bandb4 vss vss nmos_lvt nfin=224 l=20n  $ as a1
Coutn_3 outn outn_3 {60f*cscale}
Nsoutn_3 outn_3 bandb3 vss vss nmos_lvt nfin=112 l=20n  $ as a1
Coutn_2 outn outn_2 {30f*cscale}
Nsoutn_2 outn_2 bandb2 vss vss nmos_lvt nfin=56 l=20n  $ as a1
Coutn_1 outn outn_1 {15f*cscale}
Nsoutn_1 outn_1 bandb1 vss vss nmos_lvt nfin=28 l=20n  $ as a1
Coutn_0 outn outn_0 {7.5f*cscale}
Nsoutn_0 outn_0 bandb0 vss vss nmos_lvt nfin=14 l=20n  $ as a1
Coutn_fixed outn vss {78f*cscale}

* RAIL
Cvr vr vss {1.5p*cscale}                    $ vr pole above 1 GHz with the ring's 50 ohm

* WIRE LOAD
Cw1 enb vss {cwire_rr}
Cw2 bandb0 vss {cwire_rr}
Cw3 bandb1 vss {cwire_rr}
Cw4 bandb2 vss {cwire_rr}
Cw5 bandb3 vss {cwire_rr}
Cw6 bandb4 vss {cwire_rr}
Cw7 vr vss {cwire_rr}
Cw8 hd1 vss {cwire_rr}
Cw9 ft1 vss {cwire_rr}
Cw10 a1 vss {cwire_rr}
Cw11 b1 vss {cwire_rr}
Cw12 a2 vss {cwire_rr}
Cw13 b2 vss {cwire_rr}
Cw14 outp vss {cwire_rr}
Cw15 outn vss {cwire_rr}
Cw16 a1_0 vss {cwire_rr}
Cw17 a1_1 vss {cwire_rr}
Cw18 a1_2 vss {cwire_rr}
Cw19 a1_3 vss {cwire_rr}
Cw20 a1_4 vss {cwire_rr}
Cw21 b1_0 vss {cwire_rr}
Cw22 b1_1 vss {cwire_rr}
Cw23 b1_2 vss {cwire_rr}
Cw24 b1_3 vss {cwire_rr}
Cw25 b1_4 vss {cwire_rr}
Cw26 a2_0 vss {cwire_rr}
Cw27 a2_1 vss {cwire_rr}
Cw28 a2_2 vss {cwire_rr}
Cw29 a2_3 vss {cwire_rr}
Cw30 a2_4 vss {cwire_rr}
Cw31 b2_0 vss {cwire_rr}
Cw32 b2_1 vss {cwire_rr}
Cw33 b2_2 vss {cwire_rr}
Cw34 b2_3 vss {cwire_rr}
Cw35 b2_4 vss {cwire_rr}
Cw36 outp_0 vss {cwire_rr}
Cw37 outp_1 vss {cwire_rr}
Cw38 outp_2 vss {cwire_rr}
Cw39 outp_3 vss {cwire_rr}
Cw40 outp_4 vss {cwire_rr}
Cw41 outn_0 vss {cwire_rr}
Cw42 outn_1 vss {cwire_rr}
Cw43 outn_2 vss {cwire_rr}
Cw44 outn_3 vss {cwire_rr}
Cw45 outn_4 vss {cwire_rr}
.ends ring
