Control logic
=============

The control logic is not built yet. This note holds the rules that it must follow, so
that the RTL, the model and the logic bench start from them. Every rule below is on
signoff/pending until the logic bench shows it.

pesclk_ctrl runs on the 250 MHz reference. The divider output clocks a Gray counter that
two flip-flops bring into the reference domain.

Start-up
--------

After reset the sequencer waits 2 us for the bias, searches the band, calibrates the
replica, searches the band again at the final trim code, and then acquires. Loss of lock
is armed only in the locked state. Leaving that state for standby, a DIV write or a
restart clears the lock flag without raising loss of lock, and the lock detector needs
four fresh windows before it arms again.

Band search
-----------

- vctrl is preset to vmid through the pump's resistor pair.
- Five successive-approximation steps of 128 reference cycles of settling and 256 of
  counting pick the code, and then the two neighbouring codes are compared and the nearer
  one is kept.
- Every accepted DIV write runs the band search before acquisition. A write made in
  standby is kept pending and the search runs on exit. Relocking at the old band can
  leave vctrl near a tuning mark (a change from 14 to 16 asks for 14% more frequency, and
  14 to 18 for 29%), where the 8% temperature drift takes it out of range.

Replica calibration
-------------------

- The divider is set to 8, so that one count is about 0.1 GHz/V of pushing.
- Each of five steps counts three windows of 2048 reference cycles, off, on and off,
  and decides on on - (off1 + off2)/2. If f falls when the rail falls, G is too small and
  the bit is kept.
- vctrl is preset with the injector off. Preset is then released and hold stays asserted
  through all three windows of a step. The preset divider sits across the rail, so a
  preset left on while the injector pulls vddo down 10 mV moves vctrl by 5 mV, about
  24 MHz at 4.8 GHz/V, which the search would read as 2.4 GHz/V of pushing and cancel
  with too large a G.
- A search that ends at 31 with its last decision pointing up sets cal_fail. One that
  ends at 0 counts code 0 once more and sets cal_fail only if G is still too large there.

Acquisition
-----------

Acquisition has a timeout. If no lock follows within 20 us of releasing the preset,
vctrl is preset again and the band search reruns. The same fallback serves standby exit,
when the kept band may no longer fit after a temperature change.

Lock detection
--------------

- Windows of 256 reference cycles compare the divider count with 256.
- Lock needs four windows in a row within one count.
- A signed running sum of the count errors is kept across consecutive windows. Lock is
  refused, or loss of lock is raised in the locked state, when its magnitude reaches
  two. Without it a steady frequency error under 1/256 (the kept band topping out 0.3%
  short, say) reads 255 or 256 in every window, so lock is set while the output slips a
  whole reference period every few hundred cycles.
- In the locked state any window off by two or more raises loss of lock.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - contents
   * - 0
     - CTRL
     - enable, standby, restart
   * - 1
     - DIV
     - divide ratio, 14 to 18; any other value is refused and sets cfg_err
   * - 2
     - BAND
     - band code, 5 bits
   * - 3
     - TRIM
     - replica code, 5 bits
   * - 4
     - ICP
     - pump current code, 3 bits
   * - 5
     - STATUS
     - lock, loss of lock, cal_fail, cfg_err
   * - 6
     - CALDELTA
     - last calibration count difference
   * - 7
     - BANDCNT
     - last band-search count
