Control logic
=============

The sequencer ``strobe_ctrl`` is not built yet. This note holds the rules that it must follow, so
that the blocks built now serve it. It is clocked by ref except where noted.

Start and calibration
---------------------

- Power-good releases reset through a reset synchroniser. ``strobe_gate`` is held in reset, so
  ck_out stays low.
- The hold switches of ``strobe_filter`` tie VCTRL to the VMID follower with R shorted, and the four
  regulator segments are enabled one every 16 cycles. The first count starts after 128 cycles.
- The band search takes three binary steps with VCTRL held. In each trial band the ILFD code is
  searched, and a code is accepted when the 64-cycle counts at code-1, code and code+1 span at most
  one count.
- In the final band (the last trial band or its neighbour, whichever counts nearer 64) all eight
  codes are scanned and the middle of the passing run is kept. No accepted code in a trial band
  raises cal_fail and the loop is never released.
- On release the hold switches open, the pump is enabled, and lock is declared after four 32-cycle
  windows with a count of exactly 32, sampled on the falling edge of ref.

Reference polarity
------------------

Two kit inverters drive ref into the detector inside ``strobe_pll``, so in lock div rises with the
rising edge of ref at the IP pin. The lock windows close on the falling edge of ref, half a period
away from every div edge. The loop bench checks this polarity.

Loss of reference and hold
--------------------------

- The div domain watches ref divided by four through a two-flop synchroniser and flags a loss after
  8 div cycles with no change.
- On a loss, or on a hold request, the div domain gates ck_out, disables the pump, and then closes
  the hold switches so that VCTRL is parked at VMID. With the switches open, leakage moves VCTRL on
  82.7 pF: the filter bench gives 0.12 nA at tt at the window top (1.5 mV per ms), the ss run of the
  same bench up to 6.5 nA (79 mV per ms), and the phase-error budget's 16 nA would give 0.19 V per
  ms, enough to stop the ring and the div clock that must see ref return. The switches open again
  when the pump is re-enabled.
- The div-domain loss flag clears lock and sets a sticky lor asynchronously, so both flags are right
  while ref is missing. Their release is synchronised to ref.
- A loss before the first lock aborts calibration, which restarts from the start when ref returns.
  After the first lock the return of ref re-enables the pump and re-acquires lock without a search.

Channel change and restart
--------------------------

A write to the channel field, or clearing run, first gates ck_out through the synchroniser of
``strobe_gate`` and waits until ck_out is low. Only then is the gate's reset asserted and the full
search repeated, so no pulse shorter than 40% of the period reaches ck_out.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme
   * - power-good to ref
     - reset synchroniser
   * - div count to ref
     - Gray count, sampled on the falling edge of ref
   * - ref/4 to div
     - two-flop synchroniser
   * - div-domain loss flag to STATUS (lock, lor)
     - asynchronous clear and set, release synchronised to ref
   * - hold and enable to ring clock
     - two kit flip-flops inside ``strobe_gate``, reset from the sequencer
