.. Register map of strobe_ctrl, included by the datasheet and the control logic's description.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL (rw)
     - [1:0] channel, [2] run, [3] hold request, [4] output enable
     - channel 3, run 1, hold request 0, output enable 1
   * - 1
     - STATUS (ro, lor write 1 to clear)
     - [0] lock, [1] lor, [2] cal_fail, [3] held, [7:4] state
     - 0
   * - 2
     - RESULT (ro)
     - [2:0] band, [5:3] code, as driven
     - 0
   * - 3 to 6
     - ICP0 to ICP3 (rw)
     - [3:0] pump code of channel 0 to 3, 2 uA a step
     - 5, 6, 7 and 8
   * - 7
     - OVERRIDE (rw)
     - [2:0] band, [5:3] code, [6] force
     - 0

Bits not listed read 0 and ignore writes. STATUS[3] (held) is set while the loop is parked by a
hold request or a loss of ref. With run set at reset, power-good alone takes the loop to lock on
channel 3.
