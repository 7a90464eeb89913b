.subckt pfd ref fb up upb dn dnb vdd vss

* UP FLIP-FLOP
* aup precharges while ref is low; bup falls on the rising edge of ref
Nupa1 supa rst vdd vdd pmos_rvt nfin=2 l=20n     $ opens the precharge during reset
Nupa2 aup ref supa vdd pmos_rvt nfin=2 l=20n     $ precharge, 2 ns to finish
Nupa3 aup rst vss vss nmos_lvt nfin=3 l=20n      $ reset discharge, fast
Nupb1 bup aup vdd vdd pmos_lvt nfin=3 l=20n      $ clears the output on reset, fast
Nupb2 bup ref supb vss nmos_rvt nfin=3 l=20n     $ clock edge, stacked
Nupb3 supb aup vss vss nmos_rvt nfin=3 l=20n     $ matches Nupb2
Nupq1 qup bup vdd vdd pmos_lvt nfin=2 l=20n      $ feeds the AND and output
Nupq2 qup bup vss vss nmos_lvt nfin=2 l=20n      $ fast fall ends the pulse
Nupk1 bup qup vdd vdd pmos_rvt nfin=1 l=60n      $ weak keeper, loses to either stack
Nupk2 bup qup vss vss nmos_rvt nfin=1 l=60n      $ weak keeper

* DN FLIP-FLOP
Ndna1 sdna rst vdd vdd pmos_rvt nfin=2 l=20n     $ as the UP side
Ndna2 adn fb sdna vdd pmos_rvt nfin=2 l=20n      $ as the UP side
Ndna3 adn rst vss vss nmos_lvt nfin=3 l=20n      $ as the UP side
Ndnb1 bdn adn vdd vdd pmos_lvt nfin=3 l=20n      $ as the UP side
Ndnb2 bdn fb sdnb vss nmos_rvt nfin=3 l=20n      $ as the UP side
Ndnb3 sdnb adn vss vss nmos_rvt nfin=3 l=20n     $ as the UP side
Ndnq1 qdn bdn vdd vdd pmos_lvt nfin=2 l=20n      $ as the UP side
Ndnq2 qdn bdn vss vss nmos_lvt nfin=2 l=20n      $ as the UP side
Ndnk1 bdn qdn vdd vdd pmos_rvt nfin=1 l=60n      $ as the UP side
Ndnk2 bdn qdn vss vss nmos_rvt nfin=1 l=60n      $ as the UP side

* RESET AND
Nand1 nand qup vdd vdd pmos_lvt nfin=2 l=20n     $ fast, the delay comes after
Nand2 nand qdn vdd vdd pmos_lvt nfin=2 l=20n     $ fast, the delay comes after
Nand3 nand qup sand vss nmos_lvt nfin=3 l=20n     $ stacked
Nand4 sand qdn vss vss nmos_lvt nfin=3 l=20n     $ stacked
Nand5 both nand vdd vdd pmos_lvt nfin=3 l=20n    $ drives the delay stage
Nand6 both nand vss vss nmos_lvt nfin=3 l=20n    $ drives the delay stage

* RESET DELAY
* Both outputs stay high for this delay on every edge, so the pump
* switches settle before reset and small phase errors reach the loop.
Ndly1 dly both vdd vdd pmos_rvt nfin=1 l=60n     $ long channel sets the delay
Ndly2 dly both vss vss nmos_rvt nfin=1 l=60n     $ long channel sets the delay
Ndly3 rst dly vdd vdd pmos_rvt nfin=2 l=20n      $ drives four gates
Ndly4 rst dly vss vss nmos_rvt nfin=2 l=20n      $ drives four gates

* UP OUTPUTS
* The pass gate matches the inverter on the other path, so up and upb cross together.
Nupo1 mup qup vdd vdd pmos_rvt nfin=2 l=20n      $ inverting path
Nupo2 mup qup vss vss nmos_rvt nfin=2 l=20n      $ inverting path
Nupo3 pup vss qup vdd pmos_rvt nfin=2 l=20n      $ pass gate, always on
Nupo4 pup vdd qup vss nmos_rvt nfin=2 l=20n      $ pass gate, always on
Nupo5 up mup vdd vdd pmos_rvt nfin=4 l=20n       $ drives the pump's input gates
Nupo6 up mup vss vss nmos_rvt nfin=4 l=20n       $ drives the pump's input gates
Nupo7 upb pup vdd vdd pmos_rvt nfin=4 l=20n      $ drives the pump's input gates
Nupo8 upb pup vss vss nmos_rvt nfin=4 l=20n      $ drives the pump's input gates
Nupx1 up upb vdd vdd pmos_rvt nfin=1 l=20n       $ weak cross pair aligns the crossing
Nupx2 up upb vss vss nmos_rvt nfin=1 l=20n       $ weak cross pair
Nupx3 upb up vdd vdd pmos_rvt nfin=1 l=20n       $ weak cross pair
Nupx4 upb up vss vss nmos_rvt nfin=1 l=20n       $ weak cross pair

* DN OUTPUTS
Ndno1 mdn qdn vdd vdd pmos_rvt nfin=2 l=20n      $ as the UP side
Ndno2 mdn qdn vss vss nmos_rvt nfin=2 l=20n      $ as the UP side
Ndno3 pdn vss qdn vdd pmos_rvt nfin=2 l=20n      $ as the UP side
Ndno4 pdn vdd qdn vss nmos_rvt nfin=2 l=20n      $ as the UP side
Ndno5 dn mdn vdd vdd pmos_rvt nfin=4 l=20n       $ as the UP side
Ndno6 dn mdn vss vss nmos_rvt nfin=4 l=20n       $ as the UP side
Ndno7 dnb pdn vdd vdd pmos_rvt nfin=4 l=20n      $ as the UP side
Ndno8 dnb pdn vss vss nmos_rvt nfin=4 l=20n      $ as the UP side
Ndnx1 dn dnb vdd vdd pmos_rvt nfin=1 l=20n       $ as the UP side
Ndnx2 dn dnb vss vss nmos_rvt nfin=1 l=20n       $ as the UP side
Ndnx3 dnb dn vdd vdd pmos_rvt nfin=1 l=20n       $ as the UP side
Ndnx4 dnb dn vss vss nmos_rvt nfin=1 l=20n       $ as the UP side

* WIRE LOAD
Cw1 supa vss {cwire}
Cw2 aup vss {cwire}
Cw3 bup vss {cwire}
Cw4 supb vss {cwire}
Cw5 qup vss {cwire}
Cw6 sdna vss {cwire}
Cw7 adn vss {cwire}
Cw8 bdn vss {cwire}
Cw9 sdnb vss {cwire}
Cw10 qdn vss {cwire}
Cw11 nand vss {cwire}
Cw12 sand vss {cwire}
Cw13 both vss {cwire}
Cw14 dly vss {cwire}
Cw15 rst vss {cwire}
Cw16 mup vss {cwire}
Cw17 pup vss {cwire}
Cw18 mdn vss {cwire}
Cw19 pdn vss {cwire}
.ends pfd
