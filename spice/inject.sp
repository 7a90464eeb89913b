.subckt inject en ibias vddo vss

* ENABLE
Nenbp enb en vddo vddo pmos_lvt nfin=2 l=20n     $ logic only
Nenbn enb en vss vss nmos_lvt nfin=2 l=20n       $ logic only

* MIRROR
* The sink gate is switched rather than its drain, so no switch carries the 5 mA.
Ndio ibias ibias vss vss nmos_lvt nfin=2 l=40n              $ 5 uA a fin
Ntgn gate en ibias vss nmos_lvt nfin=4 l=20n                $ passes the diode level
Ntgp gate enb ibias vddo pmos_lvt nfin=4 l=20n              $ passes the diode level
Noff gate enb vss vss nmos_lvt nfin=2 l=20n                 $ holds the sink off
Nsink vddo gate vss vss nmos_lvt nfin=2 l=40n m=462         $ 5 mA, trimmed for the higher drain voltage

* WIRE LOAD
Cw1 enb vss {cwire_rr}
Cw2 ibias vss {cwire_rr}
Cw3 gate vss {cwire_rr}
.ends inject
