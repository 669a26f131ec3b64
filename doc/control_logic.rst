Control logic
=============

``strobe_ctrl`` is the sequencer of the loop. It brings the regulator up, calibrates the ring band
and the ILFD code with VCTRL held, releases the loop, declares lock and parks the loop again for a
hold request, a channel change or a loss of ref. It is synthesisable SystemVerilog in ``rtl/``,
clocked by ref except where noted, with the sources listed in order in ``rtl/strobe_ctrl.f``.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``strobe_ctrl``
     - top level: reset synchronisers, ref/4, output park from the div domain
   * - ``strobe_seq``
     - soft start, searches, lock windows, state machine
   * - ``strobe_code_pick``
     - code acceptance, longest passing run, next code to count
   * - ``strobe_regs``
     - register block and the lor flag
   * - ``strobe_gray_count``
     - Gray count of div cycles (div domain)
   * - ``strobe_count_sample``
     - two-flop sample of the Gray count on the falling edge of ref
   * - ``strobe_ref_monitor``
     - loss-of-reference detector and hold sequence (div domain)
   * - ``strobe_reset_sync``
     - two-flop synchroniser, asynchronous assert and clocked release
   * - ``strobe_pkg``
     - states and timing constants

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - pg
     - in
     - 1
     - power-good, asynchronous, active high
   * - ref_clk
     - in
     - 1
     - 400 MHz reference
   * - div_clk
     - in
     - 1
     - divided ring clock from the TSPC, 400 MHz in lock
   * - reg_wr, reg_addr, reg_wdata
     - in
     - 1, 3, 8
     - register write, sampled on the rising edge of ref
   * - reg_rdata
     - out
     - 8
     - combinational read of reg_addr
   * - band
     - out
     - 3
     - ring and ILFD band, 0 slowest
   * - code
     - out
     - 3
     - ILFD trim code
   * - inj_en
     - out
     - 1
     - ILFD injection enable
   * - mod
     - out
     - 2
     - TSPC modulus 5 + mod, equal to the channel being calibrated or run
   * - icp
     - out
     - 4
     - pump current of that channel, 2 uA a step
   * - pump_en
     - out
     - 1
     - pump enable
   * - hold
     - out
     - 1
     - ties VCTRL to VMID and shorts R
   * - seg
     - out
     - 4
     - regulator pass segments
   * - gate_en
     - out
     - 1
     - output gate enable, synchronised inside ``strobe_gate``
   * - gate_rst_n
     - out
     - 1
     - output gate reset, holds ck_out low
   * - lock, lor, cal_fail
     - out
     - 1 each
     - status flags, as in STATUS

Registers
---------

.. include:: tables/registers.rst

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs and action
   * - 0
     - START
     - soft start and precharge, hold closed, pump off, gate in reset
   * - 1
     - FREE
     - injection-off count at code 4 in a trial or neighbour band
   * - 2
     - TRIAL
     - code search in a trial band
   * - 3
     - NEIGHBOUR
     - code search in the neighbour band
   * - 4
     - FINAL
     - count of all eight codes in the final band, 128 cycles each
   * - 5
     - RELEASED
     - hold open, pump on, lock windows running
   * - 6
     - LOCKED
     - lock declared once, gate_en follows output enable
   * - 7
     - DRAIN
     - gate_en and pump off, waiting before the gate reset
   * - 8
     - HOLD
     - parked by a hold request
   * - 9
     - PARK
     - parked with run cleared
   * - 10
     - LOST
     - parked after a loss of ref
   * - 11
     - FAIL
     - no accepted code, cal_fail set, never released

In every parked state (START, the search states, HOLD, PARK, LOST and FAIL) hold is closed, the
pump is off and the gate is held in reset.

Timing
------

Every cycle count below is in ref cycles unless it is marked as div cycles, and each is set in
``strobe_pkg``.

.. list-table::
   :header-rows: 1

   * - Item
     - Cycles
   * - reset synchroniser, pg rising to release
     - 2 rising edges of ref
   * - regulator segments, from release
     - seg0 at the first edge, then one more every 16
   * - release to the first count (START)
     - 128
   * - one count, settings change to the next settings change
     - 72, and 136 in the final band
   * - counting window
     - 64, and 128 in the final band, opening 4.5 after the settings change
   * - window close to the decision
     - 2
   * - lock window
     - 32, back to back from the release
   * - good lock windows in a row for lock
     - 4
   * - gate_en low to gate reset and hold closed (DRAIN)
     - 8
   * - loss of ref, no ref/4 change
     - 8 div cycles
   * - loss to hold closed from the div domain
     - 4 div cycles
   * - loss seen released by the sequencer to resume (LOST)
     - 8

Start and calibration
---------------------

Power-good releases the ref domain through its reset synchroniser, and the div domain through a
second one clocked by div. The gate is held in reset, so ck_out stays low. The hold switches tie
VCTRL to the VMID follower with R shorted, and the four regulator segments are enabled in turn
with the ring in band 0. The first count starts when START ends, which is at least five time
constants of the precharge at ss.

Each count applies a band, a code and inj_en on one rising edge of ref, and then reads the Gray
count of div at two falling edges of ref a window apart. Because of the two-flop sample, the div
edges counted are those between the falling edges at the window's opening and close as given in
the table. The count is used two edges after the window closes, which lets a loss of ref reach the
sequencer first, so a count taken across a missing ref is never used.

The band search takes three binary steps with VCTRL held:

- The trial bands are 4, then 6 or 2, then 7, 5, 3 or 1. A count below 64 at the accepted code
  moves to a higher band, and a count of 64 or more to a lower one.
- Each trial band first takes one count with inj_en low at code 4 (the free count).
- A code is accepted when the counts at code-1, code and code+1 span at most one count (DR1) and
  its own count is below 1.75 times the free count (DR12). The free count is always taken over 64
  cycles and is doubled against the final band's counts. Codes 0 and 7 have no outer neighbour and
  are never accepted themselves.
- The first trial counts all eight codes. A later trial counts the last accepted code and its two
  neighbours, and stops there if that code is accepted. Otherwise it counts the remaining codes in
  ascending order.
- Where all codes were counted, the kept code is the middle of the longest run of accepted codes,
  rounded down, and the lowest such run on a tie.

The neighbour of the last trial band lies towards 64: one band up if the count was below 64, one
band down if it was above. It is counted like a trial band, and of the two the band whose count
lies nearer 64 is kept, the trial band on a tie. No neighbour is counted when the last trial reads
exactly 64, or when band 7 reads below 64. Band 0 is only ever reached as the neighbour of band 1.
If no code of the neighbour band is accepted, the trial band is kept.

In the final band all eight codes are counted again, over 128 cycles each, with the kept band's
free count, and the middle of the passing run is kept (DR2). Codes 0 and 7 join a passing run only
as the outer neighbours of an accepted code 1 or 6, so the middle of the run equals the middle of
its accepted codes. All eight codes dividing gives accepted codes 1 to 6 and keeps code 3. Codes 0
to 5 dividing gives accepted codes 1 to 4 and keeps code 2.

In the usual case, where every later trial accepts its starting code, the search takes 29 counts:
nine in the first trial, four in each later trial and in the neighbour band, and eight in the
final band. A later trial or the neighbour that scans every code takes nine. Release then comes
2730 cycles after pg rises in the usual case.

Release and lock
----------------

On release the hold switches open and the pump is enabled on the same edge, with inj_en high. The
lock windows start at the release and run back to back. Lock is declared at the end of the fourth
window in a row with a div count of exactly 32. From then on gate_en follows output enable, and the
gate's reset is released with the first gate_en. After that a window with any other count clears
lock until four good windows come again, while the gate stays as it was.

Lock time
---------

In the usual case the time from pg to lock adds up as below, with an allowance for the loop to
settle after the release.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
   * - reset synchroniser and START
     - 130
   * - first trial, free count and eight codes, 9 x 72
     - 648
   * - two later trials, 4 x 72 each
     - 576
   * - neighbour band, 4 x 72
     - 288
   * - final band, 8 x 136
     - 1088
   * - release after pg
     - 2730
   * - loop settling, allowance
     - 800
   * - lock detection, 4 x 32
     - 128
   * - lock after pg
     - 3658 (9.15 us)

The loop model settles in far less than the allowance. With the logic Verilated into it
(``build/model/rtl/strobe_model_rtl tests/cases/model_fit_tt.txt lock``, hand-made tt fit, model),
lock comes 7.168, 7.168, 7.168 and 6.503 us after pg on channels 0 to 3. On the fits that the model
bench writes at each corner (signoff bench ``model``, model) the worst channel locks 7.25 us after
pg at tt, 7.70 us at ss and 8.13 us at ff. Channel 3 reads exactly
64 in its last trial and skips the neighbour band. The longest search, where both later trials and
the neighbour band refuse their starting code and scan every code, releases at 3810 cycles
(9.53 us). It stays within the specification's 10 us only because the loop settles quickly, and it
needs the starting code to be refused in three bands in a row.

Reference polarity
------------------

Two kit inverters drive ref into the detector inside ``strobe_pll``, so in lock div rises with the
rising edge of ref at the IP pin. Every count and lock window opens and closes on the falling edge
of ref, half a period away from every div edge. The loop bench checks this polarity.

Calibration failure
-------------------

A trial band with no accepted code, or a final band with no passing run, raises cal_fail and
parks the loop in FAIL. It is never released from there. A new search starts only when the
channel is written or run is cleared and set again. This covers a divider that passes the ring
clock through at every code (DR12), one that runs free, and one that is pulled below its range at
every code.

Pulled divider
--------------

With VCTRL held, a locked ILFD gives the same true count at every code, so its reads over any
window are the floor or ceiling of one value and span at most one count. An ILFD below its lock
range is different. Injection pulls it part of the way from its free-running frequency towards
half the ring, and its count moves by the pull times the free-running step from code to code. The
loop model's tt fit has a pull of 0.361. With no code locking, channel 1 in band 2 reads about
0.85 counts more at each code over 64 cycles (62.6, 63.4, 64.2, 65.1). Three neighbouring codes
then read a span of one often enough to be accepted, and the loop would be released with the
ILFD below its range, to lock with the ring at 4.970 GHz instead of 4.8 GHz.

The final band decides the release, so we count it over 128 cycles. The same divider then moves by
about 1.7 counts a code, and three codes whose true counts spread by three or more always read a
span of at least two. A locked divider still reads one count, or two neighbouring ones near a half
count, so DR1 is kept. The trials stay at 64 cycles. A pulled divider that a trial accepts only
steers the band search, and the final band refuses it and raises cal_fail.

We count every code of the final band over 128 cycles rather than confirm the kept code and its two
neighbours over 128 cycles after a 64-cycle scan. A code just outside a lock edge is pulled close
to the locked count and can join a 64-cycle run. Confirming only the middle of that run would then
keep a code one step nearer the edge, as in DR2, or refuse a part that has a good code. The
confirmation would save only 104 cycles.

Hold, channel change and run
----------------------------

A hold request, a write that changes the channel field or a cleared run moves any running state to
DRAIN. gate_en and pump_en fall on the first edge, so the gate's synchroniser stops ck_out on a
ring clock edge. The DRAIN time covers that synchroniser on the slowest ring clock. Then
gate_rst_n falls and hold closes on the same edge (R1, R3).

After DRAIN the sequencer goes on as follows:

- run cleared: PARK, which stays until run is set, and then runs the full search.
- hold request: HOLD, until the request is cleared.
- otherwise: re-acquire or search, by the rule below.

Re-acquire means RELEASED with the band and code kept: hold opens as the pump is re-enabled, and
lock is found again through the lock windows. It is chosen only if the loop had been released on
the current channel (DR15). Every other case starts a full search from START for the channel
written in CTRL, and only then does mod follow the new channel. The same rule ends HOLD and LOST.

The override register is read at the end of START. With force set, the search is skipped and the
loop is released with the override band and code.

Loss of reference
-----------------

The div domain watches ref divided by four through a two-flop synchroniser and flags a loss when
ref/4 has not changed for the number of div cycles in the table. In lock each level of ref/4 lasts
two div cycles, so no alignment of the edges hides a change (DR5).

While ref is missing the ref domain has no clock, so the div domain parks the outputs itself:

- On the loss, gate_en and pump_en are forced low.
- A few div cycles later hold is forced high and gate_rst_n low, so VCTRL is parked at VMID and
  leakage cannot stop the ring and the div clock that must see ref return (R1).
- The loss flag clears lock and sets the sticky lor asynchronously, so both are right while ref is
  missing, and STATUS can be read without ref (R4). The flag reaches them through a synchroniser
  that asserts at once and releases two ref edges after the flag drops.

When ref returns, the sequencer moves to LOST, and the div domain keeps its park until the
sequencer's own outputs are parked. LOST ends a few cycles after the loss flag is released, by the
rule of the previous section. A loss before the loop was released on the current channel therefore
restarts the search (DR6, DR15), and a loss after it re-acquires lock without a search. lor stays
set until 1 is written to STATUS[1].

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme
   * - pg to ref, pg to div
     - reset synchroniser each
   * - div count to ref
     - Gray count, two flops on the falling edge of ref
   * - ref/4 to div
     - two-flop synchroniser
   * - ref-domain park to div
     - two-flop synchroniser
   * - div-domain loss flag to lock and lor
     - asynchronous clear and set, release synchronised to ref
   * - div-domain loss flag to the sequencer
     - second synchroniser of the same kind, then two flops
   * - hold and enable to ring clock
     - two kit flip-flops inside ``strobe_gate``, reset from the sequencer

Limits
------

- The loss detector counts div cycles, so a div clock above about 1.4 GHz can see one ref/4 level
  for more than its limit and read as a loss. A dividing ILFD keeps div below 1.1 GHz even with
  the ring at 10.9 GHz, but an ILFD that passes the ring clock through at mod 0 or 1 does not once
  the ring is above 7 or 8.4 GHz. A false loss in a search restarts it from START and sets lor, so
  a first trial band in that state would restart the search without end. The loop model, with the
  ring and ILFD fitted at each corner, must show that no channel's search meets it.
- A div clock near 100 MHz, or a whole fraction of it, samples ref/4 at the same level each time
  and reads as a loss. Only the first ring cycles while the segments come up can run that slowly,
  and a loss there restarts START and sets lor.
- A final band that cannot reach the channel (band 7 too slow or band 0 too fast) is released all
  the same and never locks, and cal_fail stays low.
- A pulled divider is refused at every alignment only when its 128-cycle count moves by at least
  1.5 counts a code step. Near the target count this needs the pull times the code step to be at
  least 1.2%. The tt fit gives 1.33% or more (a pull of 0.361 and steps from 3.69%). A weaker pull
  can still be accepted at some alignments, so the corner fits must show it above this bound.

Verification
------------

All results below are RTL simulations or generic synthesis. The directed sequences run the logic
around a behavioural stand-in for the ring, ILFD and TSPC, whose div frequency follows the band
and code by a table and which phase-locks a fixed time after release when the band can reach the
channel. The self-checking bench around the loop model is separate.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - Verilator lint, all warnings
     - ``make rtl-lint``
     - no warning, no waiver
   * - Yosys (read_slang) generic synthesis
     - ``make rtl-synth``
     - 2906 cells, 280 of them flip-flops, no latch and no combinational loop
   * - Icarus reset test, every output and reg_rdata at every address
     - ``make rtl-reset``
     - no unknown value in 20 cycles of reset and 3000 after it
   * - Icarus directed sequences
     - ``make rtl-sequence``
     - 22 cases pass

The directed cases are:

- lock from power-good on every channel, with the first count at cycle 130, release at 2730 and
  lock within 3658 on channel 3, and every count on its 72 or 136-cycle grid
- a locked divider at 63.5 counts, and one at 127.5 counts on the final band (DR1)
- a free-running divider with a 3% step (DR1)
- a divider pulled below its range at every code with a pull of 0.361 and a 3.5% step, which the
  trials accept and the final band refuses
- pass-through at every code and at codes 0 to 4 (DR12), and a passing run of codes 0 to 5 (DR2)
- 10,000 locked cycles with div edges within 20 ps of ref (DR5)
- ref stopped after lock (R1, R4), in the first trial (DR6), and in a trial after a channel change
  (DR15)
- a hold request, a channel change (R3), run cleared and set, and the override
- output enable cleared at lock and while locked
