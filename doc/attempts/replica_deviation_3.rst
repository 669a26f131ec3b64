Replica node deviation, attempt 3
=================================

The second attempt with the drive device degenerated in proportion (1 kOhm), so that the drive
and load pairs both carry less of the offset.

- Run: ``make bench-pump CORNER=c`` at ss and ff, 16 fixed mismatch seeds, schematic.
- Result: worst of 16 seeds 30.0 mV. The degeneration took 40 mV of the drive's 115 mV of
  headroom at the ss window top.
- Outcome: unmet against 5 mV, and dropped for the headroom it costs.

The input pair alone differs by 15 mV sigma, and by 22 mV on the worst of these seeds. A 5 mV
bound needs offset cancellation, and that needs a clock that the pump does not have. Static phase
error carries this offset and is met at every corner.
