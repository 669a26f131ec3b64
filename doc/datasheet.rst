nova-strobe datasheet
=====================

nova-strobe multiplies a 400 MHz reference to 4.0, 4.8, 5.6 or 6.4 GHz. A tri-state detector and a
current-steering pump drive a passive filter, whose voltage (VCTRL) is the reference of a regulator.
The regulated rail (VREG) supplies a three-stage inverter ring and a dual-injection, injection-locked
divide-by-two, so the divider follows the ring as VREG moves. A TSPC divider by 5 to 8 closes the
loop, and a glitch-free gate with an inverter-chain buffer drives ck_out.

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire
loads) unless it says otherwise, and names the run that made it. Nothing is drawn yet, and the loop
model is not built, so no figure here comes from a layout or from the model.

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

``strobe_pll`` is included by the loop deck. Until the control logic exists its control inputs are
pins, driven by the bench.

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

Blocks
------

First-cut figures of each block at tt, from the schematic. Each comes from the block's own bench,
run alone at tt (``make bench-NAME CORNER=tt``); the ring, gate and pump benches also run at every
corner under ``signoff run``, whose table is ``build/signoff/nova_strobe/spec/table.md``.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Block
     - Figure
     - tt
     - Run
   * - Ring
     - lowest frequency, band 0 at VREG = 0.35 V; highest, band 7 at 0.55 V
     - 2.369 to 10.915 GHz
     - ``make bench-ring``
   * - Ring
     - smallest overlap of adjacent bands, share of the narrower band
     - 90.5%
     - ``make bench-ring``
   * - ILFD
     - lock range at the 6.4 GHz channel (band 5, code 3, VREG = 0.45 V), as input frequency;
       output 1.557 to 3.876 GHz around 3.2 GHz
     - 3.114 to 7.752 GHz (85%)
     - ``make bench-ilfd``
   * - ILFD
     - free-running output at that band and code; distance from 6.4 GHz to the nearer edge
     - 3.112 GHz; 21.1%
     - ``make bench-ilfd``
   * - ILFD
     - step of one trim code, smallest and largest over all bands at VMID
     - 3.69 to 4.72%
     - ``make bench-ilfd``
   * - ILFD
     - codes that hold 6.4 GHz at band 5 and VMID; power in lock
     - all 8; 40.6 uW
     - ``make bench-ilfd``
   * - TSPC
     - highest input frequency of the worst modulus; lowest tried
     - 12.2 GHz; 0.5 GHz (sweep end)
     - ``make bench-tspc``
   * - PFD
     - reset pulse width
     - 24.5 ps
     - ``make bench-pfd``
   * - Pump
     - up and down current at code 7, VCTRL = VMID; mismatch over the window
     - 13.92 and 13.88 uA; 1.1%
     - ``make bench-pump``
   * - Pump
     - static phase error, worst of 16 mismatch seeds at three VCTRL points
     - 19.7 ps
     - ``make bench-pump``
   * - Regulator
     - closed-loop bandwidth of VREG from VCTRL; loop phase margin
     - 594 MHz; 74 deg
     - ``make bench-ldo``
   * - Regulator
     - offset over the window; dropout at full ring current
     - 1.6 mV; 39 mV
     - ``make bench-ldo``
   * - Regulator
     - VREG ripple with the ring running at 6.4 GHz (no decoupling on VREG)
     - 47.8 mV pp
     - ``make bench-ldo``
   * - Bias
     - amplifier bias current; pump reference current; VMID
     - 9.97 uA; 9.92 uA; 0.450 V
     - ``make bench-bias``
   * - Filter
     - precharge settling to VMID; leakage at VCTRL = 0.55 V
     - 87.7 ns; 0.12 nA
     - ``make bench-filter``
   * - Gate
     - shortest output high or low time, share of the period
     - 48.86%
     - ``signoff sim signoff/nova_strobe.toml gate --corner tt``

Loop
----

The loop bench (``bash bench/loop/run.sh``) presets band 5, ILFD code 3 and pump code 4 (8 uA)
and starts VCTRL at the lock voltage found from the regulator and ring (0.4530 V at tt, Kvco
27.2 GHz/V there), with ref trailing div by 100 ps when the pump is enabled. Under ``signoff run``
it is the fallback pair: a settling run with behavioural oscillator and dividers fitted at the
corner around the transistor detector, pump, filter, bias and regulator, then ten reference cycles
on transistors alone from the same start, which must count 16 every cycle and move VCTRL in the
direction that shrinks the error. The whole transistor deck run until settled is the ``full`` mode.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure at tt
     - Value
     - Run
   * - locked (error within 20 ps and drift under 2 ps over the last 16 reference cycles, 16
       counts each)
     - 1
     - fallback, settling run
   * - phase error over the last 16 cycles, at the detector
     - 7.8 to 9.1 ps
     - fallback, settling run
   * - drift across them
     - -0.93 ps
     - fallback, settling run
   * - div's rising edge after ref's rising edge at the pin
     - 24.3 ps
     - fallback, settling run
   * - ck_out cycles per reference cycle, ten cycles on transistors
     - 16 every cycle
     - fallback, transistor run
   * - phase error at the first and last of those cycles; VCTRL move
     - -109.6 to -88.5 ps; -1.52 mV
     - fallback, transistor run
   * - power from the supply, last four reference cycles
     - 2.81 mW
     - fallback, transistor run
   * - CPU time and time steps of the fallback pair, with the preset runs
     - 697 s; 414,294
     - fallback

The CPU times count the preset, warm-up and loop runs. They leave out the 2 ps start-point runs
that give each deck its operating point, which took 2 and 9 s in the fallback at tt and 10 s in the
full run.

The whole transistor deck, run until settled (``make loop MODE=full CORNER=tt``), takes over 20
CPU-minutes, which is why ``signoff run`` uses the fallback pair. Two full runs were made at tt:

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure at tt, whole transistor deck
     - Value
     - Run
   * - locked
     - 0 (drift 4.24 ps)
     - full, 260 ns after the enable
   * - phase error over the last 16 cycles; drift
     - 12.7 to 16.9 ps; 4.24 ps
     - full, 260 ns after the enable
   * - CPU time and time steps, with the preset runs
     - 1,653 s; 326,416
     - full, 260 ns after the enable
   * - locked
     - 0 (drift -2.14 ps)
     - full, 460 ns after the enable (``SETTLE_NS=460``)
   * - phase error over the last 16 cycles; drift; 16 counts in each
     - 14.7 to 16.8 ps; -2.14 ps; yes
     - full, 460 ns after the enable
   * - div's rising edge after ref's rising edge at the pin
     - 31.2 ps
     - full, 460 ns after the enable
   * - power from the supply over the last 16 cycles
     - 2.83 mW
     - full, 460 ns after the enable
   * - CPU time and time steps, with the preset runs
     - 2,837 s; 527,376
     - full, 460 ns after the enable

In both, the error stays within 20 ps once settled and the count is 16 in every cycle, but it
wanders slowly (a peak of 19.8 ps near 350 ns), so the drift across 16 cycles is still over 2 ps.
VCTRL ends where the fallback's does (0.4530 V). The wander is the pump's matching loop, as the
design failure notes describe; the lock transient plot shows both runs.

``signoff run`` runs the fallback pair at every corner. At ss the settling run still reads 53 ps
after 260 ns and the ten transistor cycles hold the error at -110 ps, so ``lock`` is unmet there
and stands in the pending list with its figures. At ff it locks: the settling run reads -0.18 to
1.38 ps with 1.21 ps of drift, and the ten transistor cycles count 16 and bring the error from
-110 to -31 ps. The whole ff deck finds no operating point, so those cycles start from the
settling deck's (same bias, filter, pump and regulator), and the log says so. Power at ff is
4.02 mW.

Channels at tt
--------------

The ring bench gives the band and VREG at which each channel runs at tt (``make bench-ring``).
Kvco grows with frequency as N does, so one pump code serves every channel to within about 1.5x.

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
