Loop model
==========

The loop model (``model/``) is an event-driven C++17 simulator of the whole PLL around the control
logic. Each analog block is an equation whose parameters come from a fit file of one corner, and
the logic is either a preset controller in C++ or the Verilated ``strobe_ctrl``. The model gives
the lock time, bandwidth and peaking rows at every corner, and the phase-step trajectory that is
compared with the transistor loop. Every figure it prints is a model figure.

Blocks
------

All quantities are in SI units inside the model. The fit file's keys are listed further down.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Model
   * - Ring
     - Frequency against VREG in each of the 8 bands, a least-squares quadratic through the measured
       points. Outside the points the curve goes on along its end tangent and never falls below
       zero, so the ring stops at a low VREG during start-up. Kvco is the slope at the lock point
       times the regulator's gain.
   * - Regulator
     - VREG moves towards its target with a single pole at the measured closed-loop bandwidth. The
       target is gain times VCTRL plus the offset, capped by the pass segments that are on: with
       one, two or three segments at the soft-start bench's VREG for that count, with all four at
       the supply less the dropout, and at zero with none.
   * - ILFD
     - The free-running frequency of every band and code is measured on one rail, and every code
       of a band moves with VREG as the band's code 4 was measured to move. With r the input
       frequency over twice the free-running one, the ILFD divides by two for r between the code's
       lock edges, passes the ring clock through above the upper edge, and below the lower edge
       runs at half the input plus a fitted share of the way to its free-running frequency. With
       inj_en low it runs free. The transistor ILFD beats above its upper edge instead of passing
       the ring through. Calibration refuses such a code either way, by the 1.75 limit or by its
       moving count, so the model keeps the pass-through, which the logic bench's DR12 cases use.
   * - TSPC
     - Divides the ILFD output by 5 + mod. div is high for the first half of the count (rounded
       down).
   * - Detector
     - Tri-state, rising edges only. A set flip-flop holds until the reset, whatever its input
       does. When both are set, the reset lands one reset pulse later, and both currents flow until
       then. An edge that comes within its input's blind time of the edge that started the reset is
       lost, because on the transistors a flop's first node precharges only once the reset has
       ended. The detector's ref input lags the pin by the fitted offset.
   * - Pump
     - Each channel carries the charge law of the detector and pump, fitted at its lock VCTRL and
       ICP reset code from 11 charge runs (0, 5, 10, 20, 40 and 100 ps either way). With ref
       ahead by e, the net charge of a cycle is q0 + wide e + (gain - wide) knee (1 - exp(-e/knee)),
       and with div ahead the mirror, with its own three figures. The pulses carry the far slope
       and the rest lands on C2 when the reset ends. Other codes scale the law by the steady up
       and down currents of codes 0 to 15. The pump is gated by pump_en.
   * - Filter
     - C2 on VCTRL, R in series with C1, and the leakage current drawn from VCTRL. R and the
       capacitors are the nominal values times rscale and cscale. In hold R is shorted, so C1 and
       C2 share their charge at once and are pulled to VMID with the precharge time constant.

The settled error at the detector is not the offset alone. In lock div leads the detector's ref
when the up current is the stronger, so the down current flows for the reset pulse plus that lead.
The settled error (div less ref) is then

   offset - t_reset (Iup - Idn) / Idn + T I_leak / Idn

which is 8.448 ps for the hand-made tt fit (8.5 ps offset, 0.07 ps from the 0.3% current mismatch,
0.02 ps from 0.12 nA of leakage). The fit should therefore carry the offset that makes this sum
equal the transistors' settled error.

Away from lock the detector is checked against the transistors by the signoff bench ``pullin``. It
runs the detector and pump as the loop wires them, with VCTRL held at VMID and div from the TSPC at
0.875 to 1.7 times ref, at each channel's modulus and ICP reset code. The edges at the detector's
pins go to ``strobe_model detector`` with the pump's steady currents, the reset pulse and the blind
times of the same run, and the two mean currents over whole beats must agree within 20% (own row
detector_pullin_error). An edge within 5 ps of its blind time is set late or lost on the
transistors by a fraction of a ps, so a case with such an edge runs again with div moved by half
(then a quarter, then three quarters) of the step between its phases against ref, before any
comparison, and the bench prints the move.

Simulator
---------

The simulator keeps a queue of edge events, earliest first, with events at the same time taken in
the order they were pushed. The queued events are the rising and falling edges of ref at the pin,
ref at the detector, the end of the detector's reset pulse, power-good, register reads, and the
edges of ref and div at the logic where a run delays them. The analog state (C1,
VCTRL, VREG, the ring phase and the ILFD's own phase) is advanced between events by fourth-order
Runge-Kutta sub-steps of at most 10 ps. The pump current is constant within a sub-step, because
every change of it is an event.

- Ring edges are not on a grid. When the ring phase passes a whole cycle within a sub-step, the
  time of the crossing is found by Newton's method on the integrated phase, started from a straight
  line between the sub-step's ends, and the state is advanced to exactly that time.
- While the ILFD divides or passes the ring through, its edges are counted off the ring's rising
  edges. Below its range and with injection off it runs on its own phase, whose crossings are found
  the same way. The output phase carries over when the ILFD changes state, and the state is checked
  at every ring edge and every sub-step.
- ILFD, TSPC and div edges come at the instant of the ring edge that makes them. Their delays in
  the transistors are part of the fitted offset.
- The controller is evaluated at both edges of ref and of div, and on a change of pg. The new
  inputs are applied first, then the outputs are read, and a change of an output acts at once.
- By default the logic sees ref and div at the instant of the edge. A run can delay ref at the
  logic by a fixed time (``ref_delay``) and each div edge by a uniform draw from zero to
  ``div_spread``, taken from a fixed seed. Edges closer than the spread then reach the logic in
  either order, which stands for the first synchroniser stage resolving either way. Div edges
  never overtake each other.
- A register write is presented at the first falling edge of ref at or after its time, taken by
  the next rising edge and removed at the falling edge after it. A write can also wait for a count
  of rising ref edges at the logic since pg rose (``after_pg_edges``), so that it lands after the
  reset synchroniser has released the registers. Between writes reg_addr rests on STATUS.
- A register read sets reg_addr at its time, keeps reg_rdata and puts the address back at the
  same instant. reg_rdata is combinational, so a read needs no clock and works with ref stopped.
- Ref can be stopped for given intervals (``RunOptions::ref_gaps``) for the loss-of-reference cases.
- Every change of the controller's outputs is kept with its time and the address on reg_addr, so
  the state in STATUS can be followed without reaching into the logic.
- With the same inputs and seed, two runs give the same edges.

A run can also go in steps. ``start`` sets it up, and ``run_until`` advances to a time or until a
condition on the outputs holds. Between steps, writes, reads and ref gaps can be added as long as
they lie ahead. A gap must start after the ref edge that is already queued.

Two controllers share the ports of ``strobe_ctrl``:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Controller
     - Use
   * - ``PresetController``
     - Fixed band, code, mod and pump code, injection on, every segment on, hold low, pump enabled
       from a given time. Used for the phase step, the settling runs and the unit tests.
   * - ``make_rtl_controller()``
     - The Verilated ``rtl/strobe_ctrl.sv``, in the binaries that ``make model-rtl`` and ``make
       logic-bench`` build. The plain build carries a stand-in that fails with a message naming
       the first target.

Linear analysis
---------------

Each channel is analysed at its lock point. The band is the one whose crossing of the channel
frequency lies nearest VMID, as the band search finds it, and the code is the middle of the run of
codes that hold the channel there (the lower middle for an even run). Each channel's pump code
defaults to its ICP register's reset value (5, 6, 7 and 8 for channels 0 to 3), and Icp in the
linear analysis is the mean of the two slopes of the charge law at zero error. ``strobe_model FIT
codes --with FIT,FIT`` prints each channel's bandwidth and peaking at codes 1 to 15 and the codes
that keep every channel inside 4.4 to 18 MHz on every fit given.

The open loop is

   G(s) = Icp Kvco Z(s) P(s) exp(-s T/2) / (N s)

with Icp the mean of the up and down currents, Z(s) the filter's impedance, P(s) the regulator's
pole, T the reference period and Kvco in Hz/V. The -3 dB bandwidth is the first frequency above
the peak where G/(1+G) falls to 0.707, and the peaking is its largest magnitude in dB.

Every noise source has its own transfer to the output phase (``from_reference``, ``from_ring``,
``from_vreg``, ``from_pump``, ``from_resistor``, and the two timing transfers of the jitter
budget below), and ``integrated_jitter`` integrates a source's spectrum through its transfer over a
band.

The linear step response is the same loop in time, with the pump's mean current following the
detector error and the half-period delay as a (2, 2) Pade section. The ``check`` command compares
it with an event-driven step at one channel. The event-driven loop leads by up to 0.7 ps of a 10 ps
step in the first ten cycles, because each cycle's charge lands at the edge, while the linear loop
spreads it over the period behind the half-period delay. Without the delay the worst difference
falls from 6.8% to 3.6% at channel 3. The delay is kept, as it makes the bandwidth and peaking
figures slightly conservative.

Jitter budget
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate. The noise benches write one density per source on a common grid of eight
points from 1 to 200 MHz (the noise file), each from a simulated sensitivity and .noise. The ASAP7
cards carry no noise parameters, so every density rests on BSIM-CMG's default thermal and flicker
noise, and every figure of the budget says so.

The model bench writes the noise file after its own fit and analysis, from two scripts that it
sources, and ``make bench-noise CORNER=c`` runs the same scripts on the committed fit of the
corner. Every run is at the corner's devices, supply, temperature and passives.

- Ring and ILFD (``bench/noise/oscillators.sh``). At each channel's lock point the ring runs on the
  regulator with the ILFD injected, and 20 kicks of 1 fC land on one ring node at spread phases of
  the cycle in one transient at 200 steps a cycle. The shift of the following edges against the
  steady edges before each kick gives the impulse sensitivity g(x) in rad/C. .noise of the ring
  with its nodes held at 12 points of the cycle gives the white and flicker current density W(x)
  and F(x) into the node. The free-running phase noise is
  S(f) = n [mean(g² W) + mean(g √F)² / f] / (2π f)², with n = 3 nodes by the ring's symmetry. The
  ILFD is treated the same way free-running (16 kicks of 20 aC on both stages), and in lock its own
  noise is high-passed at the corner that its lock range sets.
- Pump, detector, TSPC, gate and buffer, regulator, resistor and reference
  (``bench/noise/circuits.sh``). The pump's .noise is taken with up and down both on at code 8 and
  scaled by the reset pulse's share of the period. Switching stages are held at their trip point
  and their node noise is turned into edge timing by the slew. The regulator's noise and its
  supply rejection at 10 MHz come from the regulator bench's own decks at the 6.4 GHz lock point's
  load.

Each channel is taken at its lock point with its own pump code, as in the analysis. The pump's
own .noise is still taken at code 8 and channel 3's lock VCTRL for every channel, which
overstates it for the channels at lower codes. Every source
goes through its own transfer to the phase at ck_out:

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Source
     - Density
     - Transfer
   * - ring
     - rad²/Hz at ck_out
     - ``from_ring``, the loop's high-pass
   * - VREG
     - V²/Hz
     - ``from_vreg``
   * - pump
     - A²/Hz into VCTRL
     - ``from_pump``, through the filter and the regulator
   * - filter resistor
     - V²/Hz, 4kTR
     - ``from_resistor``, through the divider of R and C1 against C2
   * - ILFD, TSPC, detector, reference
     - s²/Hz on the edges
     - ``from_reference_timing``: phase at the reference rate, (2π f_ref)² S_t, then ``from_reference``
   * - gate and output buffer
     - s²/Hz on ck_out
     - ``from_output_timing``: (2π f_out)² S_t, outside the loop

A density is interpolated log-log between the grid points (a segment with a zero end is taken as a
straight line). Each source is integrated from 1 to 200 MHz on its own, and the sources add as
root-sum-square, since they are independent. The worst channel gives the jitter row. The model
refuses a resistor line that is not 4kTR of the fit's R at the noise file's temperature within 2%,
because a line taken at the nominal R or the wrong temperature would pass unnoticed otherwise.

- The reference is a stated assumption, not a simulation. It is carried as timing noise on the ref
  edge, and the noise file gives its value.
- The regulator's density is taken at the 6.4 GHz lock point's load and used for every channel.
- The ILFD's density is its free-running noise after the high-pass of the injection lock, so it is
  carried with the feedback edges and not with the ring.

Supply ripple (ripple_jitter) is 20 mV of amplitude at 10 MHz on the supply. The regulator's
rejection at 10 MHz, from the regulator bench's own deck at the loop's point, carries it to VREG,
and ``from_vreg`` at 10 MHz carries it to ck_out. The row is twice the timing amplitude
(peak-to-peak) on the worst channel. Only the path through VREG is modelled. The ILFD's restorer,
the TSPC, the gate and the buffer run from the supply too, and their share is left out.

``bash doc/plots/make_plots.sh noise`` draws ``doc/plots/phase_noise_ss.png``, the output phase
noise by source at 6.4 GHz, from ``build/bench/model/ss`` (``NOISE_FILE``, ``NOISE_FIT`` and
``NOISE_RUN`` name another run, such as the noise driver's).

The noise file has the fit file's form and the same strict reader. Densities are one-sided.

.. list-table::
   :header-rows: 1
   :widths: 36 12 52

   * - Key
     - Values
     - Meaning
   * - ``noise_frequency_hz``
     - 8
     - exactly 1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8
   * - ``noise_temp_c``
     - 1
     - the corner's temperature
   * - ``ring_chC_rad2_per_hz``
     - 8
     - free-running ring phase noise at channel C's ck_out frequency
   * - ``ilfd_chC_s2_per_hz``
     - 8
     - timing noise that the injection-locked ILFD adds to its output edges
   * - ``tspc_chC_s2_per_hz``
     - 8
     - timing noise of the div edge added by the TSPC
   * - ``detector_s2_per_hz``
     - 8
     - detector and the ref input's two inverters, referred to the ref edge
   * - ``pump_a2_per_hz``
     - 8
     - pump current noise into VCTRL, the on-state density times the share of the period it is on
   * - ``vreg_v2_per_hz``
     - 8
     - regulator output noise at the 6.4 GHz lock point's load
   * - ``resistor_v2_per_hz``
     - 8
     - filter resistor, 4kTR at the corner
   * - ``buffer_chC_s2_per_hz``
     - 8
     - timing noise of ck_out added by the gate and output buffer
   * - ``reference_s2_per_hz``
     - 8
     - the reference, a stated assumption
   * - ``vreg_supply_rejection_10mhz_db``
     - 1
     - the regulator's supply rejection at 10 MHz, in positive dB

``tests/cases/noise_example.txt`` is a hand-made noise file at ss, written for the tests near the
planned budget (ring and VREG near 1.6 ps, the resistor near 2.0 ps). On the committed ss fit it
gives 3.15 ps at channel 0 (ring 1.65, VREG 1.62, resistor 2.06 ps) and 2.90 ps at channel 3, and
with 25.6 dB of rejection, 162 ps peak-to-peak of ripple jitter at channel 0. These are checks of the arithmetic, not figures of the design, which come only from the
noise benches.

Fit file
--------

A fit file holds one corner. Each line is ``key = value ...`` with the values separated by blanks,
and ``#`` starts a comment. Units are part of the key names. The reader is strict.

- Every key below must be there, once, with the number of values given.
- A key that the model does not read is an error, so a misspelt key cannot hide a missing one.
- Every value must parse as a number in full (``15.9O86`` is an error).
- A file whose last line has no newline is taken as truncated.
- A ring band whose frequencies do not rise with VREG, or whose quadratic falls inside the
  points, is an error, and so is a negative current, a lower lock edge at or above the upper one,
  or an ILFD table that does not rise with the code.

Every error names the key (and the line, where there is one).

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key
     - Values
     - Meaning
   * - ``corner``
     - 1 word
     - corner name
   * - ``rscale``, ``cscale``
     - 1 each
     - passive scale of the corner
   * - ``vdd_v``
     - 1
     - supply
   * - ``ring_vreg_v``
     - 3 or more
     - VREG of the ring points, rising. The model bench places the five VCTRL points of the
       window at the VREG that its fitted regulator gives for them, so a band's own pull on the
       regulator stays in its curve.
   * - ``ring_band0_ghz`` to ``ring_band7_ghz``
     - as many as ``ring_vreg_v``
     - ring frequency at those VREG values, the regulator driving the ring from VCTRL
   * - ``reg_gain_v_per_v``
     - 1
     - VREG per VCTRL, a least-squares line over every band and point
   * - ``reg_offset_mv``
     - 1
     - VREG at zero VCTRL on that line
   * - ``reg_bandwidth_mhz``
     - 1
     - single pole of VREG from VCTRL, from the phase of VREG under a 5 mV, 200 MHz tone on
       VCTRL at the 6.4 GHz lock point, the ILFD injected
   * - ``reg_ceiling_v``
     - 3
     - VREG with one, two and three segments on, VCTRL held, the ring in band 0
   * - ``reg_dropout_mv``
     - 1
     - dropout with all four segments on, VCTRL at the supply and the ring in band 7
   * - ``ilfd_vreg_v``
     - 1
     - VREG of the free-running table, the level at which the follower holds VCTRL
   * - ``ilfd_bandB_free_ghz``
     - 8
     - free-running output of codes 0 to 7 in band B, rising
   * - ``ilfd_bandB_track_ghz``
     - as many as ``ring_vreg_v``
     - free-running output of code 4 in band B at the ring's VREG values, rising, measured
       beside the ring with injection off
   * - ``ilfd_bandB_lock_low_frac``, ``ilfd_bandB_lock_high_frac``
     - 8 each
     - lock edges of codes 0 to 7, as input frequency over twice the free-running output. The
       bench finds them for code 4 in bands 0, 3, 5 and 7 to within 1%, gives every code of a
       band its code 4 values, and puts the other bands on the straight line between.
   * - ``ilfd_below_pull_frac``
     - 1
     - below the lower edge, the output's share of the way from half the input to its
       free-running frequency, from one run 7% below the lower edge of code 4 in band 5
   * - ``pfd_reset_ps``
     - 1
     - detector reset pulse
   * - ``pfd_blind_ps``
     - 2
     - blind time of ref and of div, from the edge that starts a reset, found by halving the gap
       to a second edge down to 2.5 ps on the detector and its pump at VMID
   * - ``pump_up_ua``, ``pump_down_ua``
     - 16 each
     - currents of codes 0 to 15
   * - ``pump_offset_ps``
     - 1
     - lag of the detector's ref input, chosen so that the model settles at the transistors'
       static phase error at the 6.4 GHz lock point, at the zero of that channel's charge law
   * - ``filter_r_ohm``, ``filter_c1_pf``, ``filter_c2_pf``
     - 1 each
     - nominal values, before rscale and cscale
   * - ``filter_leak_na``
     - 1
     - leakage drawn from VCTRL at VMID with hold low, not negative
   * - ``filter_vmid_v``
     - 1
     - VCTRL held by the VMID follower
   * - ``filter_precharge_tau_ns``
     - 1
     - time constant of VCTRL towards its held level in hold: the time from empty capacitors to
       within 5 mV of the level, over ln(level / 5 mV)

``tests/cases/model_fit_tt.txt`` is a hand-made tt fit, typed in from the block figures of the
datasheet and one soft-start run of the regulator bench. It is not the model bench's output. Where
a figure was measured at one point only (the ILFD's lock range at band 5 code 3, for one), it
stands for every band and code, and the file says so beside each group. Its ILFD follows the ring
with VREG. The model bench (``bench/model/run.sh``) writes a file of the same form at every corner,
and ``make fits`` copies the tt, ss and ff fits to ``tests/cases/fit_CORNER.txt``.

Commands
--------

``make model`` builds ``build/model/strobe_model``, which reads a fit file and runs one command.
Figures are printed as ``name = value``.

.. list-table::
   :header-rows: 1
   :widths: 12 46 42

   * - Command
     - Run
     - Output
   * - ``analysis``
     - linear analysis of every channel (``--icp`` one code or four)
     - ``chC_band``, ``chC_code``, ``chC_vctrl_v``, ``chC_kvco_ghz_per_v``, ``chC_icp_ua``,
       ``chC_bw_mhz``, ``chC_peaking_db``, ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db``
   * - ``step``
     - preset codes and VCTRL at the lock point, pump on from the start, first error
       ``--error-ps`` (default -100, div leading)
     - ``time_s,phase_error_ps`` at every ref edge, as ``measure phases`` prints it
   * - ``check``
     - 200 cycles in lock, then every ref edge moved by ``--step-ps`` (default 10), against the
       linear step response (``--trace`` writes both trajectories)
     - ``check_worst_diff_pct`` (worst difference as a share of the step) and the figures beside it
   * - ``settle``
     - preset codes with VCTRL at VMID, as calibration leaves it, for 10 us
     - ``settle_chC_us``, the last time the error is more than ``--tolerance-ps`` (default 5) from
       its final value, and ``settle_us``, the worst
   * - ``lock``
     - cold start with power-good at 10 ns, until the lock flag or ``--limit-us`` (default 40).
       The channel is written to CTRL at the first falling ref edge after the register reset is
       released, two rising ref edges after pg. Channel 3 is the reset value and needs no write.
     - ``chC_lock_us`` from power-good, which takes in the write and the restart that the logic
       makes for it, and ``lock_us``. A channel that does not lock, or locks with another modulus,
       makes the command fail.
   * - ``jitter NOISE``
     - the jitter budget of every channel from a noise file, and the supply-ripple case
     - ``chC_jitter_ps`` and ``chC_jitter_SOURCE_ps`` for the sources ring, ilfd, tspc, detector,
       pump, vreg, resistor, buffer and reference, then ``jitter_ps``, ``jitter_channel`` and
       ``jitter_SOURCE_ps`` at the worst channel, ``chC_ripple_jitter_ps``, ``ripple_jitter_ps`` and
       ``ripple_channel``
   * - ``detector``
     - the model's detector alone, without a fit file, driven by the rising edges of ref and div
       listed one a line (``--ref``, ``--div``), with steady up and down currents, the reset pulse
       and both blind times, over a window (``--from``, ``--to``)
     - ``mean_ua``, the mean pump current over the window, up positive, with ``up_pulses``,
       ``down_pulses`` and ``resets`` in it
   * - ``spectrum NOISE``
     - output phase noise of one channel (``--channel``, default 3), 20 points a decade from 1 to
       200 MHz
     - CSV of single-sideband L(f) = S_θ/2 in dBc/Hz by source and total. A source of zero density
       leaves its field empty.

The unit tests run with ``make test-model``, which is part of ``make test``. ``make model-rtl``
Verilates ``rtl/strobe_ctrl.sv`` (with ``-Irtl`` for the files it includes) together with the model
into ``build/model/rtl/strobe_model_rtl``, and fails with a message when the file is missing.
``make test-model-rtl`` builds the same wrapper around ``tests/model/strobe_ctrl_stub.sv``, a
stand-in with the same ports that presets each channel's codes and raises lock 1000 ref cycles
after power-good, and checks the lock time (2.4975 us) and the ring frequency of every channel.

Logic bench
~~~~~~~~~~~

The logic bench closes the loop around the Verilated ``strobe_ctrl`` and the model, and checks every
case itself. ``bash bench/logic/run.sh [FIT...]`` builds ``build/logic/strobe_logic_bench`` (``make
logic-bench``), runs the Icarus reset test (``make rtl-reset``) as one case, and then runs every
case on the fits it is given. Without arguments it takes ``tests/cases/fit_tt.txt``, ``fit_ss.txt``
and ``fit_ff.txt`` once ``make fits`` has committed them, and the hand-made tt fit before that, and
it prints the list it took. Each case prints its name, PASS or FAIL with the reasons, and what it
saw. The script ends with ``failures``, ``cases``, ``runs`` and ``cpu_s``, and each channel's lock
time is printed as ``lock_CORNER_chC_us``. The cold start is the one of the ``lock`` command, so the
two give the same lock times. Under sign-off it is the ``logic`` bench, with no corners, for the
rows logic_failures and logic_cases.

A case that needs a divider unlike the fitted one edits the ILFD's lock edges in a copy of the fit
and leaves every other key as fitted. The ratio of a code is its input over twice its free-running
output. Each edit is placed between the fit's own ratios in every band, with VCTRL at VMID as the
search holds it. Cases run on the tt fit unless they name a corner.

A case that must lock is judged 2 us after the flag. Lock must still be set, the output must run on
the written channel with the ILFD dividing, the ring must lie within 0.1% of the channel over the
last 200 cycles, and VCTRL must lie inside the control window of ``ip/strobe_window.inc``. In every
run the pump is never enabled with hold closed, the gate is never enabled in reset, and lock is
never set with hold closed.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Case
     - Run
     - Must
   * - ``rtl_reset_icarus``
     - ``make rtl-reset``
     - print its pass line
   * - ``lock_CORNER_chC``
     - cold start of every channel on every fit
     - lock, with no lor on the way
   * - ``half_count_accepted``
     - VMID moved by a few mV so that the kept band of channel 3 is scanned at 6.35 GHz, a count of
       63.5 that reads 63 and 64 (DR1)
     - lock in the band and code of the clean run
   * - ``free_running_refused``
     - lock edges above every input and no pull below them, so that every code runs at its own
       frequency (DR1)
     - cal_fail, and never pump, gate or lock
   * - ``passing_run_codes_0_5``
     - lower edge of codes 6 and 7 between the ratios of codes 5 and 6 (DR2)
     - lock with code 2
   * - ``pass_through_codes_0_4``
     - upper edge of codes 0 to 4 between the ratios of codes 4 and 5 (DR12)
     - lock with code 6
   * - ``pass_through_all_codes_chC``
     - upper edge of every code below the lowest ratio, channels 3 and 0 (DR12)
     - cal_fail, and never pump, gate, lock or lor
   * - ``no_code_passes_chC``
     - every code divides over two thirds of a code step about the ratio of code 3, so that no
       code has dividing neighbours, every channel
     - cal_fail, and never pump, gate or lock
   * - ``divider_never_locks_chC``
     - lock edges above every input, with the fitted pull below them, every channel
     - cal_fail, and never pump, gate or lock
   * - ``aligned_edges_10000_cycles``
     - after lock, 10,000 cycles with ref delayed at the logic by the fitted offset plus 20 ps and
       div by a draw from 0 to 40 ps (seed 1), so that each pair of edges reaches it in either
       order (DR5)
     - lock never falls, no lor, no LOST
   * - ``loss_in_first_trial``
     - ref stopped for 100 ns inside a count window of the first trial (DR6)
     - one LOST, a new search, lock in the band of the clean run, lor set
   * - ``loss_in_channel_change_ss``
     - ss fit, channel 0 locked, channel 3 written, ref stopped for 100 ns in band 4's trial with
       VCTRL at VMID (DR15)
     - a new search, lock on channel 3 in the band of the clean run
   * - ``hold_request_2ms_leakage``, ``ref_stopped_2ms_leakage``
     - filter leakage raised to 16 nA (case R1 of the design review), lock, then 2 ms of hold by
       request or with ref stopped (R1)
     - parked with VCTRL within 5 mV of VMID and div running at the end, lock again within 10 us
       with no search, lor set after the stopped ref
   * - ``channel_change_3_to_1``
     - channel 1 written while locked on channel 3 (R3)
     - gate reset and hold 8 cycles after gate_en falls, a full search, lock on channel 1
   * - ``run_cleared``
     - run cleared for 2000 cycles while locked, then set again (R3)
     - PARK with the loop parked, then a full search and lock
   * - ``flags_while_ref_stopped``
     - STATUS read 500 ns into a 1 us stop of ref after lock (R4)
     - lock 0, lor 1 and held 1 in STATUS and on the pins, lock again, lor cleared by writing 1

On the committed fits of tt, ss and ff (``bash bench/logic/run.sh``, signoff bench ``logic``) all
35 cases pass, the Icarus reset test among them, in 69 CPU seconds. On the hand-made tt fit alone,
before the fits existed, ``divider_never_locks_ch1`` and ``divider_never_locks_ch2`` failed: with no
code locking and the fitted pull of 0.361, the count of channel 1 in band 2 moved by about 0.85 a
code step, so three neighbouring codes read a span of one count often enough to be accepted, and the
loop was released with the ILFD below its range. The final-band count over 128 cycles (the control
logic's description) mended it (Design failures, Control logic). ``make test-logic`` builds the bench around the stand-in of ``tests/model``, which never
raises cal_fail. It checks that the cases which need calibration to fail report FAIL, that a case
without its fit fails, and that a truncated or garbled fit, a missing window and an unknown option
stop the bench.

Results at every corner
-----------------------

Model figures from the fits in ``tests/cases/fit_CORNER.txt``, which signoff sim of the model bench
wrote at tt, ss and ff on the detector that holds its set state, with each channel at its ICP
reset code; signoff bench ``model`` makes the same figures from its own fits. Lock time runs from
power-good through both searches and the release from VMID to the lock flag. Bandwidth and
peaking come from each channel's closed-loop response at its lock point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands (ch 0 to 3)
     - Lock time, worst (us)
     - Bandwidth, min to max (MHz)
     - Peaking, worst (dB)
   * - tt
     - 0, 2, 4, 5
     - 7.25
     - 7.38 to 11.11
     - 0.92
   * - ss
     - 4, 6, 7, 7
     - 7.94
     - 5.27 to 6.73
     - 0.95
   * - ff
     - 0, 0, 0, 0
     - 8.93
     - 13.28 to 13.49
     - 0.81

The specification asks for 4 to 20 MHz of bandwidth and at most 2 dB of peaking. The slow corner's
4.0 GHz channel, at its reset code 5, sits nearest the lower bandwidth limit.

Not built yet
-------------

- The ILFD above its upper edge is modelled as a pass-through, while the transistor ILFD with its
  stronger latch now beats or divides by another ratio there (the ILFD bench's counts above the
  edge). A pass-through count is twice the free count and the 1.75 refusal takes it; a beating
  divider's count lies between 0.81 and 1.42 times the free count at 2.6 and 3.2 times the middle
  code's free-running frequency, so the refusal passes it and only the span test of the code search
  is left to refuse it. No logic case runs a beating divider yet.
