.subckt bias en ibias_cp ibias_rep ibias_inj ibias_buf vdd vss

* ENABLE
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=20n     $ logic only
Nenbn enb en vss vss nmos_lvt nfin=1 l=20n     $ logic only

* BETA MULTIPLIER
Nref1 vbn vbn vss vss nmos_lvt nfin=8 l=80n m=64 $ long for supply rejection, 1.28 mA so the replica sees little of its noise
Nref2 nd2 vbn ns vss nmos_lvt nfin=8 l=80n m=256 $ 4:1 against Nref1 sets gm near 1/R
Ncas2 vbp vbn nd2 vss nmos_slvt nfin=16 l=40n m=64 $ holds Nref2's drain off the rail
Rref ns vss {46.9*rscale}                      $ 1.28 mA a branch
Npmir vbn vbp vdd vdd pmos_lvt nfin=16 l=80n m=64 $ low Vsg for headroom at ss, long for supply rejection
Npdio vbp vbp vdd vdd pmos_lvt nfin=16 l=80n m=64 $ matches Npmir

* START-UP
* A skewed inverter senses vbn and bleeds vbp into vbn while vbn is low.
Nsup1 sx vbn nsp vdd pmos_rvt nfin=1 l=100n    $ weak pull-up, sub-uA in operation
Nsup2 nsp enb vdd vdd pmos_lvt nfin=1 l=20n    $ gates the pull-up
Nsdn1 sx vbn vss vss nmos_lvt nfin=4 l=20n     $ strong pull-down, trips below vbn
Nsdn2 sx enb vss vss nmos_lvt nfin=1 l=20n     $ holds sx low when off
Nkick vbp sx vbn vss nmos_lvt nfin=1 l=20n     $ start-up path

* POWER-DOWN
Noffn vbn enb vss vss nmos_lvt nfin=1 l=20n    $ clamps NMOS gates
Noffp vbp en vdd vdd pmos_lvt nfin=1 l=20n     $ clamps PMOS gates

* OUTPUTS
Ncp ibias_cp vbn vss vss nmos_lvt nfin=4 l=80n    $ a 128th of Nref1, 10 uA sink
Nrep ibias_rep vbn vss vss nmos_lvt nfin=8 l=80n m=8 $ an eighth of Nref1, 160 uA sink, a sixteenth of the relative noise power at 10 uA
Nbuf ibias_buf vbn vss vss nmos_lvt nfin=4 l=80n  $ a 128th of Nref1, 10 uA sink
Ninj ibias_inj vbp vdd vdd pmos_lvt nfin=8 l=80n  $ a 128th of Npmir, 10 uA source

* WIRE LOAD
Cw1 enb vss {cwire}
Cw2 vbn vss {cwire}
Cw3 vbp vss {cwire}
Cw4 ns vss {cwire}
Cw5 nd2 vss {cwire}
Cw6 sx vss {cwire}
Cw7 nsp vss {cwire}
.ends bias
