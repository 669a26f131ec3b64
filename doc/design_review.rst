Design review
=============

The plan was broken before design work by readers who had only the requirements and the plan. Each
fault below was shown with a worked case, and the plan was changed to carry its fix. A second reading
of the plan added the cases R1 to R4. The last column names the test or run that shows the fix holds.
Where that test belongs to work that is not built yet, the row says so, and the item stands in
``signoff/pending``. The cases DR12 to DR16 come from the review after the first loop locked at tt
on transistors, DR17 to DR22 from the review after the jitter budget, and DR24 from the review
after the flow and the datasheet.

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
     - Logic bench cases ``half_count_accepted`` and ``free_running_refused`` (``bench/logic``,
       signoff bench ``logic``).
   * - DR2
     - Keeping the last accepted code can leave the divider one step from a lock edge. When VCTRL
       moves to the lock point the ILFD drops out, and the loop then locks a free-running ILFD 9% off.
     - serious
     - Scan all eight codes in the final band and keep the middle of the passing run. The final
       band is the trial band or its neighbour, whichever counts nearer 64.
     - divider_hold on the kept code at each channel's lock-point VREG over 16 seeds (signoff bench
       ``divider``), and the logic bench case ``passing_run_codes_0_5``. Both keep the lower middle
       of an even passing run.
   * - DR3
     - Fixed trim capacitors give a 3.0% step in band 0 and 6.6% in band 7, so band 7 holds only
       two locking codes for some alignments and channel 3 fails calibration.
     - serious
     - Each band segment of the ILFD carries its own share of the trim capacitors, so the step is
       the same share in every band. ``strobe_ilfd`` is built this way.
     - divider_step and divider_step_min over every band at VMID and at each lock point (signoff
       bench ``divider``).
   * - DR4
     - At power-good C1 is empty and charges through the VMID divider and R. VCTRL is still 43 mV
       low after 64 cycles, so counts drift and no code passes.
     - serious
     - A unity-gain VMID follower drives the hold switch, a second switch shorts R during hold, and
       counting starts after 128 cycles.
     - The filter bench's precharge run (``make bench-filter``), and the model bench's own
       precharge run at every corner, whose time constant the model's lock time uses.
   * - DR5
     - A ref toggle sampled on the div edge sits on that edge in lock, so the sample goes metastable
       and eight unchanged samples occur about every 1.3 us. The output drops while ref is present.
     - serious
     - The div domain watches ref divided by four through a two-flop synchroniser, so each level
       lasts two div cycles in lock.
     - Logic bench case ``aligned_edges_10000_cycles``.
   * - DR6
     - A 100 ns loss of ref inside a count window makes the sequencer read 75 for 46, end in the
       wrong band and never lock. On return the pump was enabled while hold still tied VCTRL to VMID.
     - serious
     - Loss of ref before the first lock aborts calibration, which restarts when ref returns. The
       pump is re-enabled only if the loop had been released.
     - Logic bench case ``loss_in_first_trial``.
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
       bench at every corner (worst seed 16.5 ps at tt, 12.6 ps at ss, 18.3 ps at ff, signoff
       bench ``pump``, schematic).
   * - DR9
     - The filter resistor's noise was counted at half its value. At ss the first plan reached 4 ps.
     - serious
     - R = 3 kOhm, C1 = 80 pF, C2 = 2.67 pF, pump centre 13 uA, ring and regulator at 5 mW.
       ``strobe_filter`` carries these values.
     - Jitter by source in the model bench at every corner. With R = 1.5 kOhm, C1 = 160 pF and
       C2 = 5.33 pF (DR13) the resistor gives 2.06 ps at ss, the largest source, and the total is
       2.50 ps (model bench, signoff run, estimate with BSIM-CMG default noise parameters).
   * - DR10
     - 16 seeds on every code of every channel need about 2,560 transients a corner, and the full
       transistor loop is near the 20 CPU-minute limit.
     - serious
     - Bench budgets are counts of runs times measured cost. The loop bench uses the fallback pair
       where the full run is over 20 CPU-minutes.
     - The loop bench's log, which names each run and counts its time steps and CPU seconds, and
       CI's wall time (1,370 s for ``bash .ci/run`` on a clean clone with an empty HOME, 1,350 s of
       it in signoff's spec group).
   * - DR11
     - A beta multiplier's current goes as 1/R squared and uses up the loop-gain spread.
     - serious
     - The pump reference is a voltage over a resistor of the filter's kind, so Icp times R holds.
       ``strobe_bias`` is built this way.
     - The bias bench's ibias_pump times rscale at each corner (``make bench-bias``), then the model
       bench's bandwidth and peaking at every channel at tt, ss and ff (signoff bench ``model``).
   * - R1
     - In hold the pump is off and the switches are open, so VCTRL floats. 16 nA of leakage on
       82.7 pF moves it 0.19 V per ms, the ring can stop, and the div-clocked detector that must see
       ref return stops with it.
     - serious
     - In hold, gate the output, disable the pump, then close the hold switches to VMID from the div
       domain, and open them when the pump is re-enabled. The rule is in the control logic's
       description.
     - Logic bench cases ``hold_request_2ms_leakage`` and ``ref_stopped_2ms_leakage``, with the
       filter's leakage from the model bench's fit.
   * - R2
     - One inverter on ref made the detector act on ref's falling edge, which put div edges on the
       lock counter's sampling edge, so lock could read 31, 32 or 33 and come late or never.
     - serious
     - Two kit inverters drive ref into the detector, so div rises with the rising edge of ref at the
       pin. ``strobe_pll`` is built this way.
     - The loop bench checks that div rises within 60 ps of ref's rising edge at the pin. The
       model takes the detector's reference edge from the same rising edge.
   * - R3
     - A channel write or a cleared run while locked either leaves the band wrong, so VCTRL leaves
       its window, or resets the gate in mid-pulse, giving a pulse of 8% of the period.
     - serious
     - Gate ck_out through the synchroniser first and wait until it is low, then assert reset and
       repeat the full search. The rule is in the control logic's description.
     - The gate bench's channel change at 16 phases of ck (min_pulse, signoff bench ``gate``), and
       the logic bench cases ``channel_change_3_to_1`` and ``run_cleared``.
   * - R4
     - STATUS sits in the ref domain, so while ref is missing lock stays 1 and lor stays 0, and the
       event can vanish when ref returns.
     - serious
     - The div-domain loss flag clears lock and sets a sticky lor asynchronously, with release
       synchronised to ref, and the crossing is in the table.
     - Logic bench case ``flags_while_ref_stopped``.
   * - DR12
     - Above its upper edge the ILFD's core stopped and the restorer passed the ring clock through.
       That count does not move with the code, so the code search accepted a divider that does not
       divide, and the loop could lock at 3.2 GHz with lock set.
     - serious
     - ``strobe_ilfd`` has an injection enable that gates both the switch and the tail capacitor.
       In each trial band calibration takes one free count at the middle code, and refuses a code
       whose count is 1.75 times that or more.
     - Logic bench cases ``pass_through_all_codes`` (cal_fail, never lock) and
       ``pass_through_codes_0_4`` (a dividing code is kept). The ILFD bench prints each code's count
       against the free count above the upper edge at every corner (``make bench-ilfd``), and the
       divider bench applies the same refusal when it keeps a code.
   * - DR13
     - The regulator's output noise (17 nV/rtHz at tt, 22 at ss) integrated to 8.6 ps inside the
       loop bandwidth at ss, against 4 ps for the whole jitter row.
     - serious
     - An error amplifier with about 30 times the gm, and R halved at the same Icp times R:
       R = 1.5 kOhm, C1 = 160 pF, C2 = 5.33 pF, 16 uA at 6.4 GHz.
     - The project's own rows vreg_noise, vreg_bandwidth and vreg_phase_margin from the regulator
       bench at every corner (signoff bench ``ldo``), and the jitter budget by source in the model bench,
       where VREG gives 1.18 ps at ss.
   * - DR14
     - The first pump's trim read the charge on its steered node, took the phase-error charge of a
       step for mismatch and unwound it over hundreds of ns, so the loop did not settle at ss.
     - serious
     - An untrimmed pump: current steering between VCTRL and a replica node held by a unity-gain
       buffer. No trim reads a steered node.
     - static_phase_error untrimmed at every corner (signoff bench ``pump``), the project's own row
       replica_deviation (unmet, out of reach after three recorded attempts, in
       ``signoff/pending``), and lock at ss (signoff bench ``loop``).
   * - DR15
     - A loss of ref during a channel-change search re-enabled the pump without a search, in a trial
       band, at ss. Lock never came and cal_fail stayed low.
     - serious
     - The return of ref re-acquires without a search only if the loop had been released on the
       current channel. Any other loss restarts the search for the current channel.
     - Logic bench case ``loss_in_channel_change_ss`` on the ss fit.
   * - DR16
     - The ILFD edge search from wide brackets needed about 575 runs, 25 CPU-minutes, a corner.
     - moderate
     - One run at 5% below the channel confirms the lower side, the upper edge is bracketed 4% about
       the edge expected from the ILFD bench and halved to 1%, and the two-run estimate of the
       locking-range paper is used where the unlocked state beats. The lock-edge tool says which
       method set each edge.
     - The divider bench's run count and CPU time in its log (about 220 runs and 12 CPU-minutes a
       corner), the lock-edge tool's tests with a beating record, and CI's wall time.
   * - DR17
     - The detector's reset was taken from its inner nodes, ahead of the loaded output drivers. At
       ss the pulse was 18.6 ps and the outputs peaked at 86% of the supply, and with doubled wire
       loads at 0.421 V (up) and 0.345 V (dn). With ref 10 ps ahead dn never crossed half the supply,
       so the loop saw no detector pulses at ss with doubled wire loads. The reset bias stack also
       starved the detector's idle nodes at ss and -40 C, where the pump deck found no start.
     - serious
     - The reset is a NOR of upb and dnb after their drivers and wire loads, and up and dn follow
       them through one light stage. The bias stack is gone, and the second nodes are held by long
       keepers (DR24).
     - The project's own rows detector_peak (signoff bench ``pump``) and detector_peak_2x (signoff
       bench ``detector``, doubled wire loads), gain_linearity from the pump's sweep of -20 to
       +20 ps, static_phase_error, and lock at ss in ``make wires``.
   * - DR18
     - The model fitted the pump from steady currents at VMID, while the loop sees the charge of
       short pulses about zero error, 25% (tt) to 70% (ss) larger. At ff channel 0 the model's
       bandwidth was 20.3 MHz on the charge, over the 20 MHz limit.
     - serious
     - The pump gain of each channel and corner is the slope of net charge against phase error about
       zero, from the detector and pump's charge runs at that channel's lock VCTRL and code, in one
       fit that the model and loop benches share. ICP0 to ICP3 reset to per-channel codes chosen
       on that fit.
     - bandwidth_low, bandwidth_high, peaking, jitter and lock_time from the model bench at every
       corner, model_agreement from the loop bench, and the logic case ``icp_registers``.
   * - DR19
     - The benches held the control at a fixed 0.45 V, while the bias sets VMID to 9/14 of the
       supply (0.4275 V at ss, 0.4725 V at ff). At ss the divider bench picked bands 3, 5, 7 and 7,
       where the logic's search picks 4, 6, 7 and 7.
     - moderate
     - VMID is 9/14 of the corner's supply in every deck, read through one evaluating reader, and
       the divider bench picks each channel's band with the logic's own search.
     - The divider bench at every corner, which prints its bands beside those of the logic in the
       model on the committed fit, and the window reader's tests.
   * - DR22
     - With doubled wire loads the gate's shortest pulse was 38.9% at ss, the smallest ILFD code
       step 2.69% at ff, and the model bench stopped at ff on the ILFD kick run's coverage.
     - moderate
     - The gate's synchroniser is clocked on ck_n and its latch stages are wider. The trim
       capacitors are sized for their step with doubled wires. The kick runs place their kicks from
       the oscillator's own period, and the coverage check is back at 0.2 of a cycle. The loop
       bench's settling run lasts 400 ns, for the filter zero's tail at ss, and its output count per
       reference period comes from the output's phase at each ref edge.
     - min_pulse, divider_step_min, lock and the model rows at every corner in ``make wires``,
       whose table of margins at both scales is in the datasheet.
   * - DR24
     - A flop lost its set state when its input fell, so pull-in current was weak or of the wrong
       sign.
     - serious
     - A latch device holds the set node until reset, and the keeper is off while set.
     - detector_hold, detector_pullin_error
