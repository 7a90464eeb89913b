Control logic
=============

pesclk_ctrl runs on the 250 MHz reference. After reset it waits for the bias, searches
the band, calibrates the replica, searches the band again at the final trim code and
lets the loop acquire. Decisions are taken on counts of divider edges over windows of
reference cycles. The controls to the analog side come straight from flip-flops, so they
do not glitch, and they lag the sequencer's state by one reference cycle.

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - pesclk_ctrl
     - top level, parameters of every timing below
   * - pesclk_seq
     - sequencer, its timers and the analog controls
   * - pesclk_band
     - band search
   * - pesclk_rcal
     - replica calibration
   * - pesclk_lockdet
     - lock detector
   * - pesclk_regs
     - register block
   * - pesclk_therm
     - trim code to 31 thermometer lines
   * - pesclk_edge_count
     - Gray counter on the divider output and its crossing
   * - pesclk_reset_sync
     - reset synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - clk
     - in
     - reference, 250 MHz
   * - rst_n
     - in
     - asynchronous reset, low; released inside through two flip-flops
   * - fb
     - in
     - divider output, clocks the Gray counter
   * - addr[3:0], wdata[7:0], we
     - in
     - register write, taken on the reference edge
   * - rdata[7:0]
     - out
     - register read, one cycle after addr
   * - en
     - out
     - bias, ring, buffer and divider on
   * - hold
     - out
     - pump parked on its dummy node
   * - preset
     - out
     - vctrl to vdd/2 through the pump's resistor pair
   * - icp[2:0]
     - out
     - pump current code
   * - band[4:0]
     - out
     - ring band code
   * - therm[30:0]
     - out
     - replica cells, therm[k] high when the trim code is above k
   * - p[3:0], ext
     - out
     - divider program, ratio 16 + p with ext low and 8 + p[2:0] with ext high
   * - inject_en
     - out
     - rail injector on
   * - lock, lol, cal_fail, cfg_err
     - out
     - the flags of the STATUS register

Start-up
--------

The steps below add up to 39284 reference cycles (157 us) from reset to the earliest
lock, or 45556 cycles (182 us) when calibration checks code 0 once more. The
specification allows 250 us from a cold start to lock, as measured on the model.

.. list-table::
   :header-rows: 1

   * - step
     - reference cycles
     - time at 250 MHz
   * - bias wait, preset and hold on
     - 500
     - 2.0 us
   * - band search
     - 3200 (2816 at either end of the code range)
     - 12.8 us
   * - replica calibration, five steps
     - 31360
     - 125.4 us
   * - code 0 counted once more, if the search ends there
     - 6272
     - 25.1 us
   * - band search at the final trim code
     - 3200
     - 12.8 us
   * - acquisition, at least four lock windows
     - 1024 or more
     - 4.1 us or more

Band search
-----------

The pump is held and vctrl is preset to vdd/2 for the whole search, while the divider
runs at the ratio of the DIV register.

- The search starts with 512 cycles of preset, so vctrl can start from anywhere.
- Five successive-approximation steps set the band code from bit 4 down. Each step
  waits 128 cycles for the ring to settle and counts divider edges for 256 cycles. The
  trial bit is kept when the count is below 256, because the ring is then still slow
  at vdd/2.
- The last step has counted either the result or the code above it. The other two of
  the result and its two neighbours are then counted in the same way, and the code whose
  count lies nearest 256 is kept. Ties keep the code counted first.
- BANDCNT shows the last count minus 256.

Replica calibration
-------------------

The calibration runs only after the first band search of a start-up. The divider is
set to 8, so one count is about 0.1 GHz/V of pushing. Each of five
successive-approximation steps sets a trial bit of the trim code and then:

- presets vctrl for 128 cycles with the injector off and the pump held,
- releases the preset and keeps the hold,
- counts three windows of 2048 cycles with the injector off, on and off again,
- decides on on - (off1 + off2)/2, which cancels a linear drift of the held vctrl.

When the decision value is negative, the frequency falls when the rail falls. G is
then too small and the trial bit is kept.

A search that ends at 31 sets cal_fail. A search that ends at 0 counts code 0 once more
and sets cal_fail only if the decision value there is positive (G still too large).
cal_fail does not stop the start-up. The code found is used and the sequence goes on.
CALDELTA shows the last decision value, halves rounded down.

Acquisition and lock
--------------------

Acquisition starts when the preset and the hold are released. The lock detector counts
divider edges in back-to-back windows of 256 cycles and compares each count with 256.

- A window within one count of 256 is good. A window off by two or more is bad.
- A signed running sum of the count errors is kept over the windows since acquisition
  started. A bad window clears it, so the cycles lost while the loop pulls in do not
  count.
- Lock is set after four good windows in a row, unless the magnitude of the sum has
  reached two.
- In the locked state a bad window, or the sum reaching a magnitude of two, raises loss
  of lock. The sequencer then runs the band search again with the trim code kept and
  acquires again.

The sum catches a steady frequency error below 1/256. Such an error reads 255 or 256 in
every window, while the output slips a whole reference period every few hundred cycles.
In true lock the windows telescope, so the sum stays within one count of zero.

Loss of lock is armed only in the locked state. Leaving that state for standby, a DIV
write or a restart clears lock without raising loss of lock, and the detector starts
again from an empty history.

States
------

The sequencer state is readable in STATUS bits 7 to 4. Three transitions apply in every
state and take priority in this order:

- clearing the enable bit goes to OFF,
- a restart goes to BIAS and reruns the whole start-up,
- setting standby goes to STANDBY from every state but OFF and BIAS. A standby request
  made during the bias wait is taken when the wait ends.

.. list-table::
   :header-rows: 1

   * - code
     - state
     - outputs
     - exit condition
     - next state
   * - 0
     - OFF
     - en low, preset and hold high
     - enable bit set
     - BIAS
   * - 1
     - BIAS
     - en, preset and hold high
     - 500 cycles
     - STANDBY if requested, BAND in a start-up or when a search is owed, else RELOCK
   * - 2
     - BAND
     - en, preset and hold high, divider at DIV
     - search done
     - CAL in a start-up, else ACQ
   * - 3
     - CAL
     - en and hold high, preset in the first 128 cycles of each step, injector in the on
       window, divider at 8
     - calibration done
     - BAND
   * - 4
     - RELOCK
     - en, preset and hold high, divider at DIV
     - 512 cycles
     - ACQ
   * - 5
     - ACQ
     - en high, preset and hold low, divider at DIV
     - lock, or the timeout, or a DIV write
     - LOCKED, or BAND
   * - 6
     - LOCKED
     - as ACQ, lock high
     - loss of lock (lol raised), or a DIV write (lol not raised)
     - BAND
   * - 7
     - STANDBY
     - en low, preset and hold high, codes kept
     - standby cleared
     - BIAS

Hold is high whenever preset is, and the injector is never on while preset is high.
Both hold in every cycle, because the outputs are registered from the same state.

Special cases
-------------

Acquisition timeout
  When no lock follows within 5000 cycles (20 us) of releasing the preset, vctrl is
  preset again and the band search runs again.

Standby
  Standby turns off the ring, divider, buffer and pump (en low) with preset and hold
  on, and keeps the band, trim and pump codes. On exit we wait for the bias again,
  preset vctrl for 512 cycles and acquire from the kept codes. When no lock follows
  within 5000 cycles of releasing the preset, a band search runs and the loop acquires
  again, because the temperature may have moved during self-refresh. A standby entered
  before the first calibration has finished reruns the whole start-up on exit, and one
  that interrupted a band search runs the search on exit.

DIV writes
  A write outside 14 to 18 is refused. The register keeps its value and cfg_err is set.
  Every accepted write, also of the value already held, runs the band search at the new
  ratio before the loop acquires, with lock cleared and no loss of lock. A write during
  calibration is kept, and the search that follows calibration uses it. A write during
  standby or the bias wait is kept pending and the search runs when the wait ends.

Restart and enable
  Writing CTRL rewrites the enable and standby bits too, so a restart is written as
  0x05. A restart clears lol and reruns the whole start-up from the bias wait,
  calibration included. Clearing the enable bit turns everything off, and setting it
  again also reruns the whole start-up.

Second design review
--------------------

.. list-table::
   :header-rows: 1

   * - case
     - rule
     - where it lives
   * - S1
     - calibration presets with the injector off, then releases the preset and keeps
       the hold through the three windows
     - CAL state, pesclk_rcal
   * - S2
     - acquisition times out after 20 us, presets vctrl and searches the band again
     - ACQ state, pesclk_seq
   * - S3
     - every accepted DIV write runs the band search first, also one made in standby
     - BAND, ACQ, LOCKED, RELOCK and STANDBY states, pesclk_seq
   * - S4
     - a signed running sum of count errors refuses lock or raises loss of lock at two
     - pesclk_lockdet

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - contents
   * - 0
     - CTRL
     - read, write
     - 0x01
     - bit 0 enable, bit 1 standby, bit 2 restart (write 1, reads 0)
   * - 1
     - DIV
     - read, write
     - 16
     - divide ratio, 14 to 18
   * - 2
     - BAND
     - read
     - 16
     - band code in use
   * - 3
     - TRIM
     - read
     - 16
     - trim code in use
   * - 4
     - ICP
     - read, write
     - 4
     - bits 2 to 0, pump current code, applied at once
   * - 5
     - STATUS
     - read, write 1 to clear
     - 0x00
     - bit 0 lock, bit 1 lol, bit 2 cal_fail, bit 3 cfg_err, bits 7 to 4 sequencer
       state. Writing 1 to bit 1 or bit 3 clears that flag.
   * - 6
     - CALDELTA
     - read
     - 0
     - last calibration decision value, signed, saturated to 8 bits
   * - 7
     - BANDCNT
     - read
     - 0
     - last band-search count minus 256, signed, saturated to 8 bits

Addresses 8 to 15 read 0 and ignore writes.

Divider-edge counter
--------------------

An 8-bit counter clocked by the rising edge of fb keeps its value in Gray code. Its reset
is asserted with the reference domain's at once and released two fb edges after it,
through a synchroniser of its own, so the counter is known even while fb is still. Two flip-flops on the
reference clock (gray_sync1 and gray_sync2) bring the Gray value across. We convert it to
binary and take its difference from the value of the cycle before, modulo 256. The
windows of the band search, calibration and lock detector add up these differences.

The divider at 8 runs fb at up to 1.31 GHz (band 31 at the top of the control range at
ff, 10.5 GHz in the osc bench), under six edges a reference cycle, far inside the 255
that an 8-bit difference holds. One bit of the Gray value
changes at each edge, so a value caught while changing is off by one count at most. That
count is not lost, because the next difference takes it back. Back-to-back windows
therefore add up to the true count within one, and the lock detector's tolerance of one
count covers the crossing. The synchroniser flip-flops are the only paths out of the fb
domain, and their names are kept for the timing constraints of the flow.

The flow (flow/run.sh) times fb at that fastest rate, 762 ps, and the reference at
4000 ps. Each Gray bit is held to one fb period on its way to gray_sync1 by a maximum
delay that leaves out the clock latency, so a skew between the bits can never show two
of them changing in one sample. Hold from fb to the reference clock is false, and so is
every path from the reference clock into the counter, whose reset is released through
its own synchroniser.

Simulation
----------

The RTL passes Verilator's lint with every warning enabled and compiles in Icarus. The
reset test holds rst_n low with the reference and fb running, releases it and looks at
every output bit until the first band-search count, once with fb toggling at 700 MHz and
once with fb still. It prints reset_unknown, the number of output bits seen unknown.
