Replica node deviation, attempt 1
=================================

The first buffer of the untrimmed pump: an slvt input pair at 42 nm, with its load pair at
0.5 uA a fin, driving the replica node.

- Run: ``make bench-pump CORNER=c`` at ss and ff, 16 fixed mismatch seeds, the loop's pump code
  and lock point, schematic.
- Result: worst of 16 seeds 35.7 mV at ff (32.7 mV at ss, 34.9 mV at tt from the same bench under
  ``signoff sim``). The load part is within 1.1 mV, with 201 ohm of output resistance at the ss
  window top, so the figure is the buffer's own offset.
- Outcome: unmet against 5 mV. This buffer is the one kept in ``ip/strobe_pump.sp``.
