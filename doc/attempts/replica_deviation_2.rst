Replica node deviation, attempt 2
=================================

The first buffer with 8 kOhm of degeneration on its load pair, to cut the load pair's share of
the offset.

- Run: ``make bench-pump CORNER=c`` at ss and ff, 16 fixed mismatch seeds, schematic.
- Result: worst of 16 seeds 33.7 mV, with a systematic shift of +7 mV. The load pair's share fell,
  but the drive device stayed unmatched and the input pair's offset was untouched.
- Outcome: unmet against 5 mV, and dropped.
