* 2/3 STAGE
* Both registers are positive-edge TSPC flip-flops with their logic in the
* first stage, and each returns the complement of its data input:
*   state' = not(state or (e and prog))   divides by 3 once per cycle when prog is high
*   eb'    = not(state and mod)           e marks the last input period of a cycle
.subckt divider_stage clk mod prog q e eb vdd vss

* state register, first stage
Nsa1 sa1 e vdd vdd pmos_lvt nfin=2 l=20n          $ parallel pair, two fins to match the three-high stack
Nsa2 sa1 prog vdd vdd pmos_lvt nfin=2 l=20n       $ as Nsa1
Nsa3 sa2 state sa1 vdd pmos_lvt nfin=2 l=20n      $ toggle loop, two fins
Nsa4 xs clk sa2 vdd pmos_lvt nfin=2 l=20n         $ clock next to xs keeps it isolated while clk is high
* prog sits next to xs. With e there, the rising edge of e coupled xs up while
* clk was high and toggled the stage a second time.
Nsa5 xs state vss vss nmos_lvt nfin=2 l=20n       $ toggle loop, two fins
Nsa6 xs prog sa3 vss nmos_lvt nfin=2 l=20n        $ swallow path, a full period to settle
Nsa7 sa3 e vss vss nmos_lvt nfin=2 l=20n          $ as Nsa6

* state register, precharge stage
Nsb1 ys clk vdd vdd pmos_lvt nfin=2 l=20n         $ precharge within half a period
Nsb2 ys xs sb1 vss nmos_lvt nfin=3 l=20n          $ fast evaluate shortens the output glitch
Nsb3 sb1 clk vss vss nmos_lvt nfin=3 l=20n        $ as Nsb2

* state register, output stage
* The clock device sits next to the output, so the held level does not share
* charge with the stack while clk is low.
Nsc1 state ys vdd vdd pmos_lvt nfin=2 l=20n       $ drives both first stages and the buffer
Nsc2 state clk sc1 vss nmos_lvt nfin=2 l=20n      $ as Nsc1
Nsc3 sc1 ys vss vss nmos_lvt nfin=2 l=20n         $ as Nsc1

* end-of-cycle register, first stage
Nea1 ea1 state vdd vdd pmos_lvt nfin=2 l=20n      $ parallel pair in series with the clock device
Nea2 ea1 mod vdd vdd pmos_lvt nfin=2 l=20n        $ as Nea1
Nea3 xe clk ea1 vdd pmos_lvt nfin=2 l=20n         $ as Nsa4
Nea4 xe state ea2 vss nmos_lvt nfin=2 l=20n       $ stacked pair, two fins
Nea5 ea2 mod vss vss nmos_lvt nfin=2 l=20n        $ at the bottom, so mod edges cannot couple onto xe

* end-of-cycle register, precharge stage
Neb1 ye clk vdd vdd pmos_lvt nfin=2 l=20n         $ as Nsb1
Neb2 ye xe eb1 vss nmos_lvt nfin=3 l=20n          $ as Nsb2
Neb3 eb1 clk vss vss nmos_lvt nfin=3 l=20n        $ as Nsb2

* end-of-cycle register, output stage
* eb stays high in most periods and dips at each clock edge until ye has fallen.
* The output stack is kept weaker than the precharge stage to hold the dip small.
Nec1 eb ye vdd vdd pmos_lvt nfin=2 l=20n          $ restores the dip quickly
Nec2 eb clk ec1 vss nmos_lvt nfin=1 l=20n         $ weak on purpose, see above
Nec3 ec1 ye vss vss nmos_lvt nfin=1 l=20n         $ as Nec2

* mod output
Ned1 e eb vdd vdd pmos_lvt nfin=2 l=20n           $ drives this stage and the faster neighbour
Ned2 e eb vss vss nmos_lvt nfin=2 l=20n           $ as Ned1

* clock for the next stage
Nqa1 stateb state vdd vdd pmos_lvt nfin=2 l=20n   $ isolates the dynamic output from the next stage
Nqa2 stateb state vss vss nmos_lvt nfin=2 l=20n   $ as Nqa1
Nqb1 q stateb vdd vdd pmos_lvt nfin=4 l=20n       $ eight clock gates of the next stage
Nqb2 q stateb vss vss nmos_lvt nfin=4 l=20n       $ as Nqb1

* WIRE LOAD
Cw1 sa1 vss {cwire}
Cw2 sa2 vss {cwire}
Cw3 sa3 vss {cwire}
Cw4 xs vss {cwire}
Cw5 ys vss {cwire}
Cw6 sb1 vss {cwire}
Cw7 state vss {cwire}
Cw8 sc1 vss {cwire}
Cw9 ea1 vss {cwire}
Cw10 ea2 vss {cwire}
Cw11 xe vss {cwire}
Cw12 ye vss {cwire}
Cw13 eb1 vss {cwire}
Cw14 ec1 vss {cwire}
Cw15 stateb vss {cwire}
.ends divider_stage

* RATIO
* p3..p0 and ext are 0 or vdd.
*   ext  p3 p2 p1 p0   ratio
*   low  p3 p2 p1 p0   16 + 8*p3 + 4*p2 + 2*p1 + p0   (16 to 31)
*   high  x p2 p1 p0    8 + 4*p2 + 2*p1 + p0          (8 to 15)
*   loop: 14 = ext p2 p1, 15 = ext p2 p1 p0, 16 = none, 17 = p0, 18 = p1
*   calibration: 8 = ext alone
* out is high for one input period in each output period. en low stops the
* input clock and holds out low; the stage states recover within one output
* period of the next start.

.subckt divider in en p3 p2 p1 p0 ext out vdd vss

* INPUT GATE
Nia1 clkb in vdd vdd pmos_lvt nfin=2 l=20n        $ light load on the buffer's clk_div
Nia2 clkb en vdd vdd pmos_lvt nfin=2 l=20n        $ as Nia1
Nia3 clkb in ia1 vss nmos_lvt nfin=3 l=20n        $ stacked, one fin more
Nia4 ia1 en vss vss nmos_lvt nfin=3 l=20n         $ as Nia3
Nib1 clk0 clkb vdd vdd pmos_lvt nfin=5 l=20n      $ eight clock gates of the first stage at full speed
Nib2 clk0 clkb vss vss nmos_lvt nfin=5 l=20n      $ as Nib1

* EXTENSION
* With ext high, X2 sees mod high in every cycle, which leaves X3 out of the count.
Nxa1 extb ext vdd vdd pmos_lvt nfin=1 l=20n       $ static control
Nxa2 extb ext vss vss nmos_lvt nfin=1 l=20n       $ static control
Nxb1 mod2 eb3 vdd vdd pmos_lvt nfin=2 l=20n       $ nand of eb3 and extb, a full period to settle
Nxb2 mod2 extb vdd vdd pmos_lvt nfin=2 l=20n      $ as Nxb1
Nxb3 mod2 eb3 xb1 vss nmos_lvt nfin=2 l=20n       $ as Nxb1
Nxb4 xb1 extb vss vss nmos_lvt nfin=2 l=20n       $ as Nxb1

* STAGES
X0 clk0 e1 p0 q0 e0 eb0 vdd vss divider_stage
X1 q0 e2 p1 q1 e1 eb1 vdd vss divider_stage
X2 q1 mod2 p2 q2 e2 eb2 vdd vss divider_stage
X3 q2 vdd p3 q3 e3 eb3 vdd vss divider_stage

* OUTPUT
Noa1 outb e0 vdd vdd pmos_lvt nfin=2 l=20n        $ retimed pulse, light load on e0
Noa2 outb en vdd vdd pmos_lvt nfin=2 l=20n        $ as Noa1
Noa3 outb e0 oa1 vss nmos_lvt nfin=3 l=20n        $ stacked, one fin more
Noa4 oa1 en vss vss nmos_lvt nfin=3 l=20n         $ as Noa3
Nob1 out outb vdd vdd pmos_lvt nfin=4 l=20n       $ pfd input and its wiring
Nob2 out outb vss vss nmos_lvt nfin=4 l=20n       $ as Nob1

* WIRE LOAD
Cw1 clkb vss {cwire}
Cw2 ia1 vss {cwire}
Cw3 clk0 vss {cwire}
Cw4 extb vss {cwire}
Cw5 mod2 vss {cwire}
Cw6 xb1 vss {cwire}
Cw7 q0 vss {cwire}
Cw8 q1 vss {cwire}
Cw9 q2 vss {cwire}
Cw10 q3 vss {cwire}
Cw11 e0 vss {cwire}
Cw12 e1 vss {cwire}
Cw13 e2 vss {cwire}
Cw14 e3 vss {cwire}
Cw15 eb0 vss {cwire}
Cw16 eb1 vss {cwire}
Cw17 eb2 vss {cwire}
Cw18 eb3 vss {cwire}
Cw19 outb vss {cwire}
Cw20 oa1 vss {cwire}
.ends divider
