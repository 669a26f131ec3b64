Design failures
===============

Each entry is a failure met while the first cut was designed and brought up, with its cause and the
fix that was kept. Figures are from schematic runs at tt unless an entry says otherwise: a block's
entries come from that block's own bench (``make bench-NAME CORNER=c``), and the loop entries from
the loop bench in the mode they name (``make loop MODE=m``) or from ``signoff run``.

Ring and restorer
-----------------

- **Restorer too weak at ss.** The first-cut restorer swung only 0.04 to 0.53 V at 6.4 GHz into
  8 fF, with 41% duty. Its driver was undersized and had equal fins on a PMOS about 30% weaker.
  The slicer and driver are now 4/5 and 8/10 fins, which give full swing and 49 to 51% duty.
- **Restorer duty on slow inputs.** With a 200 kOhm bias resistor a 1.6 GHz triangle gave 57 to 64%
  duty, because the resistor carried about 30% of the coupled current. 1 MOhm brings a sine to 49%.
- **Band switches too resistive.** lvt switches of 20, 40 and 80 fins (11 ps of RC) moved band 0
  from 4.08 to 4.84 GHz and made frequency follow vdd. slvt switches of 64, 128 and 256 fins fix it.

Bias, regulator and filter
--------------------------

- **Slow bias start-up.** The kick released at about 2 uA and the core crept up over 100 ns while
  charging a 1 pF line capacitor. The line capacitor is now 0.2 pF, and a sense device with a 1 MOhm
  pull-up holds the kick until the core is near full current.
- **Beta multiplier mismatch.** A plain 4:1 cell moved 30% per 10 mV of offset. A 32:1 pair, a
  degenerated PMOS mirror and a separate line diode cut the seed spread to 17% sigma at tt.
- **Pump reference through a PMOS mirror.** Each mirror device moved the current by 14% per 10 mV.
  The reference current now leaves the V/R loop directly, with no mirror in its path.
- **Regulator offset at ss.** At 4 mA the amplifier's gain of about 35 left 7 to 9 mV of offset.
  Cascodes and rvt sinks bring it within 4.3 mV.
- **Regulator phase margin with more load capacitance.** It was 49 degrees at 1 pF. A 1 kOhm
  nulling resistor in series with the Miller capacitor gives at least 56 degrees there.
- **Follower held off VMID.** lvt diode loads left the input device 65 mV of headroom, and at ss an
  slvt pass gate left the amplifier a gain of about 5, so the follower sat 7 to 23 mV off. slvt loads
  of low current density and an rvt pass device fix both.
- **Hold-switch leakage.** lvt PMOS hold switches leak 0.2 nA per fin at VCTRL = 0.55 V at ss, so
  the hold switch is rvt (0.034 nA per fin).
- **Regulator noise (DR13).** At 5 uA a side the one-stage amplifier gave 17 nV/sqrt(Hz) at tt and
  22 at ss. Its diode loads, copies and sinks each added about as much noise as an input device, so
  thirty times the current in that topology would have cost some 2 mA. A resistor-loaded first
  stage (560 uA, gain near 4) now sits ahead of the old topology run at 180 uA. At VMID and the
  ring's current the noise is 2.0 nV/sqrt(Hz) at tt and 2.9 at ss, and 3.5 at most over the window
  at ss.
- **Regulator bandwidth at the window top at ss.** With VCTRL at 0.55 V and a 0.665 V supply the
  first pair keeps only 0.1 V, and its gain falls to about 3. A Miller capacitor sized at mid-window
  left 92 MHz of closed-loop bandwidth there. At 1.4 pF, sized at the window top, it is 193 MHz.
- **Segment switch noise.** The 8-fin NMOS switches between the amplifier and the pass segments each
  put 1.1 nV/sqrt(Hz) on VREG at 200 MHz at light load (ss), because an NMOS passing 0.5 V from a
  0.665 V gate is nearly off. Each segment now has a 16-fin transmission gate.
- **Hold-switch leakage with the larger C1.** Doubling the rvt switch at 21 nm would leak about
  11 nA at VCTRL = 0.55 V at ss. At 42 nm it leaks 14 pA per fin against 34 pA for the same
  resistance, so the 480-fin switch leaks 7.2 nA, which moves VCTRL on 184 pF half as fast as
  before.
- **No operating point for the whole loop at ff, blamed on the filter.** The singular-matrix
  warnings name the filter's short switches, but the loop's start-point deck still fails at ff with
  both short switches removed, and the filter, regulator and bias solve with the ring and ILFD
  there. The deck solves at tt, ss and ff, with no retry option, once the disabled pump's steered
  nodes (up_out and dn_out, each between two off switches) have a DC path and the TSPC, whose
  dynamic nodes have none while its clock stands still, is replaced by a resistor on div. At ss
  the TSPC alone stops it. The fix belongs to the pump and to the loop bench's start point.
- **Regulator noise with mismatch (open).** Over 16 fixed seeds at VMID the worst seed gives
  4.1 nV/sqrt(Hz) at ss, 6.2 at tt and 12.8 at ff, against 2.9, 2.1 and 1.7 nominal. A seed's
  offset in the second stage unbalances the first stage's currents, which then pass the bias
  line's noise through the 56-fold tail mirror, and the worst seeds at ff also run the bias line
  40% low. Three filters on the amplifier's bias gates were tried. 40 kOhm and 1 pF on the tail
  gates helped at 10 MHz but not at 1 MHz, where their own noise adds. 20 MOhm and 1 pF on every
  bias gate, bypassed until seg3 rises, brought the worst seeds to 3.5, 3.1 and 5.0, but with its
  weakly tied node the loop's start-point deck at tt needed a gmin step. 1 MOhm and 4 pF did as
  well on noise and kept that start point, but the bias line, which charges the capacitor while
  the bypass is closed, then took 78 ns instead of 12 to start at ss. None is kept.
- **VCTRL kick at the loop's uic start.** In a uic run the internal drain and source nodes
  of the regulator's 640-fin input pair start at 0 V, and their jump to the terminals puts 3.1 mV
  on VCTRL at t = 0 (the old 10-fin pair gave 0.05 mV). After the loop bench's 6 ns warm-up
  VCTRL is still 2 mV high, so at tt the ten transistor cycles see the error grow from -110 to
  -150 ps before it turns, and end at -120 ps, which fails that check. With a 30 ns warm-up the
  charge has spread into C1, and the same cycles go from -105 to -100 ps. The loop bench no longer starts
  with uic: every run starts from its own operating point, and there is no kick (Loop bring-up,
  VCTRL kick at the start).
- **Regulator noise over seeds.** On nominal devices VREG noise was at most 3.48 nV/rtHz, but over
  16 fixed seeds at the loop's point the worst read 6.22 at tt, 4.13 at ss and 12.8 at ff. A seed's
  offset in the second stage unbalances the first, which then passes the bias line's noise through
  the 56 times tail mirror. The tail gates now take the line through 80 MOhm and 0.7 pF (a 2.2 to
  3.9 kHz corner), with a transmission gate that shorts the resistor until seg3 so the capacitor
  charges with the line at power-up.
- **Filter alone at ff.** With the filter in place seed 9 still read 4.06 nV/rtHz at ff. The line
  device's own threshold error moves the tail currents by -40 to +43% there, and a low seed put the
  slvt second-stage pair in triode, whose output branch then set the noise. The pair is now lvt,
  which gives about 60 mV more gate drive.
- **Filter capacitor against start-up.** With 2 pF (40 MOhm) the line was still 21 mV short at ss
  when seg3 opened the bypass, an error that would have stayed on the tails for about 80 us. With
  1 pF it held -1.56 mV at ss_cold, and the loop deck there needed an operating-point retry. 0.7 pF
  with 80 MOhm keeps the same R times C squared, so the same noise, and holds -0.08 mV.

Detector and pump
-----------------

- **Plain mirrored pump.** The up current fell 20 to 30% at the top of the window, because the PMOS
  source sat in triode with about 100 mV of headroom at ss. The up bias is now trimmed by a loop.
- **Unity-gain buffer on the replica node.** The buffer had to carry the random up/down mismatch
  current, the replica node moved up to 100 mV, and one seed gave -47 ps of static phase error. An
  amplifier now holds the replica node at VCTRL by trimming the up bank, so its output current is
  the mismatch itself and the node stays put.
- **Amplifier range.** The amplifier output could not reach the 0.2 V up bias needed at the top of
  the window at ss. A weak NMOS driving a diode-connected PMOS gives the range.
- **Steering switches.** NMOS-only switches do not turn on at VCTRL 0.55 V with vdd 0.665 V,
  transmission gates gave 1.8 ps of error per ps of skew, and PMOS on both sides lost down charge at
  low VCTRL. PMOS steers the up side and NMOS the down side, each fed from its source's side.
- **Hold with the sources disabled.** The replica node floated, an slvt enable device leaked 60 nA at
  ss, and the amplifier took 120 ns to settle after release. Only the paths to VCTRL open now.
- **Reset pulse over corners.** Plain gate delays vary 1.8 times between ss and ff against an allowed
  1.5. The reset NOR's pull-up is starved by a device biased near threshold, whose current rises
  with temperature and cancels most of the slower gates at ss.
- **Order dependence of the reset.** A floating middle node in the reset stack made the pulse depend
  on history, and a single stack shifted it 3.5 ps with edge order. Two mirrored stacks fix it.
- **Detector operating point.** Dynamic nodes with no DC definition made Newton fail at ff. Weak
  leakers now hold the second-stage nodes.

The entries below come from the second cut of the pump, which has no trim (design review DR14).
Figures are from ``make bench-pump CORNER=c`` and ``signoff sim signoff/nova_strobe.toml pump``,
schematic, at the corner named.

- **Trim read the steered node.** The matching loop of the first cut took the phase-error charge
  on dump for mismatch and unwound it over hundreds of ns (Loop bring-up, slow tail after the
  phase step). The loop is gone. The replica node is held by a two-stage buffer, and nothing reads
  a steered node.
- **Random mismatch at ff.** With the down bank mirrored straight from ibias and the up bank from
  an 84 nm pmos diode at 1 uA a fin, one seed at ff gave up a 28% share of the down current and
  66 ps of static phase error, because four devices at gm/ID 14 to 20 (-40 C) lined up. The down
  bank now copies a pmos of the up bank, its sinks are degenerated by 0.12 V, and the pmos are
  126 nm at 2 uA a fin. The worst seed gives 18.3 ps at ff.
- **Up current at the ss window top.** The up source has 100 mV there. Mirrored from a diode
  (84 nm at 1 uA a fin) it kept 66% of the down current. The copy for the down bank sits near the
  middle of the window, so the up to down ratio runs from 1.34 to 0.78 across the window at ss
  instead of 1.0 to 0.66.
  The window top (0.55 V) is unchanged.
- **Complement skew.** The pump starts an up pulse on up and ends it on upb, but starts a down
  pulse on dnb and ends it on dn. With both complements one stage late, the up side got about
  5 ps more than the down side (-7 ps of static phase error at vctrl 0.35 V, ss). dn now takes
  three stages and dnb two.
- **Tail capacitance against the buffer's offset.** The tail nodes move by the buffer's offset at
  each steering edge and carry that charge between dump and vctrl. With 16-fin switches this was
  0.32 to 0.38 ps a millivolt, and one seed's 61 mV offset gave 24 ps. With 4 fins on both sides
  the same test gave 0.09 to 0.14 ps a millivolt. The up switches are now 8 fins for headroom at
  the ss top, and the down switches 4.
- **Replica node offset (out of reach).** The figure is 5 mV with the worst seed's up and down
  difference and the buffer's own offset. The load part is within 1.1 mV (output resistance
  201 ohm at the ss window top), but the worst of 16 seeds reads 32.7 mV at ss, 34.9 mV at tt and
  35.7 mV at ff. Attempts, each measured on the 16 seeds at ss and ff: the first buffer (slvt
  42 nm pair and loads at 0.5 uA a fin), 35.7 mV; 8 kOhm of degeneration on the load pair, which
  cut the load's share but left the drive device unmatched, 33.7 mV with a +7 mV systematic shift;
  the drive degenerated in proportion (1 kOhm), 30.0 mV, at the cost of 40 mV of the drive's
  115 mV at the ss top, so the first buffer was kept. The input pair alone differs by 15 mV sigma,
  and by 22 mV on the worst of these seeds, so 5 mV needs offset cancellation, which needs a clock
  that the pump does not have. Static phase error, which carries this offset, is met.
- **Charge of a cycle moved with the step limit.** With the default charge tolerance (10 fC) the
  step control passed over edges that carry 300 aC: a cycle's charge moved by 25 aC with the
  tolerances and scattered by 10 aC from cycle to cycle. The decks use ``trtol=1 chgtol=1e-16``,
  with which the cycles of a run agree within 1 aC.
- **Operating point at ff.** The bias has a second, dead state and the detector's idle nodes have
  almost no conductance at -40 C, so the operating point of the whole deck failed for some seeds
  and took a gmin search (0.9 s) on the others. The decks now carry guesses for those nodes and the
  pump's nodes from a nominal run at the window ends, as lines in vctrl.
- **Leak in hold.** With en low, up_out charged to 0.6 V at each up edge and leaked 19 nA into vctrl
  through the open enable switch at ss. Park switches now tie up_out and dn_out to dump in hold:
  2 pA at ss, 0.5 nA at ff.
- **Reset pulse.** The starved reset held the pulse near 25 ps, and every error term that scales
  with it scaled with 25 ps. The pull-up is no longer starved: 18.6 ps at ss, 17.4 at tt and 15.4 at
  ff (``make bench-pfd``), with the pump switches driven to 85% of vdd or more at ss. Near zero the
  charge grows 1.04 to 1.35 times faster with phase than at 20 ps, so there is no dead zone.
- **Reset ahead of the drivers (DR17).** That reset was driven from up_second and dn_second, ahead
  of the loaded output drivers, so it could end before the outputs had swung. At ss with doubled
  wire loads up and dn peaked at 0.421 and 0.345 V, and with ref 10 ps ahead dn never crossed half
  the supply. The reset is now a NOR of upb and dnb after their drivers and wire loads. Every
  output then stays beyond 95% of the supply for 9.9 ps or more at every corner at both wire
  scales (``make bench-pfd``).
- **Old drivers behind the new reset.** With the reset already on upb and dnb, the old drivers
  still peaked at 91 to 93% (up) and 81 to 87% (dn) at ss with doubled wire loads. They could not
  swing the heavier wires in time, and they were widened.
- **Old output order behind the new reset.** With up one stage from up_second and dn three, every
  output reached 95%, but up (and dn) switched a whole loaded stage after the other output of its
  pair. The pump's tail floated in that gap, and the up source lost current at the window top. The
  worst seed read 26.0 ps at tt and 32.6 ps at ss and -40 C. Both sides now share one chain, with
  upb (dnb) from the first inverter and up (dn) one light stage later, and the worst seed fell to
  14.4 ps at tt.
- **Detector start at ss and -40 C.** The reset bias's three diodes carried 55 nA there, against
  616 nA at ss and 125 C, so the keepers and the reset feed had about 0.18 V of gate drive. The
  idle nodes floated, and every start of the pump deck failed (timestep too small, NaN spreading
  from node en). The detector now has no bias-fed device. Its keepers are long PMOS devices with
  their gates at ground (3 to 10 uA), and the pump bench starts there with no retry.
- **Set state lost when the input fell (DR24).** Each flop's second node was held low only by the
  eval stack, which conducts only while its input is high, and the always-on keeper lifted it once
  the input fell. With div held still, up was set for 55.9, 59.2 and 53.6% of the time at tt, ss
  and ff (signoff bench ``detector``, doubled wire loads), where a tri-state detector holds it for
  the whole time. With div 5 to 12.5% fast at ff, channel 0's mean pump current was +0.64 to
  +0.69 uA where a latch on the same edges gives -6.1 to -6.9 uA (signoff bench ``pullin``). A latch device from the second node to the eval stack's lower node now holds the
  node until the reset clears the first node, and the keeper is off while the flop is set. Both
  take their gates from up (dn). On up_early they added 0.9 ps to the reset pulse at ss with
  doubled wire loads (40.2 ps), and on up 0.2 ps.

TSPC divider and gate
---------------------

- **Divider output droop.** With the clock device on the ground side of the output stage, a high
  output floating through the low phase shared charge with the stack node and lost 0.2 V. The clock
  device now sits next to the output.
- **Two div edges per period at /7.** The first feedback function counted right but was not clean.
  The function was searched again with one edge per period as a condition.
- **Slow div edge.** A 4-fin output inverter gave a 47 ps rise at ss and a 9% dip. An 8-fin output
  PMOS and stronger second stages fix both.
- **Short pulse on reset.** The asynchronous set changes the synchronised enable at any moment, and
  when that landed just before ck rose the gating latch closed mid-transition (45% at tt). A master
  latch now keeps every change away from the gating latch while it is open.
- **Reset hold cut a pulse at ss (42%).** A plain RC delay short enough to release in time also cut
  running pulses, and recharged too slowly. A NOR with fast release and a PMOS recharge fix it.
- **Weak buffer at ss.** The first buffer gave 57 ps edges and 2 to 94% swing into 50 fF. A
  fan-out-4 chain gives 28 ps edges and full swing.
- **Channel change off the ring's phase grid.** The first channel-change sequence of the gate bench
  spaced its steps by 2.5 ns while the bench's ring period is rounded to 156 ps, so its 16 blocks
  sat at uneven phases of ck. A reference cycle in the bench is now a whole number of ring periods
  (16 at 6.4 GHz), as it is in lock.

ILFD
----

These come from the ILFD bench's runs while the first cut was sized, as the notes beside the devices
in ``strobe_ilfd`` record.

- **Starved stages.** With 4-fin tail devices the stage was starved and the core stopped under
  injection. The tails are 8 fins.
- **Injection switch too strong.** With 6 fins the core stopped below the upper lock edge, and with
  3 the upper edge at ff fell from 23% to 13% above twice the free-running frequency. The switch is
  2 fins, and the 3 fF tail capacitor (1.5 fF gave 15% at ff) restores the upper edge.
- **Band switch leakage.** An lvt PMOS band switch, open with its plate 0.2 V above vdd, leaked
  150 nA; rvt leaks 18 nA.
- **Above the upper lock edge** the core stops in a common-mode state and the restorer passes the
  ring's own frequency. The TSPC then counts twice as fast, so the detector should lower VCTRL and
  bring the ring back into the lock range. That reasoning missed the code search, which the
  next entry shows.
- **Pass-through counted as division (DR12).** A divider whose core has stopped holds its count as
  the code moves, so the code search accepted it. ``inj_en`` now gates the ring clock through a
  NAND and a local driver that feeds both the switch and the tail capacitor, so with it low the
  core runs free and calibration can compare the two counts.
- **Gate driver against the one-to-one zone.** Near its free-running frequency the core can lock one
  to one. With a 4-fin (5 up) driver that zone reached 3.17 GHz in at band 5, code 3, VMID, tt, 2%
  above the lower lock edge of the 6-fin (8 up) driver, and the lower edge at ff rose 10%. The
  driver is 6 fins.
- **Core stopped by mismatch.** The divider bench's seeds at the 4.0 GHz lock point (band 0, code 3,
  tt) found one seed of 16 whose core fell into the common-mode state (stage 1 outputs high, stage
  2 low) under injection at every input from 2.9 to 4.5 GHz, and another that held only 4.4% above
  the channel. The unmodified netlist fails the same way on that seed. A 1-fin switch saved the
  second seed but not the first, and a 30 ps injection pulse kept the core swinging but no longer
  locked it. A latch of 3 fins (5 up) against the 4-fin (6 up) main devices holds all 16 seeds at
  5% either side of the channel. In common mode the latch is a diode load, which lowers the gain
  of the stopped state's loop. The core runs 3.5 to 5.4% slower and the smallest code step fell
  from 3.69 to 3.52% at tt.
- **No pass-through with the stronger latch.** Above the upper edge the core now beats or divides by
  another ratio instead of stopping. At 2.6 and 3.2 times the middle code's free-running frequency
  every code's count lies between 0.81 and 1.42 times the free count at every corner, so the 1.75
  refusal is not reached there (``make bench-ilfd`` at tt, ss and ff). With the first latch and a
  4-fin gate driver, at 3.2 times, codes 0 to 3 of bands 4 to 7 locked at a quarter of the input
  (0.8 times the free count), which the refusal passes.
- **Centre after the latch change.** The stronger latch left code 3 of band 5 at VMID 6.7% below
  half the ring frequency at tt. The fixed load came down from 2.12 to 1.84 fF (2.54 fF on out2n),
  which puts mid-scale within 1.5% of half the ring frequency in bands 0, 5 and 7, with steps of
  3.62 to 4.66% at tt.
- **Hold at ff, channel 0: a switch that grew stronger as VREG fell.** At ff band 0 of the ring
  runs at 6.25 GHz at VMID, so channel 0 locks at VREG = 0.376 V, 74 mV below VMID. With the
  NMOS injection switch driven to vdd, the kept code held that channel only 2.5% (lower middle) to
  9.9% (upper middle) on the nominal part, and two of the 16 seeds failed (one did not hold the
  channel, one held 2.6%), so divider_hold read 0 at ff. Two attempts did not reach the cause: an
  injection gate supplied from VREG still lost lock at 4.2 GHz on the nominal part, and a refit
  fixed load with the upper-middle code left the two seeds. The cause, from the ILFD bench's
  tracking runs (ring and ILFD on one VREG from 0.35 to 0.55 V, injection off, then the upper edge
  at each point): the core tracks the ring (ring over twice the free-running frequency 0.95 to
  0.98 at ff), but the switch's overdrive was fixed by vdd while the core's own drive falls with
  VREG, so the injection quenched the core and the upper edge fell from 27% above twice the
  free-running frequency at VMID to 8% at 0.376 V. The switch is now a 5-fin slvt PMOS whose gate
  falls to vss, so its overdrive is VREG, as for the core's pull-ups: the upper edge stays 20 to
  28% above twice the free-running frequency from 0.35 to 0.55 V at ff, and the ring-referred
  hold at the tracking points is 23 to 33% at ff, 30 to 35% at tt and 38 to 40% at ss
  (``make bench-ilfd``). Since the range reaches about half the free-running frequency below and
  only 20 to 30% above, the centre was moved down: code 3 runs 3% (band 0) to 5% (band 7) above
  half the ring frequency at VMID (tt). The divider bench (``signoff sim signoff/nova_strobe.toml
  divider``) now gives divider_hold 24.86% at tt, 26.77% at ss and 10.98% at ff over 16 seeds.
- **Lower middle of an even passing run.** The divider bench keeps the lower middle of an even
  passing run, as the control logic does (floor of the mean of the first and last passing codes);
  ``MIDDLE=upper`` runs the other rule for a comparison. The upper middle was not rerun after the
  switch change.
- **Upper side confirmed by a run.** Near the upper edge a seed could drop out at one input and lock
  again just above it, which the edge search alone steps over. Each hold now also takes one run
  5% above the channel, as the lower side takes one 5% below.
- **Collapsed time steps above the upper edge.** Where the core quenches, a run now and then stopped
  on a collapsed step; the ILFD and divider benches run such a deck again with ``chgtol=1e-16``.
- **Runt output edge read as lock.** Near the lower edge a runt edge of the restored output at the
  end of the window fell outside the count, and the core drifted only 0.024 input periods, so the
  run was judged locked. The verdict now also needs the restored output within 0.5% of half the
  input.
- **Frozen output after the core stops.** The restorer needs about 3 ns after the core stops before
  it passes the ring clock, and meanwhile its output sits high. The counted rate reads 0 there
  instead of failing for want of edges.

Loop bring-up
-------------

- **Detector started in the wrong state.** With ref 100 ps ahead of div but a div edge first after
  t = 0, the detector read a lead of a period less 100 ps and pumped VCTRL down for a whole period
  of slips. The bench now starts with div 100 ps ahead and ref's first edge after div's, so the
  detector's first state reads the intended error.
- **Transient from the gate's operating point.** The kit flip-flops have no reliable operating
  point, and a run started from the one ngspice found with a running clock needed about 20 Newton
  iterations a step. The gate is now held in reset at the operating point (rst_n rises at 0.5 ns),
  so its flip-flops start from a defined state, and every loop run starts from its own operating
  point with no uic.
- **.ic ignored by .op.** The first start point came from an .op run, where .ic holds nothing, so
  VCTRL floated to 0.12 V. The held nodes are now set by .ic in each run's own transient, whose
  operating point keeps them.
- **Step collapse at ref edges.** Control pins driven straight from ideal sources, and bridge outputs
  of the behavioural models driving gates, failed Newton's test on their tiny branch currents at some
  ref edges and the step fell to 1e-24 s. Every control pin is now driven through 1 kOhm, and every
  bridge output through 200 Ohm.
- **Preset VCTRL off by 2 mV.** A fit of the ring on an ideal VREG missed the regulator's offset and
  the effect of 47 mV of VREG ripple, so the loop had to move VCTRL by 2 mV, a frequency step that
  settles with the filter's slow pole. The preset now comes from the regulator and ring driven from
  VCTRL, with one secant step (0.453 V at tt, where the loop settles).
- **No operating point for the whole loop.** The start-point deck stopped on singular matrices
  that ngspice blamed on the filter's short switches, and was served only by retry options at ss
  and not at all at ff. Bisection of the deck (blocks swapped for their behavioural models one at
  a time) found three causes, none in the filter:

  - Each restorer biases its own output near vdd/2 while its input stands, so the TSPC and the
    gate saw a clock at mid-rail. The TSPC then has no steady state at tt and ff, alone as in the
    loop. The loop decks now hold ring_out and ilfd_out low for the operating point, beside the
    ring and ILFD cores that were held already, and let all go at the start.
  - With ck low the TSPC's outputs (and sample0 when neither of its networks conducts) float,
    and the operating point failed at tt and ff. An off 1-fin slvt nmos on each of these five
    nodes pulls it towards 0 (80 pA at ff, 10 nA at ss). The TSPC bench keeps 0 count errors and
    its worst-modulus fmax: 12.20 GHz at tt and 8.55 GHz at ss as before, 16.1 GHz (the sweep end)
    at ff. With leakers on the eval and sample nodes as well (12 devices) tt fell to 11.77 GHz and
    ss to 8.27 GHz, so only the five are kept.
  - The gate's kit flip-flops (DFFASRHQNx1) have no operating point at ff in any static state, in
    reset or not, even alone. A loop deck that fails is run again with 10 GOhm on every node
    (``rshunt=1e10``), which served every ff deck and no other corner needed. It draws 45 pA from
    VCTRL, 0.01 ps of static error.

  With these, the whole transistor deck solves at tt and ss with ngspice's own gmin stepping and at
  ff with the shunt, and the transistor runs no longer borrow the settling deck's point. The pump's
  disabled outputs, which floated in the first cut, are parked on dump by the pump itself.
- **VCTRL kick at the start.** Started with uic from a partial start point, the regulator input
  pair's internal nodes began at 0 V and put 3.1 mV on VCTRL, which the ten transistor cycles at tt
  read as a growing error (Bias, regulator and filter, VCTRL kick at the loop's uic start). From
  the operating point there is no kick. In the whole deck VCTRL moves by at most 0.12 mV over the
  first 0.5 ns and is back within 0.005 mV of the preset well before the pump's enable (tt and
  ss), so the 6 ns warm-up still serves.
- **Behavioural ring fast in the settling run.** The behavioural ring first took the line through
  the preset's runs against their own VREG. Its load is a resistor, into which the regulator's
  offset is some 0.3 mV higher than into the running ring, so at ff it ran 9 MHz fast and drifted
  3.5 ps a cycle before the pump's enable. Over its first 18 cycles it parted from the model by up
  to 28 ps of the 100 ps step, while the ten transistor cycles and the model agreed within 1.2 ps.
  The line is now moved by the offset that one operating point of the regulator into the
  behavioural loads gives, and the settling run then follows the ten transistor cycles within
  2.4 ps (ff, ``make loop CORNER=ff SETTLE_NS=45``).
- **Power average on a rounding error.** In bring-up step 3 the run's last point fell a double's
  rounding short of the stop time, and the averaging window was refused. The measure tool now takes
  window ends within a billionth of the run's span as the run's own ends, with a unit test.
- **Slow tail after the phase step.** With the first pump, whose matching loop trimmed the up bank
  from the charge on its steered node, the loop did not settle within 260 ns of the pump's enable.
  In the whole transistor deck at tt the error fell from -110 ps to -36 ps within 40 ns, stood
  there with VCTRL flat, then climbed to +15 ps and drifted 4.2 ps across the last 16 cycles. At
  ss the fallback's settling run still read 53 ps after 260 ns while the matching amplifier's
  output kept moving: the trim took the charge that the PLL diverted from dump during the step for
  a mismatch and unwound it on its own time scale. The pump now has no trim (Detector and pump,
  trim read the steered node). With pump code 8 (16 uA) the whole transistor deck (``make loop
  MODE=full``) locks at tt and ss within 260 ns: the last 16 cycles read 3.3 to 3.9 ps at tt and
  3.0 to 3.5 ps at ss, with drifts of -0.58 and -0.48 ps and 16 counts in every cycle.
- **Model slower than the transistors after the step.** The model's step, from the same band, code,
  VCTRL and first error, corrected more slowly than the runs, and with the pump's steady currents
  in the fit its worst difference was 11.3% of the step at tt and 16.5% at ss (3.1% at ff). A
  pulse carries more charge per ps than the steady current: per ps of lead at 20 ps the down side
  gives 18.8 uA at tt and 19.2 uA at ss, against 15.0 and 11.3 uA steady. The fit now takes the
  loop's own code from the charge per ps at the errors of the step, the down side from the 100 ps
  lead it starts with and the up side from 20 ps of lag, and the worst difference is 9.1% at tt,
  9.9% at ss and 2.8% at ff (``signoff sim signoff/nova_strobe.toml loop``, settling run; the ten
  transistor cycles give 5.1, 4.1 and 1.8%, and the same fits started where the whole deck started
  at tt and ss give 6.6 and 6.1% against it). The rest is a gain that still differs between small
  and large errors, and the tail's offset below.
- **Settled error against the pump bench.** The pump bench's nominal static phase error at the
  6.4 GHz lock point is -0.16 ps at tt, -1.93 ps at ss and 1.37 ps at ff (``make bench-pump``), and
  the loop bench's own run of the same detector and pump deck at the lock gives -0.22, -1.98 and
  1.40 ps. 260 ns after the step the loop still reads more over its last 16 cycles: 4.8, 6.7 and
  5.0 ps in the settling runs, 3.6 and 3.3 ps in the whole deck at tt and ss. This is the filter
  zero's tail (R C1 is 240 ns), not an offset. The model, whose settled error is the static error,
  reads 3.3, 5.0 and 6.1 ps over the same window and needs some 600 ns to settle. The runs differ
  from it there by 1.7 ps at most, so the loop's settled error agrees with the pump bench's within
  about 2 ps. Running the whole deck on to 600 ns would cost about 50 CPU-minutes more a corner.

Control logic
-------------

- **Pulled divider released as locked.** On the hand-made tt fit, with no code locking in the
  final band, a divider pulled towards half the ring moved about 0.85 counts a code over 64 cycles
  (62.6, 63.4, 64.2, 65.1 at channel 1, band 2), so three neighbouring codes read a span of one
  count often enough to be accepted. The loop was released with the ILFD below its range and lock
  was declared with the ring at 4.970 GHz (logic bench cases ``divider_never_locks_ch1`` and
  ``ch2``). The final band is now counted over 128 cycles, where the pulled divider moves 1.7
  counts a code and is refused, while a locked divider still reads one count or two neighbouring
  ones; the free-count rule is doubled against the longer counts. Release moves from 2218 to 2730
  reference cycles in the usual case, and every case of the logic bench passes on the fits of tt,
  ss and ff.
- **Gate released without output enable.** The first cut of the logic released the gate's reset
  whatever output enable was. Release now waits for output enable, with a directed
  sequence for it (``make rtl-sequence``).

Loop model
----------

- **Steady pump current against pulse charge.** The model's pump with the steady currents
  corrected a phase step more slowly than the transistors (11.3% of the step at tt, 16.5% at ss),
  because a short pulse carries more charge per ps than the steady current. The loop bench's fit
  takes the loop's own code from the charge per ps at the step's errors (Loop bring-up, model
  slower than the transistors after the step).
- **Detector without a blind time.** With the detector's held state mended, the model's detector
  still gave up to 72% more pull-in current than the transistors at tt (channel 0, div at 1.5
  times ref, -7.44 against -4.33 uA, signoff bench ``pullin``). A div edge 107 ps after the ref
  edge that started a reset was lost, because the flop's first node precharges through two 1-fin
  devices only once the reset has ended, while the model lost only edges inside the 24 ps reset.
  The model's detector now loses an edge within the blind time measured on the transistors
  (``pfd_blind_ps``, 108.5, 150.7 and 82.7 ps at tt, ss and ff).
- **Pull-in case with an edge at the blind time.** In a clean-clone run channel 0 at 1.5 times ref
  read 41.6% at tt. Its lattice put a div edge 106 ps after a ref edge that started a reset, where
  the transistors set the flop late, while an earlier run with a looser charge tolerance had lost
  that edge at 107 ps, and the blind time is 108.5 ps to within 1.25 ps. A case with an edge within
  5 ps of its blind time now runs again with div moved by half the step between its phases,
  which keeps the ratio and the whole beats; at tt 14 of the 36 cases move.
- **Detector decks at ff.** With the held set state an idle flop has a set and a clear solution at
  DC, and the operating points of the model bench's reset, charge and detector-noise decks failed
  at ff. The reset and charge decks are retried with a 10 GOhm shunt on every node, the
  detector's edge deck carries that shunt, and its noise deck's shunt went from 10 TOhm to
  10 GOhm, with each flop given its state as a guess.
- **Fit without the ILFD's curve.** After the model took the ILFD's free-running output against
  VREG from the fit, the loop bench's own fit, which lacked that key, stopped the model's step at
  every corner. The loop bench now writes the curve from the ring's, scaled to the ILFD's
  free-running output at the lock VREG.


Phase noise and the reference spur
----------------------------------

These come from the noise runs inside the model bench (``make bench-noise CORNER=ss``, or
``CORNER=ss bash bench/model/run.sh``) and from the loop bench (``make loop CORNER=tt``), schematic.

- **ILFD kicks of 1 fC.** The ILFD's nodes are far smaller than the ring's, and 1 fC moved its
  edges by 14 ps rms, far outside the linear range. Its kicks are now 20 aC.
- **ILFD period drift after start.** The free-running core's period fell by 1.4% over its first
  15 ns (ss, 3.2 GHz), so kicks from 1 ns could not be fitted. The kicks now start at 12 ns, and the
  kick fit takes a slowly drifting period (cubic in the edge count).
- **ILFD edges through the restorer.** The restorer's AC-coupled input takes nanoseconds to recover
  from a kick, so the ilfd_out edges scattered by 30 fs rms about the fit, against 7 fs for the
  core node crossing its own mean. The ILFD's ISF and bias points are now taken on out2p.
- **Kick on the measured node.** A kick on out2p that landed during an out2p crossing moved that
  edge by 0.5 ps. Edges within 2% of a period ahead of a kick are left out.
- **Straight-line edge crossings.** With 1.5 to 2.5 ps steps, linear interpolation misplaced edges
  by some tens of fs. Each crossing is now placed on the cubic through the four nearest samples.
- **Kick linearity at one phase.** At ss and 6.4 GHz the ring's ISF with 2 fC kicks agrees with the
  1 fC one within 6.6% of its peak, and with -1 fC kicks within about 5%, except one kick at 0.29 of
  the cycle (29% of the peak). The cause is not found. That point stays in the ISF.
- **Spur fit leaked harmonics into the drift.** Fitting a line together with the 400 MHz tone let the
  pump ripple's harmonics pull the line, so the tone was biased. The drift is now the line through
  the averages of whole reference periods, to which a periodic ripple adds nothing.
- **No steady lock on transistors alone.** The ten transistor cycles of the loop bench are a phase
  step response and never settle, so the spur comes from the settling run's last 16 periods, where
  the detector, pump, filter, bias and regulator are transistors and the oscillator is behavioural.

Crossings
---------

From ``make crossings`` (schematic, wscale 1).

- **Regulator seed at ss_cold.** Seed 8's operating point failed in the bias core at ss, 0.665 V and
  -40 C. The regulator bench now retries a failed deck with 10 GOhm from every node (45 pA on VREG),
  which moves no figure at tt, ss or ff because it only fires on a failure.
- **Detector bench start at ss_cold.** The transient's operating point failed with every retry
  option and every node ended NaN. An op of the same deck converges by source stepping, so the
  detector bench now starts from that op, with an .ic on every node, only when the plain start
  fails. A uic or short pseudo-transient start left the reset bias unsettled and gave 34 to 41 ps
  reset pulses instead of 25.7 ps.
- **Pump bench start at ss_cold.** The op of the pump's start deck failed too, source stepping
  included, and a 2 ns pseudo-transient start gave an unsettled state (spe near 3.5 ns). The cause
  was the detector's reset bias at -40 C (see the detector's start at ss and -40 C above). With the
  bias stack gone the pump bench starts at ss_cold with no retry.
- **Gate ripple at the end of a run.** The ripple check counted the last ck_out edge, cut off by
  the end of the run, as ripple (36% at ss_cold, 25% at ss_low_rc). It now leaves out a trailing
  edge that moves steadily away from its rail. A runt inside the run, or a bump that turns back at
  the end, is still caught.

Circuit noise
-------------

From ``make bench-noise CORNER=c`` (schematic, estimates with BSIM-CMG default noise parameters).

- **Noise operating points at ff.** Holding a clock or data input at DC leaves precharged and
  dynamic nodes (the detector's, the TSPC's and the kit flip-flops') floating, and the operating
  point failed at ff and -40 C. Each noise deck now carries a resistor from every node to ground
  (rshunt, 1 TOhm for the detector, 10 GOhm for the TSPC and the gate), the precharged nodes are
  held at the supply, and trip searches stay within 0.3 to 0.7 of the supply. Retries were dropped
  for these decks, since failed attempts at ff cost 832 CPU s.
- **Gate noise deck CPU.** With ck at half the supply the synchroniser's flip-flops sat at their own
  switching point, and each DC point took seconds (160 s a run). Two gate copies with alternate
  stages held, and the clock AND switched from its gate input with ck high, bring it to 9 to 13 s.
- **Edge noise integral.** A kit cell's node noise falls only as about 1/f up to 100 THz because of
  its parasitic resistors, so the folded noise floor grew with the sweep's top. The fold is now
  integrated only up to the edge's own bandwidth.

Doubled wire loads
------------------

From ``make wires`` and ``signoff sim signoff/nova_strobe.toml BENCH --corner C -D wscale=2``
(schematic, wscale 2).

- **ILFD code step.** The smallest code step fell to 2.69% at ff (3.37% at wscale 1). An open trim
  switch leaves its plates' wire and junction in series with the capacitor, and that load costs a
  small capacitor the largest share of its step. Bit 0 lost 14% and bit 2 5%, so the bits were no
  longer binary. Every code capacitor is now sized for its step with doubled wires, and the band
  shares follow the period that each segment adds at mid-code. The fixed loads and band pairs give
  back the added mid-code load, so code 3 moved by under 0.3%.
- **ILFD shares refitted once.** Scaling every code capacitor by one factor spread the step over
  the bands (3.32% in band 7 to 3.73% in band 0 at ff) and took the largest step to 6.48% at ss,
  because the shares are the smallest capacitors. They were refitted segment by segment.
- **Gate pulse at ss.** The shortest pulse fell to 38.9% of the period in one loss-of-reference
  block. rst_n took en2 low just before the master latch opened, the master took 62 ps to pass
  it, and the gating latch 78 ps more, past the next rising ck (74 ps after the falling one). gate
  glitched back high and the AND started that pulse 35 ps late. The disable path ran through 1-fin
  series PMOS pairs, which the doubled wires slowed by 40 to 50%. The flops were also clocked on
  ck, so en2 landed on the edge where the master closes. The flops are now clocked on ck_n and the
  latch stages are wider, and ck falling to gate falling is 30 ps.
- **Gate's first fix.** Flops on ck_n with 2-fin latch stacks passed the bench at 46.44%, but a
  sweep of the rst_n edge in 0.25 to 4 ps steps found gate falling only 10 ps before ck rose. The
  latch's PMOS pair went to 3 fins. Stronger master keepers were tried, gave nothing and loaded
  both clocks, and were taken out.
- **Kick run coverage.** The model bench stopped at ff on the ILFD's kick run of channel 0, whose
  kicks left 0.254 of the cycle without a point. The kicks were timed from the model's period
  estimate, 0.57% off there, and drifted over about 100 cycles. The run now stops four cycles in,
  reads the oscillator's own period and last edge, and places the kicks from them. The coverage
  check, which had been set at 0.25 of a cycle when it was written, is back at 0.2.
- **Kick times cut to six digits.** ngspice's ``$&`` expansion rounds to six digits, so the altered
  kick list missed its time steps. The kick list is now altered from a loaded vector, and a check
  that every kick's corners are time steps of the run catches it.
- **Kick chain broken by a short step.** One step landed 1.3e-17 s short of a kick's peak at ss,
  and ngspice then dropped every later corner of that PWL source. Each kick now has two sources,
  whose first corners ngspice always schedules.
- **Kick run length.** With the wscale-1 period at wscale 2 the last kicks left too few steady
  edges. The placement now sets the stop time, two cycles after the last kick, under 1.25 times the
  estimated length, and the mean VREG is taken up to the last kick.
- **Lock at ss, settling run too short.** At ss the settling run ended 260 ns after the pump's
  enable with 19.8 to 21.6 ps of error over its last 16 cycles, over the bench's 20 ps lock window
  (make wires on 538baa0). The 100 ps step overshoots to about 22 ps within 170 ns and then returns
  on the filter zero's tail (R C1 is 240 ns). The settling run is now 400 ns long at every scale. A run with a 2 ps largest time
  step, which would have cost less, gave the same 16.2 ps at wscale 2 but a stepped, noisy error at
  wscale 1 (11.96 ps held for 12 cycles, drift -2.2 ps), so the step stays at 1 ps.
- **Lock at ff, output count at a reference edge.** At ff one reference period of the last 16 held
  17 ck_out edges at the detector, with a ck_out edge within a picosecond of the ref edge (make
  wires on 538baa0). The count took the edges in each interval between two ref edges, so an edge
  that the run's picosecond jitter put on either side was counted in both neighbouring periods.
  The count is now the output's phase at the later ref edge less its phase at the earlier, each
  phase the edges before it plus the share of the period gone, rounded to a whole count. The same
  run then reads 16.0003 to 16.0007 cycles a period and locks. The tools' tests hold a case with the
  ref edges jittered by 0.4 ps about an output edge, which the old count read as 17.
