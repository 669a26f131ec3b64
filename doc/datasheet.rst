nova-strobe datasheet
=====================

nova-strobe multiplies a 400 MHz reference to 4.0, 4.8, 5.6 or 6.4 GHz. A tri-state detector and a
current-steering pump drive a passive filter, whose voltage (VCTRL) is the reference of a regulator.
The regulated rail (VREG) supplies a three-stage inverter ring and a dual-injection, injection-locked
divide-by-two, so the divider follows the ring as VREG moves. A TSPC divider by 5 to 8 closes the
loop, and a glitch-free gate with an inverter-chain buffer drives ck_out.

Every figure below names the run that made it and says whether it comes from the schematic
(transistor netlists with junction areas and estimated wire loads) or from the loop model fitted to
the schematic's block runs at that corner. Nothing is drawn yet, so no figure comes from a layout.

Block diagram
-------------

::

                       strobe_pll (analog)
      ref --> buffer --+--> detector --up/dn--> pump --> filter --VCTRL--> regulator
                       |        ^                                              |
                       |        |                                             VREG
                       |        |                                              v
                       |       div <-- TSPC /5..8 <-- ILFD /2 <------------- ring --> gate --> ck_out
                       |        |                                         (8 bands)    ^
                       v        v                                                      |
      pg -------> strobe_ctrl (digital): band, code, inj_en, mod, icp, pump_en, hold, seg,
      registers <->             gate_en, gate_rst_n; lock, lor, cal_fail

The ILFD and the ring share VREG, so the divider's free-running frequency follows the ring. The
control logic runs on ref and on div, calibrates the band and the ILFD code with VCTRL held, and
releases the loop. Its sequences and states are in the control logic's description.

Integration ports
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V and ground; the IP draws 3.2 to 3.5 mW at tt in lock (table below)
   * - ref
     - input
     - 400 MHz reference, rail to rail
   * - ck_out
     - output
     - 4.0, 4.8, 5.6 or 6.4 GHz, low while gated; characterised into 50 fF
   * - pg
     - input
     - power-good, asynchronous, active high; its rise starts calibration on the channel in CTRL
   * - reg_wr, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register write, sampled on the rising edge of ref
   * - reg_rdata[7:0]
     - output
     - combinational read of reg_addr
   * - lock, lor, cal_fail
     - output
     - the flags of STATUS, lor sticky; lock and lor stay right while ref is missing

Register map
------------

.. include:: tables/registers.rst

Start-up
--------

With run set at reset, the rise of pg alone takes the loop to lock on the channel in CTRL. The
sequence soft-starts the regulator, searches the band in three binary steps and the ILFD code in
each trial band, counts every code of the final band, then releases the loop and declares lock
after four good lock windows. ck_out starts with a whole pulse once lock is declared and output
enable is set.

.. include:: tables/startup.rst

Power per channel
-----------------

.. include:: tables/power_channels.rst

The four runs are ``make power`` on commit 5521d01, before the detector's flops held their set
state, which is the only circuit change since, and they were not made again. On the present design
the loop bench reads 3.40 mW at 6.4 GHz and tt (signoff bench ``loop``, in the clean-clone run of
``bash .ci/run`` on commit 404f15c).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - TT
     - 0.70
     - 25
     - nominal
   * - ss
     - SS
     - 0.665
     - 125
     - +15%
   * - ff
     - FF
     - 0.735
     - -40
     - -15%

Loop top ports
--------------

``strobe_pll`` is the analog top. Its control inputs are driven by the control logic
``strobe_ctrl`` (``rtl/``, registers and sequences in the control logic's description); in the
loop bench they are pins driven through 1 kOhm.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V supply and ground
   * - ref
     - input
     - 400 MHz reference; two kit inverters buffer it, so div rises with the rising edge of ref
   * - ck_out
     - output
     - gated clock, 50 fF load
   * - band0 to band2
     - input
     - ring band, 0 slowest to 7 fastest, shared by the ILFD's band bank
   * - code0 to code2
     - input
     - ILFD trim code
   * - mod0, mod1
     - input
     - TSPC modulus 5 + mod
   * - icp0 to icp3
     - input
     - pump current, 2 uA a step
   * - pump_en
     - input
     - pump enable
   * - hold
     - input
     - ties VCTRL to the VMID follower and shorts the filter resistor
   * - seg0 to seg3
     - input
     - regulator pass segments, enabled one at a time for soft start
   * - gate_en, gate_rst_n
     - input
     - output enable, synchronised to the ring clock, and the gate's asynchronous reset
   * - inj_en
     - input
     - ILFD injection enable; low, the ILFD runs free, so calibration can take its free count (DR12)

Rows at every corner
--------------------

Every row of the specification, and the project's own rows, at tt, ss and ff. Schematic rows come
from the signoff benches (``signoff sim signoff/nova_strobe.toml BENCH --corner C`` runs one by
hand), model rows from the model bench, which fits the loop model to its own block runs at that
corner, and flow rows from the OpenROAD flow of the control logic. The table is generated from
one clean-clone run of ``bash .ci/run`` by ``make datasheet-tables``.

.. include:: tables/rows.rst

replica_deviation is out of reach after three recorded attempts, and
ripple_jitter is a stretch row that is not met. Both stand in ``signoff/pending`` with their best
figures.

Control logic layout
--------------------

``strobe_ctrl`` goes through the stock OpenROAD flow of the ASAP7 platform by ``flow/run.sh``
(signoff bench ``flow``, ``make flow``): synthesis through read_slang, floorplan, placement, clock
tree and routing, then timing of the routed design with its parasitics at the slow and at the fast
corner, one corner loaded at a time, with a 5% derate early and late. ref is constrained at 2.5 ns
and div at 400 ps, above the 2.39 GHz that band 7 passed through at VMID gives at ff. Each crossing
ends in its synchroniser and is bounded by one div period with its hold check false. In the
clean-clone run on commit 404f15c the routed logic has no routing violation, and its worst slack is
33 ps of setup and 53 ps of hold at slow, and 206 ps of setup and 19 ps of hold at fast. The
placed logic has about 4,000 instances (282 flip-flops) in 447 um2 of cells on a die about 35 um
square. The plot below is drawn by ``make plots-flow`` from the flow's final GDS (layout).

.. image:: plots/routed_logic.png
   :width: 400

Faults
------

Four planted slips, each a patch that signoff applies to a copy of the project, show that the rows
catch what they aim at. All four were caught in the clean-clone run on commit 404f15c.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - pump_bank2_half_fins
     - the pump's 4-unit source and sink drawn with 2 fins
     - bandwidth_low (model), 3.54 MHz at ss
   * - pfd_reset_before_drivers
     - the detector's reset taken from up_second and dn_second, ahead of the drivers
     - detector_peak_2x (schematic), 62.8% at ss
   * - lock_window_31
     - a lock window that also takes 31 counts
     - logic_failures (logic bench case short_of_channel_no_lock), 1 failure
   * - flow_no_derate
     - the derate dropped from the control logic's constraints
     - flow_derate (flow), 0%

Static phase error
------------------

Each of the detector's flops holds its set state until the reset, whatever its input does. A latch
device holds the set node low once up (dn) has risen, and the node's keeper is off while the flop is
set. The reset is a NOR of upb and dnb taken after their drivers and wire loads, so the pulse cannot
end before the outputs have swung. It is 24.0, 33.5 and 19.3 ps at tt, ss and ff (27.8, 39.5 and
22.1 ps with doubled wire loads). After the edge that starts a reset, neither flop can be set again
for a blind time of 108.5, 150.7 and 82.7 ps at tt, ss and ff while its first node precharges
(signoff bench ``pullin`` in the clean-clone run of ``bash .ci/run`` on commit 404f15c), and the
loop model's detector carries that time. The plan budgets the static phase error at a 35 ps pulse as
3.5 ps of up and down mismatch, 14 ps of random mismatch at the worst of 16 seeds, 4 ps of path skew
and 3 ps of leakage and charge sharing, 24.5 ps in all against 30 ps. Our own split below is taken
from the pump bench's runs (signoff bench ``pump``, schematic) in the clean-clone run on commit
cd1868a, before the flops held their set state, and was not taken again. With the held state
static_phase_error reads 14.33, 21.13 and 9.82 ps at tt, ss and ff (pump bench, in the same run on
commit 404f15c). The mismatch term is the pulse times the steady up and down mismatch at the worst
point of the window, the random term is the largest seeded error less the nominal one, the skew
comes from the detector bench's output skews, and charge sharing is what is left of the nominal
error. The terms carry signs and partly cancel, so they do not add to the total.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse (ps)
     - Up and down mismatch (ps)
     - Random, worst of 16 (ps)
     - Path skew (ps)
     - Charge sharing (ps)
     - Leakage (ps)
     - static_phase_error (ps)
   * - tt
     - 24.0
     - 4.1 (17%)
     - -15.6
     - 4.7
     - 0.6
     - under 0.01
     - 14.43
   * - ss
     - 33.4
     - 9.6 (29%)
     - -16.6
     - 6.0
     - -5.0
     - under 0.01
     - 21.17
   * - ff
     - 17.8
     - 1.9 (10.5%)
     - -11.8
     - 3.7
     - 0.0
     - under 0.01
     - 9.94
   * - ss, doubled wire loads
     - 39.3
     - 11.3 (29%)
     - -18.7
     - 5.7
     - -4.8
     - under 0.01
     - 23.65

The mismatch and random terms are well above the plan's 10% and 40% of the pulse, and the
worst seed is seed 15 at the low end of the window at every corner. The total stays met untrimmed
at every corner at both wire scales. The pump bench's sweep of phase error from -20 to +20 ps at
the lock point shows no dead zone: the smallest local slope is 0.916, 0.936 and 0.870 of the
end-to-end slope at tt, ss and ff (own row gain_linearity, at least 0.7, in the clean-clone run of
``bash .ci/run`` on commit 404f15c).

Jitter budget
-------------

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so each source's density comes from a simulated sensitivity and .noise, with BSIM-CMG's
default noise parameters because the ASAP7 cards carry none. The ring and the ILFD take their
phase noise from the impulse sensitivity (20 and 16 charge kicks in one transient a channel) and
.noise at 12 points of their cycle. The pump, detector, TSPC, gate and buffer and the regulator come
from .noise, the filter resistor is 4kTR, and the reference is an assumed white floor of
-150 dBc/Hz at 400 MHz. The model bench passes each source through its own transfer of the fitted
closed loop and integrates from 1 to 200 MHz on every channel (the loop model's notes give the
method). The figures below come from the clean-clone run of ``bash .ci/run`` on commit 404f15c
(model bench, wscale 1). The worst channel is the 4.0 GHz one at every corner.

.. list-table::
   :header-rows: 1

   * - Source, worst channel (ps rms)
     - tt
     - ss
     - ff
   * - filter resistor
     - 2.02
     - 2.35
     - 2.12
   * - regulator (VREG)
     - 0.94
     - 1.29
     - 0.98
   * - ring
     - 0.55
     - 0.85
     - 0.49
   * - pump
     - 0.24
     - 0.23
     - 0.22
   * - gate and output buffer
     - 0.07
     - 0.11
     - 0.04
   * - detector
     - 0.03
     - 0.05
     - 0.03
   * - reference (assumed)
     - 0.05
     - 0.04
     - 0.07
   * - TSPC
     - 0.02
     - 0.03
     - 0.02
   * - ILFD
     - 0.03
     - 0.03
     - 0.05
   * - total, root-sum-square (jitter row, at most 4 ps)
     - 2.31
     - 2.82
     - 2.40

At ss the 6.4 GHz channel reads 2.04 ps. The filter resistor is the largest source at every corner,
as the design review's DR9 and DR13 foresaw (2.0 ps planned at ss). The 4.0 GHz channel runs at
ICP0's reset code 5 and the lowest bandwidth, so it takes the most of the resistor's and the
regulator's noise. The plot shows the output phase noise by source at 6.4 GHz and ss (model),
drawn by ``doc/plots/make_plots.sh noise`` from the model bench's noise and fit files at ss in the
same run.

.. image:: plots/phase_noise_ss.png
   :width: 600

Stretch rows
------------

The reference spur (reference_spur, at least 35 dB below the carrier) is 80.6 dB at tt, 80.9 dB at
ss and 82.5 dB at ff (loop bench, in the clean-clone run of ``bash .ci/run`` on commit 404f15c). It
is an estimate from the 400 MHz ripple on VCTRL over the last 16 reference
periods of the loop bench's settling run, carried to ck_out by Kvco. In that run the detector, pump,
filter, bias and regulator are transistors and the oscillator and dividers are behavioural, because
the ten cycles on transistors alone are a phase-step response and never settle. Taken from VREG
through the ring's gain it reads 81.2, 82.9 and 82.8 dB in the same run.

Added jitter under 20 mV of supply ripple at 10 MHz (ripple_jitter, at most 15 ps peak-to-peak) is
31.2 ps at tt, 59.2 ps at ss and 31.0 ps at ff (model bench, in the same run), from the model on the
regulator's supply rejection at 10 MHz at the 6.4 GHz lock point (41.1, 34.0 and 44.5 dB). The worst
channel is the 4.0 GHz one at tt and ff and the 4.8 GHz one at ss. The row is not met. Only the path
through VREG is modelled. Meeting 15 ps at ss would need about 46 dB of rejection at 10 MHz, or
decoupling on VREG, which the regulator does not have.

Regulator noise and supply rejection
------------------------------------

From the regulator bench (signoff bench ``ldo``, schematic) in the same run, at the loop's point
(VCTRL at VMID) for the noise densities and over the ring's loads for the worst rejection.
Noise figures are estimates with BSIM-CMG's default noise parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - VREG noise at 1 MHz (nV/rtHz)
     - 2.04
     - 2.88
     - 1.62
   * - VREG noise at 10 MHz (nV/rtHz)
     - 2.00
     - 2.80
     - 1.60
   * - VREG noise at 100 MHz (nV/rtHz)
     - 1.99
     - 2.77
     - 1.59
   * - VREG noise at 200 MHz (nV/rtHz)
     - 1.98
     - 2.71
     - 1.59
   * - VREG noise, largest over the loads, 1 to 200 MHz, nominal devices (nV/rtHz)
     - 2.10
     - 3.40
     - 1.66
   * - VREG noise, worst of 16 seeds at the loop's point (nV/rtHz)
     - 2.81
     - 3.32
     - 2.87
   * - vreg_noise, the larger of the two (nV/rtHz)
     - 2.81
     - 3.40
     - 2.87
   * - supply rejection at 10 MHz, smallest over the loads (dB)
     - 38.6
     - 26.0
     - 43.7
   * - supply rejection at 10 MHz at the 6.4 GHz lock point, model bench (dB)
     - 41.1
     - 34.0
     - 44.5

The regulator's tail mirrors take the bias line through 80 MOhm and 0.7 pF (a 2.2 to 3.9 kHz
corner), which keeps the line's noise out of the tails when a seed's offset unbalances the first
stage. A transmission gate shorts the resistor until seg3, so the capacitor charges with the line
at power-up.

Blocks at tt
------------

Block figures at tt from the schematic, each from the block's own bench (``make bench-NAME
CORNER=tt``) unless a signoff bench is named. A signoff bench's figure is from the clean-clone run
of ``bash .ci/run`` on commit 404f15c.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Block
     - Figure
     - tt
     - Run
   * - ILFD
     - lock range of each channel at its kept code, as a share of the centre (16 seeds' nominal)
     - 70 to 81%
     - signoff bench ``divider``
   * - ILFD
     - hold of the ring's frequency at the kept code, VREG 0.35 to 0.55 V (injection off, then the
       upper edge at each point)
     - 30.3 to 34.6%
     - ``make bench-ilfd``
   * - ILFD
     - step of one trim code, smallest and largest over all bands at VMID and the lock points
     - 3.47 to 6.07%
     - signoff bench ``divider``
   * - TSPC
     - highest input frequency of the worst modulus
     - 12.2 GHz
     - ``make bench-tspc``
   * - PFD
     - reset pulse width at tt, ss, ff; the same with doubled wire loads
     - 24.0, 33.5, 19.3 ps; 27.8, 39.5, 22.1 ps
     - ``make bench-pfd``; signoff bench ``detector``
   * - PFD
     - shortest time any output stays beyond 95% of the supply, aligned and 5 ps either way, at
       tt, ss, ff; the same with doubled wire loads
     - 13.1, 17.2, 11.0 ps; 13.4, 17.8, 11.5 ps
     - ``make bench-pfd``; signoff bench ``detector``
   * - PFD
     - share of four cycles in which up stays set with div held still, and dn with ref held
       still, the worse of the two, at tt, ss, ff with doubled wire loads (detector_hold)
     - 1.000, 1.000, 1.000
     - signoff bench ``detector``
   * - PFD
     - blind time after the edge that starts a reset, the same for ref and div, at tt, ss, ff
     - 108.5, 150.7, 82.7 ps
     - signoff bench ``pullin``
   * - PFD
     - worst difference of the model's detector from the transistors in the mean pull-in current,
       36 cases a corner, at tt, ss, ff (detector_pullin_error)
     - 0.62, 0.95, 0.41%
     - signoff bench ``pullin``
   * - Pump
     - charge slope about zero error at the 6.4 GHz lock point and ICP3's reset code 8, mean of
       the up and down sides
     - 18.3 uA (18.25 up, 18.36 down)
     - signoff bench ``loop``, charge runs (fit_pump_gain_ua)
   * - Regulator
     - VREG noise density, largest from 1 to 200 MHz, over the nominal sweep and 16 seeds
     - 2.81 nV/rtHz
     - signoff bench ``ldo``
   * - Filter
     - precharge settling to VMID at tt, ss, ff
     - 91.8, 163.5, 50.1 ns
     - ``make bench-ldo``
   * - Gate
     - shortest output high or low time, share of the period, with the channel change at 16 phases
     - 48.85%
     - signoff bench ``gate``

The ring's tuning curves at tt, every band over the control window, are drawn by
``doc/plots/make_plots.sh ring`` from the ring bench's tuning file at tt (signoff bench ``ring``,
schematic) in the clean-clone run of ``bash .ci/run`` on commit 404f15c.

.. image:: plots/ring_tuning_tt.png
   :width: 600

Loop
----

The loop bench (``bash bench/loop/run.sh``, signoff bench ``loop``) presets the band from the band
search with VCTRL held, the ILFD code nearest half the channel at the lock VREG and ICP3's reset
code 8, starts VCTRL at the lock voltage found through the regulator and ring, and enables the pump
with div 100 ps ahead of ref. Every run starts from its own operating point. Under signoff it is
the fallback pair: a settling run with behavioural oscillator and dividers fitted at the corner
around the transistor detector, pump, filter, bias and regulator, then ten reference cycles on
transistors alone, which must count 16 every cycle and move VCTRL so as to shrink the error. The
whole transistor deck (``make loop MODE=full``) took 2,308 CPU s at tt and 2,334 CPU s at ss, over
20 CPU-minutes, so signoff keeps the fallback pair. The settling run and the ten transistor cycles
start from the same preset and run side by side.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Figure (signoff bench ``loop``, schematic)
     - tt
     - ss
     - ff
   * - preset band and ILFD code; VCTRL (V)
     - 5, 2; 0.4522
     - 7, 2; 0.4818
     - 0, 1; 0.4575
   * - locked
     - 1
     - 1
     - 1
   * - phase error at the detector over the last 16 cycles (ps)
     - 5.16 to 6.17
     - 11.56 to 12.56
     - 2.70 to 3.63
   * - drift across them (ps)
     - -1.31
     - -0.66
     - -0.05
   * - ten transistor cycles: counts; error first to last (ps)
     - 16; -109.5 to -48.0
     - 16; -109.9 to -72.6
     - 16; -109.8 to -34.8
   * - model against the settling run; against the ten cycles (% of the step)
     - 5.70; 5.03
     - 5.78; 4.10
     - 3.69; 0.96
   * - pump's charge slope about zero error, mean of up and down (fit_pump_gain_ua, uA)
     - 18.31
     - 13.43
     - 23.12
   * - power from the supply (mW)
     - 3.40
     - 3.11
     - 4.58
   * - runs; CPU s (clean-clone ``bash .ci/run``, a loaded machine)
     - 79; 2994
     - 79; 2692
     - 79; 2943

The settling run lasts 400 ns after the pump's enable. The 100 ps step overshoots to 18.5 ps at ss
164 ns after the enable and then returns on the filter zero's tail (R C1 is 240 ns). The ck_out
count per reference period is taken from the output's phase at each ref edge, so an output edge that
lies on a ref edge counts once. Every figure in this table is from the clean-clone run of ``bash
.ci/run`` on commit 404f15c, which took 6,107 s of wall time.

The lock transient at tt shows VCTRL and the phase error at the detector through the settling run
and the ten transistor cycles, with the model's step from the same start, drawn by
``doc/plots/make_plots.sh loop`` from the loop bench's runs at tt (signoff bench ``loop``,
schematic and model) in the same run as the table.

.. image:: plots/lock_transient_tt.png
   :width: 600

Channels at tt
--------------

The ring bench gives the band and VREG at which each channel runs at tt (``make bench-ring``).
Kvco grows with frequency as N does, and each channel's pump register resets to its own code
(ICP0 to ICP3 at 5, 6, 7 and 8), chosen on the model bench's charge fit at tt, ss and ff so that
every channel's bandwidth stays between 4.4 and 18 MHz. The model bench prints the codes that
meet this at each corner (ch0 5 to 6, ch1 5 to 8, ch2 5 to 9, ch3 7 to 11 over the three corners).

.. list-table::
   :header-rows: 1

   * - Channel
     - Band
     - VREG (V)
     - Kvco (GHz/V)
     - Ring current from VREG (mA)
   * - 4.0 GHz
     - 0
     - 0.439
     - 18.7
     - 3.15
   * - 4.8 GHz
     - 2
     - 0.446
     - 21.6
     - 3.31
   * - 5.6 GHz
     - 4
     - 0.442
     - 25.2
     - 3.22
   * - 6.4 GHz
     - 5
     - 0.451
     - 27.4
     - 3.40

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so the run with every wire load doubled stands for the layout
step. ``make wires`` runs ``signoff run signoff/nova_strobe.toml -D wscale=2``, and the table below
sets it against the wscale-1 run. The wscale-2 run is ``make wires`` on commit 113a219 (1,778 s of
wall time, SIGNOFF OPEN), and the wscale-1 run is the clean-clone run on commit cd1868a. The two
commits differ in no circuit, only in the faults, the flow, the loop bench's channel setting and
the detector bench's pulse measurement. The flow rows were not built at 113a219, so they have no
wscale-2 figure.

- Every row measured at tt, ss and ff holds its limit at wscale 2, lock at every corner included,
  except replica_deviation, which is out of reach at both scales.
- Lock at wscale 2 reads 8.25 to 8.75 ps at tt, 15.70 to 16.66 ps at ss and 4.75 to 5.76 ps at ff
  over the last 16 cycles, with at most 1.01 ps of drift.
- The detector's outputs swing fully (detector_peak_2x 101.47% at ss), divider_step_min reads
  3.535, 3.575 and 3.291%, min_pulse 48.30, 46.45 and 49.17%, and static_phase_error 16.21,
  23.65 and 10.60 ps.

.. include:: tables/wire_loads.rst

Crossings
---------

``make crossings`` runs each block's shortest bench once at the four crossings of the
specification's ranges (``bench/crossings.txt``), at wscale 1. The table below comes from the
run made before the detector's reset moved after its drivers, and it was not made again since. In
that run every block worked at every crossing except the pump at ss_cold, whose bench found no
operating point. The cause was the detector's old reset bias, and with it gone the pump bench
starts at ss_cold with no retry and reads 19.66 ps of static phase error
(``CORNER=ss_cold bash bench/pump/run.sh``, schematic). Every row judged by these benches is met
except replica_deviation, which is out of reach at every corner too.

.. include:: tables/crossings.rst
