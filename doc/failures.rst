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
  bring the ring back into the lock range. That reasoning is not yet shown by any loop run.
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
- **Lower middle of an even passing run.** Every code passes at VMID, so calibration keeps the middle
  of codes 1 to 6. Before the fixed load came down, the lower middle, code 3, held channel 0 at ff
  only 2.5% below its upper edge, because that channel locks at VREG = 0.376 V, where the upper side
  of the range is narrow. With the refit load and the upper middle (code 4) it holds 9.9%. The
  divider bench keeps the upper middle, and the control logic must do the same.
- **Hold at ff, channel 0 (open).** At that lock point two of 16 seeds fail (one does not hold the
  channel, one holds 2.6%), so divider_hold reads 0 at ff. Three changes were tried on it. An
  injection gate supplied from VREG, so that the injection scales with the core's supply, still
  lost lock at 4.2 GHz on the nominal part. The refit fixed load and the upper-middle code raised
  the nominal hold from 2.5% to 9.9% but left the two seeds. The lock point lies 74 mV below VMID
  because band 0 of the ring runs at 6.25 GHz at VMID at ff.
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
  point, and a run started from the one ngspice found needed about 20 Newton iterations a step. The
  bench takes the analog blocks' operating point with a behavioural gate, and starts every run with
  uic from those voltages, the logic from zero.
- **.ic ignored by .op.** The first start point came from an .op run, where .ic holds nothing, so
  VCTRL floated to 0.12 V. It is now the first point of a 2 ps transient.
- **Step collapse at ref edges.** Control pins driven straight from ideal sources, and bridge outputs
  of the behavioural models driving gates, failed Newton's test on their tiny branch currents at some
  ref edges and the step fell to 1e-24 s. Every control pin is now driven through 1 kOhm, and every
  bridge output through 200 Ohm.
- **Preset VCTRL off by 2 mV.** A fit of the ring on an ideal VREG missed the regulator's offset and
  the effect of 47 mV of VREG ripple, so the loop had to move VCTRL by 2 mV, a frequency step that
  settles with the filter's slow pole. The preset now comes from the regulator and ring driven from
  VCTRL, with one secant step (0.453 V at tt, where the loop settles).
- **No operating point for the whole loop at ss and ff.** Under ``signoff run`` the 2 ps run that
  gives each loop deck its start voltages stopped on a singular matrix at the filter's short
  switch: at ss for the whole transistor deck, at ff for the settling deck too. The cause is not
  isolated. The start point is now retried with a single gmin step, then with a 1 TOhm shunt on
  every node, which served at ss and for ff's settling deck. At ff the whole transistor deck finds
  none with any option, so its ten cycles start from the settling deck's point (same bias, filter,
  pump and regulator) after the 6 ns warm-up, and the log says so.
- **Power average on a rounding error.** In bring-up step 3 the run's last point fell a double's
  rounding short of the stop time, and the averaging window was refused. The measure tool now takes
  window ends within a billionth of the run's span as the run's own ends, with a unit test.
- **Slow tail after the phase step (open).** With the transistor ring the loop does not settle
  within 260 ns of the pump's enable. In the whole transistor deck at tt (``bash bench/loop/run.sh
  full``), the phase error at the detector fell from -110 ps to -36 ps within 40 ns, stayed at
  -36 ps with VCTRL flat from 47 to 87 ns, then climbed to +15 ps at 247 ns, and drifted 4.2 ps
  across the last 16 cycles, so that run prints locked = 0. Bring-up runs 2 and 3 show the same
  shape (drift 3.3 and 4.2 ps). The fallback's settling run, with the behavioural ring, shows the
  same kind of wander but smaller (from +4 to +11 and back to +8 ps) and locks. A flat VCTRL with a
  steady -36 ps error means the pump delivered no net charge at that error, so its effective offset
  moves by some 50 ps over 200 ns. The first suspect is the pump's matching loop, which trims the
  up bank and crosses near 5 MHz, inside the PLL's bandwidth. The second is ripple on VCTRL coupled
  back through the regulator from the transistor ring's 47 mV of VREG ripple, which the behavioural
  ring does not make.

  A rerun of the fallback's settling deck at ss that saves the pump's nodes (the deck that
  ``signoff run`` wrote, with more nodes saved) points at the first. After 260 ns the detector still
  reads 53 ps, the matching amplifier's output is still moving (0.475 V at 100 ns, 0.429 V at
  240 ns), dump sits 12.7 mV above VCTRL, and VCTRL stands 0.47 mV above C1, so the pump pushes
  about 157 nA into C1: what 8 uA delivers in 49 ps of each 2.5 ns period. That deck has the
  behavioural ring, so no VREG ripple takes part. The matching loop reads the charge that the PLL
  diverts from dump while it corrects the phase step as a mismatch, trims the up bank, and then
  unwinds that trim on its own slow time scale, which the PLL follows with its phase error. The
  fix is a trim that does not see the PLL's correction, such as a replica branch that is never
  steered, or a trim loop far below the PLL's zero; it is open. A longer run of the whole deck at
  tt is in the datasheet's loop table.
