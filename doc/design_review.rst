Design review
=============

The plan was broken before design work by readers who had only the requirements and the plan. Each
fault below was shown with a worked case, and the plan was changed to carry its fix. A second reading
of the plan added the cases R1 to R4. The last column names the test or run that shows the fix holds.
Where that test belongs to work that is not built yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With VCTRL held the ring runs free, so a locked divider's 64-cycle count reads as the integer
       either side of a fraction (63.5 reads 64, 63, 63, 64) and no three neighbouring codes agree.
       Calibration fails on a good part about once in twelve.
     - serious
     - Accept a code when the counts at code-1, code and code+1 span at most one count. A
       free-running divider with a 3% step still moves by more than three.
     - Logic bench cases for a locked divider near a half count (accept) and a free-running one
       (refuse). Not built yet: the logic and its bench come later.
   * - DR2
     - Keeping the last accepted code can leave the divider one step from a lock edge. When VCTRL
       moves to the lock point the ILFD drops out, and the loop then locks a free-running ILFD 9% off.
     - serious
     - Scan all eight codes in the final band and keep the middle of the passing run. The final
       band is the trial band or its neighbour, whichever counts nearer 64.
     - divider_hold on the kept code at the lock-point VREG (divider bench), and a logic bench case
       with a passing run of codes 0 to 5. Both not built yet. The ILFD's own bench keeps the code
       this way and prints the hold for one channel (``make bench-ilfd``).
   * - DR3
     - Fixed trim capacitors give a 3.0% step in band 0 and 6.6% in band 7, so band 7 holds only
       two locking codes for some alignments and channel 3 fails calibration.
     - serious
     - Each band segment of the ILFD carries its own share of the trim capacitors, so the step is
       the same share in every band. ``strobe_ilfd`` is built this way.
     - divider_step and divider_step_min over every band (divider bench, not built yet). The ILFD's
       own bench prints the step in each band.
   * - DR4
     - At power-good C1 is empty and charges through the VMID divider and R. VCTRL is still 43 mV
       low after 64 cycles, so counts drift and no code passes.
     - serious
     - A unity-gain VMID follower drives the hold switch, a second switch shorts R during hold, and
       counting starts after 128 cycles.
     - The filter bench's precharge run (``make bench-filter``). Its settling time feeds the model's
       lock time, which is not built yet.
   * - DR5
     - A ref toggle sampled on the div edge sits on that edge in lock, so the sample goes metastable
       and eight unchanged samples occur about every 1.3 us. The output drops while ref is present.
     - serious
     - The div domain watches ref divided by four through a two-flop synchroniser, so each level
       lasts two div cycles in lock.
     - Logic bench case with aligned edges for 10,000 cycles. Not built yet.
   * - DR6
     - A 100 ns loss of ref inside a count window makes the sequencer read 75 for 46, end in the
       wrong band and never lock. On return the pump was enabled while hold still tied VCTRL to VMID.
     - serious
     - Loss of ref before the first lock aborts calibration, which restarts when ref returns. The
       pump is re-enabled only if the loop had been released.
     - Logic bench case with ref stopped in the first trial. Not built yet.
   * - DR7
     - The output gate had no reset and was clocked by the ring, so the malformed first cycles while
       VREG ramps reached ck_out.
     - serious
     - ``strobe_gate`` has an asynchronous reset that clears its synchroniser and holds ck_out low.
       It is built this way.
     - min_pulse from power-up in the gate bench, a signoff bench at every corner.
   * - DR8
     - At ss with VCTRL at 0.55 V the up source runs near gm/ID = 20, so 15 mV of offset moves it by
       30% and the worst of 16 seeds gives 27 ps of static phase error from that line alone.
     - serious
     - Reset pulse held to 20 to 30 ps, one offset draw per logical device, long sources and a lower
       window top. The line is budgeted at 15 ps of a 27 ps total.
     - static_phase_error with 16 fixed seeds at three VCTRL points: the pump bench, a signoff
       bench at every corner (19.7 ps at tt, ``make bench-pump``).
   * - DR9
     - The filter resistor's noise was counted at half its value. At ss the first plan reached 4 ps.
     - serious
     - R = 3 kOhm, C1 = 80 pF, C2 = 2.67 pF, pump centre 13 uA, ring and regulator at 5 mW.
       ``strobe_filter`` carries these values.
     - Jitter by source in the model bench at ss. Not built yet.
   * - DR10
     - 16 seeds on every code of every channel need about 2,560 transients a corner, and the full
       transistor loop is near the 20 CPU-minute limit.
     - serious
     - Bench budgets are counts of runs times measured cost. The loop bench uses the fallback pair
       where the full run is over 20 CPU-minutes.
     - The loop bench's log, which names each run and counts its time steps and CPU seconds, and
       CI's wall time.
   * - DR11
     - A beta multiplier's current goes as 1/R squared and uses up the loop-gain spread.
     - serious
     - The pump reference is a voltage over a resistor of the filter's kind, so Icp times R holds.
       ``strobe_bias`` is built this way.
     - The bias bench's ibias_pump times rscale at each corner (``make bench-bias``), then the model
       bench's bandwidth and peaking at ss and ff (not built yet).
   * - R1
     - In hold the pump is off and the switches are open, so VCTRL floats. 16 nA of leakage on
       82.7 pF moves it 0.19 V per ms, the ring can stop, and the div-clocked detector that must see
       ref return stops with it.
     - serious
     - In hold, gate the output, disable the pump, then close the hold switches to VMID from the div
       domain, and open them when the pump is re-enabled. The rule is in the control logic's
       description.
     - A multi-millisecond hold case with leakage in the model. Not built yet.
   * - R2
     - One inverter on ref made the detector act on ref's falling edge, which put div edges on the
       lock counter's sampling edge, so lock could read 31, 32 or 33 and come late or never.
     - serious
     - Two kit inverters drive ref into the detector, so div rises with the rising edge of ref at the
       pin. ``strobe_pll`` is built this way.
     - The loop bench checks that div rises within 60 ps of ref's rising edge at the pin. The
       model's check comes with the model.
   * - R3
     - A channel write or a cleared run while locked either leaves the band wrong, so VCTRL leaves
       its window, or resets the gate in mid-pulse, giving a pulse of 8% of the period.
     - serious
     - Gate ck_out through the synchroniser first and wait until it is low, then assert reset and
       repeat the full search. The rule is in the control logic's description.
     - Gate and logic bench sequences. Not built yet.
   * - R4
     - STATUS sits in the ref domain, so while ref is missing lock stays 1 and lor stays 0, and the
       event can vanish when ref returns.
     - serious
     - The div-domain loss flag clears lock and sets a sticky lor asynchronously, with release
       synchronised to ref, and the crossing is in the table.
     - Logic bench check of both flags while ref is stopped. Not built yet.
