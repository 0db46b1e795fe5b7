cauxo datasheet
===============

cauxo is a 16 MHz Pierce crystal oscillator for the main clock of a microcontroller on SKY130, for
a supply of 1.6 to 1.98 V and −40 to 85 C. The crystal sits off chip between xin and xout. On chip
a five-transistor amplifier sustains it, with Rf for self-bias and two 12 pF MIM capacitors as its
load. The amplifier's tail is a 5-bit binary-weighted current DAC with a fine range of a quarter
step. At reset the tail runs at full scale (310 µA) so that the crystal starts fast. Once the
detector sees the gate amplitude pass its reference, a small search walks the tail down one code a
dwell, steps back up one code at the first low reading and raises ``done``. Because the pair steers
its whole tail to one side, the tail current sets the amplitude and nothing clamps the crystal. A
differential slicer squares xin − xout into ``clk_out``.

The macro can be powered down, can square an external clock in bypass, and the search can start
warm from the code of the last calibration and watches the crystal after ``done`` (see "Modes").

The IP comes in two parts: the analog macro ``cauxo`` (cells/cauxo.spice and the cells it
instantiates) and the search ``cauxo_search`` (rtl/cauxo_search.sv), which is synthesised with the
integrator's logic and clocked by a slow search clock.

Block diagram
-------------

::

                         crystal (off chip)
      xin o------------[ Rm Lm Cm || C0 ]------------o xout
          |                                          |
          +------------------ Rf --------------------+      cauxo_load
          |                                          |
         C1 12 pF                                   C2 12 pF
          |                                          |
          |    +--------------------------------+    |
          +--->| -  cauxo_core                  |----+
    vcm ------>| +  NMOS pair, PMOS mirror,     |
               |    5-bit tail DAC, fine range  |
               +--------------------------------+
                  ^ iref          ^ d[4:0], fine
  ibias -> cauxo_bias -> core, detector and slicer currents
                                  |
  xin, vcm, vref -> cauxo_det -> above -> cauxo_search -> code[4:0], fine, done, weak_crystal
  xin, xout -> cauxo_slicer -> clk_out

Pins
----

The analog macro ``cauxo``:

.. list-table::
   :header-rows: 1
   :widths: 14 12 24 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.6 to 1.98 V
     - one supply for every analog block
   * - xin
     - analog
     - vcm ± 0.45 V at most after calibration
     - crystal, amplifier input (gate node)
   * - xout
     - analog
     - vcm ± 0.45 V at most after calibration
     - crystal, amplifier output (drain node)
   * - vcm
     - analog in
     - 0.90 V
     - common-mode reference, through about 10 kΩ
   * - vref
     - analog in
     - vcm + 0.345 V
     - amplitude reference, through about 10 kΩ
   * - ibias
     - current in
     - 10 µA
     - bias current sourced into the pin
   * - d0 to d4
     - digital in
     - vdd or vss
     - tail code, from ``code[4:0]`` of the search
   * - fine
     - digital in
     - vdd or vss
     - fine range, from ``fine`` of the search
   * - en
     - digital in
     - vdd or vss
     - low powers every analog block down (see "Modes")
   * - bypass
     - digital in
     - vdd or vss
     - high, with en high, squares an external clock on xin (see "Modes")
   * - above
     - digital out
     - vdd or vss
     - high while the gate's crest is above vref, to the search
   * - clk_out
     - digital out
     - vdd or vss
     - the squared clock

The search ``cauxo_search``:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - search clock, 0.25 to 2 MHz (1 MHz in every run here)
   * - rst_n
     - in
     - low resets the search to code 31; each rising edge starts a new calibration. Tie it low
       whenever en is low, so that a power-down always ends in a new calibration
   * - en
     - in
     - the macro's en; gates the search's clock through sky130_fd_sc_hd__dlclkp_1
   * - bypass, warm, start_code[4:0], start_fine
     - in
     - mode of the next calibration, taken at the first clock edge after rst_n rises. Hold them
       steady from the fall of rst_n until that edge
   * - above
     - in
     - from the macro's ``above``, through a two-flop synchroniser
   * - dwell[1:0]
     - in
     - 0, 1, 2 or 3 for 8, 64, 512 or 4096 search clocks a step
   * - code[4:0], fine
     - out
     - to d0 to d4 and fine of the macro
   * - done
     - out
     - the walk has ended and clk_out can be used; falls when the crystal stops (see "Modes")
   * - weak_crystal
     - out
     - ``above`` never rose within 16384 search clocks of reset or of a restart (``weak`` in the
       benches)

The macro's ``above`` output goes to the search's ``above`` input, and the search's ``bypass`` and
``en`` are the macro's own. Every bench drives d0 to d4 and fine through sky130_fd_sc_hd__buf_1 cells and reads ``above`` and
``clk_out`` into the same cell, as the integrator's logic would.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - In the benches
   * - Supply vdd
     - 1.6 to 1.98 V
     - 1.6, 1.8 and 1.98 V
   * - Temperature
     - −40 to 85 C
     - −40, 27 and 85 C
   * - Crystal
     - 16 MHz, Rm up to 80 Ω, C0 3 pF; below about 60 Ω the fine range holds the window; other
       C0 as in "Crystal selection"
     - Q = 100 stand-in (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF), and Rm 20 Ω for the fine range
   * - Pin capacitance, each of xin and xout
     - pad, ESD and board, about 1.5 pF
     - 1.5 pF
   * - vcm, vref
     - 0.90 V and 1.245 V, each through about 10 kΩ
     - as given
   * - ibias
     - 10 µA, source resistance 10 MΩ or more
     - as given
   * - Search clock
     - 0.25 to 2 MHz
     - 1 MHz, 1 ns edges through 1 kΩ

Before calibration the swing is larger. At code 31 in the tt run named under "When the clock is
ready", xin swung from 0.20 to 1.55 V and xout from 0.32 to 1.72 V once the crystal had started,
and before that xout sat at up to 1.8 V while the supply came up. Anything else tied to the pins
must tolerate nearly the whole supply range.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.6 V, −40 C, high resistors and MIM) and
ff_hot (ff, 1.98 V, 85 C, low resistors and MIM).

Electrical characteristics
--------------------------

Every row of the specification is listed as signed off: the locked rows of
signoff/cauxo.limits.toml and signoff/core.limits.toml, the project's own rows in
signoff/cauxo.toml, and the whole macro's rows of signoff/ip.toml. Min and max are taken over every
corner, supply, temperature and sample that the row runs at, and typical is tt. Every figure comes
from one clean-clone CI run (``.ci/run`` on commit a67f5f1, which ran ``signoff run`` on
signoff/core.toml, bias, det, slicer, load, ip and cauxo, each ending SIGNOFF PASS), except the
detector's and the model's rows (det_error to det_vcm_ripple, model_amplitude to model_window).
Those come from runs of commit 356bc7f on the same circuits, which takes the trip in gate
amplitude: ``signoff sim signoff/cauxo.toml det -j 8`` and, for the model, ``make model`` and
``signoff sim signoff/cauxo.toml model --samples 0``. "Extracted,
all blocks" means that every block was simulated from its own Magic extraction under the top level
of cells/cauxo.spice, and "whole macro" that the top cell was extracted as one. "Model" figures
come from the envelope model fitted from block runs at the same corner, and "flow" figures from
the routed search and OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 16 32 9 9 9 7 11 11

   * - Row
     - Parameter and conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
   * - rneg_full
     - −Re Z at 16 MHz, code 31; 3 corners at 1.6 and 1.98 V, −40 and 85 C
     - 484.1
     -
     - 780.5
     - Ω
     - ≥ 400
     - extracted, all blocks
   * - rneg_cal
     - −Re Z at the found code, 1.6 V, 3 corners
     - 254.7
     - 285.8
     - 312.7
     - Ω
     - ≥ 160
     - extracted, all blocks
   * - rneg_cal_mc
     - as rneg_cal, 10 samples at tt
     - 270.7
     -
     - 288.0
     - Ω
     - ≥ 160
     - extracted, all blocks
   * - amplitude
     - gate peak after calibration, 3 corners
     - 377.1
     - 382.8
     - 388.2
     - mV
     - 300 to 450
     - extracted, all blocks
   * - amplitude_mc
     - as amplitude, 10 samples at tt, 1.6 V
     - 371.3
     -
     - 394.4
     - mV
     - 300 to 450
     - extracted, all blocks
   * - amplitude_low_esr (own)
     - as amplitude with a 20 Ω crystal, ff_hot (fine code 10)
     - 392.4
     -
     - 392.4
     - mV
     - 300 to 450
     - extracted, all blocks
   * - duty
     - clk_out duty cycle, 3 corners
     - 49.77
     - 49.77
     - 50.66
     - %
     - 45 to 55
     - extracted, all blocks
   * - duty_mc (own)
     - slicer alone at the calibrated swing, 30 samples at ff_hot
     - 49.04
     -
     - 50.91
     - %
     - 45 to 55
     - extracted, all blocks
   * - supply
     - IP current after calibration, tt
     -
     - 158.45
     -
     - µA
     - ≤ 500
     - extracted, all blocks
   * - supply_target (own)
     - as supply, the budget of the modes
     -
     - 158.45
     -
     - µA
     - ≤ 160
     - extracted, all blocks
   * - slicer_current (own)
     - slicer with its 5 µA bias input, at the calibrated swing, tt
     -
     - 24.88
     -
     - µA
     - ≤ 25
     - extracted, all blocks
   * - function_typ
     - clk_out frequency after calibration, tt
     -
     - 15.955
     -
     - MHz
     - 15.84 to 16.16
     - extracted, all blocks
   * - function
     - as function_typ, 3 corners
     - 15.897
     - 15.955
     - 16.021
     - MHz
     - 15.84 to 16.16
     - extracted, all blocks
   * - startup
     - supply ramp to 300 mV of gate amplitude, Q = 100 crystal
     - 11.8
     - 18.5
     - 27.6
     - µs
     - ≤ 100
     - extracted, all blocks
   * - stability
     - envelope variation after calibration, peak to peak
     - 0.015
     - 0.080
     - 0.080
     - %
     - ≤ 5
     - extracted, all blocks
   * - warm_dwells (own)
     - dwells from the jump at the first ``above`` to ``done``, warm start from code 10, tt
     -
     - 3
     -
     - dwells
     - ≤ 3
     - extracted, all blocks
   * - warm_amplitude (own)
     - gate peak after the warm start, tt
     -
     - 382.9
     -
     - mV
     - 300 to 450
     - extracted, all blocks
   * - standby_current (own)
     - macro's vdd current with en low, 3 corners
     - 0.011
     - 0.023
     - 0.586
     - µA
     - ≤ 1
     - extracted, all blocks
   * - standby_outputs (own)
     - clk_out and ``above`` left high with en low, 3 corners
     - 0
     - 0
     - 0
     -
     - 0
     - extracted, all blocks
   * - bypass_duty (own)
     - clk_out duty in bypass, square and AC-coupled sine on xin, 3 corners
     - 49.37
     - 50.32 to 52.78
     - 54.34
     - %
     - 45 to 55
     - extracted, all blocks
   * - bypass_current (own)
     - macro's vdd current in bypass, square and sine, tt
     - 29.6
     -
     - 31.4
     - µA
     - ≤ 40
     - extracted, all blocks
   * - bypass_settle (own)
     - entry to bypass from power-down until the duty holds, sine through 100 pF, Rf at −40 C, ss_cold
     -
     - 44.7
     -
     - µs
     - ≤ 64
     - extracted, all blocks
   * - drive_calibrated (reported)
     - crystal drive level after calibration, Rm 80 Ω, 3 corners
     - 21.7
     - 25.5
     - 29.9
     - µW
     - none
     - extracted, all blocks
   * - drive_full (reported)
     - crystal drive level at code 31 before the first step, 3 corners only; higher at 1.98 V
       with tt or ss transistors
     - 68.1
     - 74.6
     - 78.2
     - µW
     - none
     - extracted, all blocks
   * - pn_floor (stretch)
     - phase-noise floor of the clock, an estimate from ``.noise`` (see below)
     - −152.0
     - −150.2
     - −148.6
     - dBc/Hz
     - ≤ −140
     - extracted, all blocks
   * - det_error (reported)
     - detector trip in gate amplitude minus (vref − vcm), untrimmed, 3 corners
     - +5.16
     - +7.05
     - +8.31
     - mV
     - none
     - extracted, all blocks
   * - cmp_offset (reported)
     - spread of the trip as 3σ about the mean (+7.29 mV), 16 samples at tt
     - −1.0
     -
     - +15.6
     - mV
     - none
     - extracted, all blocks
   * - det_trip_gate (reported)
     - falling trip of the detector in gate amplitude, 3 corners
     - 350.16
     - 352.05
     - 353.31
     - mV
     - none
     - extracted, all blocks
   * - det_vcm_ripple (reported)
     - 16 MHz ripple on vcm at the trip, through the detector's input network, 3 corners
     - 6.04
     - 7.28
     - 8.80
     - mV
     - none
     - extracted, all blocks
   * - det_chatter (own)
     - ``above`` edges within one 8 µs dwell, 5 mV either side of the trip, 3 corners
     - 0
     - 0
     - 0
     - edges
     - 0
     - extracted, all blocks
   * - logic_bench
     - failures of the self-checking search bench
     -
     - 0
     -
     -
     - 0
     - RTL
   * - logic_reset
     - unknown outputs after reset, Icarus
     -
     - 0
     -
     -
     - 0
     - RTL
   * - model_amplitude
     - model amplitude against the transistors, Q = 100 crystal, 3 corners
     - 5.34
     - 8.66
     - 8.66
     - %
     - ≤ 10
     - model
   * - model_startup (stretch)
     - model start-up to 90% of final amplitude, full-Q crystal (Rm 80 Ω, Cm 7 fF), 3 corners
     - 0.741
     - 0.832
     - 0.908
     - ms
     - ≤ 2
     - model
   * - model_window (own)
     - model amplitude after calibration, full-Q crystal, Rm 20 to 80 Ω, dwell 4096 at 1 MHz, 3 corners
     - 349.5
     -
     - 399.2
     - mV
     - 300 to 450
     - model
   * - flow_violations
     - routing, antenna and timing violations of the search's flow
     -
     - 0
     -
     -
     - 0
     - flow
   * - setup_slow
     - setup slack at ss_100C_1v60, 5% derate, 16 MHz
     -
     - 9.411
     -
     - ns
     - ≥ 0
     - flow
   * - hold_slow
     - hold slack at ss_100C_1v60, 5% derate
     -
     - 0.579
     -
     - ns
     - ≥ 0
     - flow
   * - setup_fast
     - setup slack at ff_n40C_1v95, 5% derate, 16 MHz
     -
     - 9.812
     -
     - ns
     - ≥ 0
     - flow
   * - hold_fast
     - hold slack at ff_n40C_1v95, 5% derate
     -
     - 0.171
     -
     - ns
     - ≥ 0
     - flow
   * - search_standby_leakage (reported)
     - search's leakage at ff_100C_1v95, en low
     -
     - 3401.8
     -
     - nW
     - none
     - flow
   * - search_standby_clock (reported)
     - search's clock power with en low, 2 MHz, ff_100C_1v95
     -
     - 62.8
     -
     - nW
     - none
     - flow
   * - search_active_clock (reported)
     - search's clock power with en high, 2 MHz, ff_100C_1v95
     -
     - 6768.6
     -
     - nW
     - none
     - flow
   * - rneg_full (core)
     - as rneg_full, the core alone, signoff/core.toml
     - 494.9
     -
     - 759.8
     - Ω
     - ≥ 400
     - extracted core
   * - rneg_ip (own)
     - as rneg_full, every block present, signoff/ip.toml
     - 482.2
     -
     - 778.6
     - Ω
     - ≥ 400
     - whole macro
   * - area (stretch)
     - area of the macro, 240.08 × 215.30 µm
     -
     - 51,689
     -
     - µm²
     - none
     - layout
   * - area (stretch)
     - area of the drawn core, 47.5 × 133.4 µm
     -
     - 6337.0
     -
     - µm²
     - none
     - layout

signoff prints "schematic" as the netlist of every row of signoff/cauxo.toml, because the top level
is the schematic, and its notes name only the benches' two standard cells as simulated from their
SPICE netlists. Every block was simulated from its extraction in every bench of that
configuration, so the table says extracted, all blocks.

Phase-noise floor
-----------------

ngspice has no periodic noise analysis, so the floor is an estimate from ``.noise`` at the
operating point after the walk, with the found code held and the crystal's motional arm opened.
It adds two parts in power. The gate's part is the noise density of xin over the gate amplitude
squared, and holds Rf's thermal noise from a linear resistor of Rf's value (the kit's poly resistor
is noiseless in ngspice). The slicer's part is the slicer's own input-referred noise density
against the slope of xin − xout at the crossing, 2π·f·(A_xin + A_xout), in the same form. The osc
bench prints both parts as pn_xin_dbc and pn_slicer_dbc beside pn_floor_dbc.

The osc runs of the CI run named above, at each corner's own supply, every block extracted, gave:

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Code
     - A_xin + A_xout
     - Gate's part
     - Slicer's part
     - pn_floor
   * - tt, 1.8 V
     - 11
     - 0.786 V
     - −171.4 dBc/Hz
     - −150.2 dBc/Hz
     - −150.2 dBc/Hz
   * - ss_cold, 1.6 V
     - 14
     - 0.799 V
     - −173.4 dBc/Hz
     - −152.1 dBc/Hz
     - −152.0 dBc/Hz
   * - ff_hot, 1.98 V
     - 9
     - 0.773 V
     - −169.6 dBc/Hz
     - −148.6 dBc/Hz
     - −148.6 dBc/Hz

The slicer sets the floor, about 21 dB above the gate's part. At 16 MHz its own input noise, from
a short ``.noise`` deck of the slicer alone (a hand run, not part of CI), is 24.1, 19.6 and
28.8 nV/√Hz at tt, ss_cold and ff_hot, against 25.5, 22.3 and 28.9 nV/√Hz for the slicer of 90 µA
that it replaced, whose floor in the CI run of commit 9455690 was −149.4, −150.5 and −148.2 dBc/Hz.
The estimate takes both densities at 16 MHz and leaves out the
slicer's wideband noise that the crossing folds down, so the real floor can be higher.

Choosing dwell
--------------

Each step of the walk must last at least four envelope time constants of the crystal, 4·2Lm/Rm,
so that the amplitude has settled before ``above`` is sampled. A shorter dwell makes the walk
overshoot by several codes. For a 16 MHz crystal of Cm = 7 fF, Lm = 1/(ω²Cm) = 14.1 mH, and with
Rm = 80 Ω one step must last 4·2·14.1 mH/80 Ω = 1.4 ms. At a 1 MHz search clock that is 1414
clocks, so we choose dwell 4096 (``dwell = 3``), and 512 would be too short. At 2 MHz, dwell 4096
lasts 2.05 ms. The walk from code 31 to a code near 10 then takes about 22 dwells, about 90 ms at
1 MHz. Take Rm at its lowest in the crystal's data, where 2Lm/Rm is longest. A crystal of the
same Cm with Rm = 20 Ω, which needs the fine range, has 2Lm/Rm = 1.41 ms, so a step must last
5.6 ms. Dwell 4096 then needs a search clock of 0.72 MHz or less, for example 0.5 MHz (8.2 ms).

The benches use a time-scaled crystal of Q = 100, whose 2Lm/Rm is 2.1 µs, so dwell 8 (``dwell =
0``) at 1 MHz, 8 µs, gives each step about four time constants there. Dwell 8 is only meant for
that stand-in.

Status outputs
--------------

``done`` rises when the walk ends, on the same search clock edge as the last code change. That is
one step above the first code at which ``above`` read low, or fine code 1 if ``above`` is still
high there (a crystal of very low Rm). After ``done`` the search keeps watching ``above`` (see
"Monitor" under "Modes"), and ``done`` falls only when the crystal has stopped.

``weak_crystal`` rises when ``above`` has not been seen high within 16384 search clocks of reset
or of a restart by the monitor (16.4 ms at 1 MHz). The code then stays at 31 and ``done`` is low.
It reports a missing, shorted or too lossy crystal, and the clock must not be used. Only a new
rst_n clears it.

When the clock is ready
-----------------------

clk_out may be used as the system clock once ``done`` is high and ``weak_crystal`` is low. The
last step raises the tail by one code, and the amplitude then settles within about one dwell,
which is four envelope time constants when dwell is chosen as in "Choosing dwell". The figures of the
electrical characteristics are measured from 10 µs after ``done`` in the Q = 100 bench. Logic that
only needs a running clock of the right frequency, and tolerates a duty between 45 and 55%, can
start earlier, as the walk below shows. With ``weak_crystal`` high the clock must not be used.

Before ``done``, clk_out already runs at the crystal's frequency. The search never stops the
amplifier, and each step changes the tail by one code, so the amplitude moves by a few percent at a
time and the slicer keeps squaring it. In the tt run named below, clk_out ran steadily from 18.1 µs
after the supply ramp began (en and rst_n rise at 2 µs), its duty stayed inside 45 to 55% from
21.1 µs on, and ``done`` rose at 206.5 µs, when the code stepped back up to 10 after 22 steps
down. The monitor's first sample, one dwell later, stepped it to 11, because code 10 sits inside
the detector's hysteresis (see "Monitor" under "Modes").

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - clk_out, tt, Q = 100 bench
     - Frequency
     - Duty
   * - mean of each step while the code went from 30 down to 9
     - 15.952 to 15.956 MHz
     - 47.7 to 50.4%
   * - every whole cycle from 21.1 µs until ``done``
     - periods of 59.6 to 64.0 ns while the code steps
     - 45.0 to 52.5%
   * - after ``done`` (the osc bench's figures)
     - 15.955 MHz
     - 49.8%

No code step dropped or added a pulse. The spread of single cycles is mostly the 2 ns time step of
the transient: in a hand run of the same bench with the previous slicer (``signoff sim
signoff/cauxo.toml osc --corner tt --at vdd=1.8 --samples 0``), the crossings of xin − xout gave
periods of 62.49 to 62.69 ns over the walk. The step at code 31 is left out of the first row
because it holds the start-up, where the duty rises from about 10% as the swing grows.

These figures come from the tt osc run (1.8 V) of the CI run named under "Electrical
characteristics", measured with ``python3 benches/clock_ready.py --raw
build/signoff/cauxo/spec/osc/tt/osc.raw --vdd 1.8``, which prints the clock of every step as a
table.

Modes
-----

The macro has four modes, set by en and bypass, and the search adds a warm start and a monitor to
its calibration. The integrator ties the search's rst_n low whenever en is low, so that leaving
a power-down always starts a new calibration.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - en
     - bypass
     - Mode
   * - 0
     - either
     - power-down: every mirror cut, clk_out and ``above`` low, vdd draws leakage only
   * - 1
     - 0
     - oscillator: calibration from reset, then the monitor
   * - 1
     - 1
     - bypass: the core is off (the search holds code 0), the detector is off, and the slicer
       squares an external clock on xin

Power-down
  With en low the bias cell cuts iref, idet and islc. The current into the ibias pin still flows
  to vss through the input diode, not from vdd. Every node that drives a gate in the slicer and in
  the detector's decision stage is pulled to a rail, so no inverter sits at mid-supply, and clk_out
  and ``above`` are held low. The macro's standby current, the row standby_current, was
  0.023, 0.011 and 0.586 µA at tt, ss_cold and ff_hot, taken from a transient 5 to 10 µs after the supply ramp
  with en low. At ff_hot almost all of it is the off current of the core's lvt mirror still
  charging xout, and it keeps falling after the window. The search's own standby power is its
  leakage, 3401.8 nW at ff_100C_1v95 from OpenSTA on the routed netlist (about 1.7 µA at
  1.95 V), and 62.8 nW of clock power with en low against 6768.6 nW with en high, both at
  a 2 MHz search clock. After en rises the bias outputs settle within about 50 ns, and the
  calibration runs as from reset.

Bypass
  With en high, bypass high and rst_n released, the search holds code 0 and fine 0, which leaves
  the amplifier without tail current, and the bias cell cuts iref and idet. xout is switched to
  vcm and xin is re-centred on vcm through about 65 kΩ, so the slicer compares xin with vcm. An
  AC-coupled clock then needs no DC level of its own, and a DC-coupled square needs no settling.
  ``done`` rises 128 search clocks after reset (64 µs at 2 MHz), which covers the settling of an
  AC-coupled clock from a power-down. The monitor and weak_crystal are off in bypass.

  Accepted inputs are a square of full vdd swing with edges of 1 ns or less, DC coupled, and a sine
  of at least 0.17 V peak at xin, AC coupled through 100 pF or less. A DC-coupled sine must be
  centred within about 0.1 V of vcm. The source must drive the 13.5 pF on xin and, for a
  DC-coupled square, the re-centring resistor. The rows, from the CI run:

  .. list-table::
     :header-rows: 1
     :widths: 40 15 15 15 15

     * - Row
       - tt
       - ss_cold
       - ff_hot
       - Limit
     * - bypass_duty, square through 50 Ω (%)
       - 52.8
       - 51.4
       - 54.3
       - 45 to 55
     * - bypass_duty, 0.2 V sine through 50 Ω and 100 pF (%)
       - 50.3
       - 50.9
       - 49.4
       - 45 to 55
     * - bypass_current, square and sine (µA)
       - 29.6 and 31.4
       -
       -
       - ≤ 40
     * - bypass_settle, from power-down with the sine, Rf at −40 C (µs)
       -
       - 43.8
       -
       - ≤ 64

Warm start
  With warm high at reset and the code of the last calibration on start_code and start_fine, the
  search holds code 31 until the first ``above``, then jumps to one code above the start code and
  walks from there. A crystal that has not changed ends three dwells later (one above the start
  code, the start code, one below it, then back up), against about 22 dwells from code 31. If the
  first sample after the jump is low, the crystal needs more current than before: the code steps
  up one a dwell, from fine 31 on into coarse 8, and the first high sample sets ``done``. A start
  code that a cold walk can never end on (coarse below 8, fine 0, fine above 29) starts a cold
  walk. Store the code as it is when ``done`` rises. The warm osc run at tt, started from code 10,
  the code at ``done`` of the cold run, raised ``done`` after 3 dwells at code 10, and the
  monitor's first sample stepped it to 11 as in the cold run, 382.9 mV (rows warm_dwells and
  warm_amplitude). Started from 11, the code after that step, the same run took 4 dwells
  (the CI run of commit 753615f), because the walk passes 10 with ``above`` still high.

Monitor
  After ``done`` the search samples ``above`` at the end of every dwell. A walk ends on a low
  reading, so at the found code ``above`` must first rise through the detector's hysteresis
  (4.5 mV of amplitude). When the found code leaves the amplitude inside it, the first sample after
  ``done`` is low, and the code steps up once more, which a step always clears. The amplitude
  therefore ends below the trip plus one step plus the hysteresis. After that first sample, two
  low samples in a row
  restart the walk at code 31, with the found code as a warm start. ``done`` stays high through the
  restart while the crystal still oscillates, because clk_out stays usable. If ``above`` has not
  come back within 1024 search clocks of the restart, ``done`` falls, and weak_crystal rises at
  16384 clocks. A dip of ``above`` for one dwell does not restart the walk. In the model, with the
  full-Q crystal at dwell 4096 and 1 MHz, a crystal whose Rm rises from 80 to 120 Ω just after
  calibration ends back in the window at every corner, 25 to 37 ms later (doc/model.rst).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Sequence
     - Timing in search clocks
   * - cold calibration
     - code 31 until ``above`` (start-up), then one dwell a step, about 22 dwells
   * - warm calibration, crystal unchanged
     - start-up, then 3 dwells
   * - bypass
     - ``done`` 128 clocks after rst_n rises
   * - monitor restart
     - after 2 low samples, 2 dwells; ``done`` falls 1024 clocks after the restart if ``above``
       stays low
   * - no crystal or a stopped one
     - weak_crystal 16384 clocks after reset or after the restart

Crystal selection
-----------------

The negative resistance at code 31 falls with the crystal's C0. The table gives −Re Z at 16 MHz
at code 31 against C0 at the worst point of rneg_full (ss, high R and MIM, 85 C, 1.6 V) and at tt
(1.8 V, 27 C), with every block extracted, and the largest Rm that keeps a margin of five at the
worst point. It comes from ``make crystal``, which sweeps the rneg bench's ``c0_pf`` (run by hand
on commit 753615f, whose circuits are those of the CI run's commit a67f5f1).

====== ============================ ===================== =====================
C0     -Re Z, worst point (Ohm)      -Re Z, tt (Ohm)       Largest Rm (Ohm)
====== ============================ ===================== =====================
1 pF   761.0                        1028.3                152
2 pF   601.4                        783.2                 120
3 pF   484.1                        609.5                 97
4 pF   396.2                        484.5                 79
5 pF   329.4                        392.6                 66
6 pF   277.5                        323.7                 56
7 pF   236.7                        270.9                 47
====== ============================ ===================== =====================

The drive level of the crystal is Rm times the mean square of its motional current. At a given
swing that current is set by the load network, not by Cm, so the Q = 100 bench gives the drive
of a full-Q crystal of the same Rm. The osc runs at the three corners of the CI run named under
"Electrical characteristics" gave 21.7 to 29.9 µW after calibration and 68.1 to 78.2 µW at
code 31 over the last microsecond before the walk's first step, with Rm = 80 Ω. These figures hold
at those corners only. At code 31 the tail is fixed, but the swing, and with it the drive, grows
with the supply, and of the three corners only ff_hot is at 1.98 V, where fast, hot transistors
give the least drive. At 1.98 V with typical or slow transistors the drive at code 31 is above
78.2 µW, a point that no run of the project has measured. Every calibration starts at code 31, so
a crystal's maximum drive level must exceed the drive at code 31 at 1.98 V.

Macro and views
---------------

The macro is 240.08 × 215.30 µm (51,689 µm², the area row of signoff/ip.toml in the CI run named
under "Electrical characteristics"), every block drawn in Magic from the kit's device generators
with straight tracks (layout/). The block areas below come from the block configurations of the
same run, and the pin places from its LEF. The load's 16 MIM units run along the top, C1 and C2
interleaved in two rows with Rf between them. Below them sit, from the left, the detector, the
core, and the bias cell under the slicer, each with a wiring channel beside it. The supply rails
and the tracks between blocks run in a channel along the bottom edge. xin comes down the left
edge on met4 to the detector and along a channel under the load to the core and the slicer, and
xout comes down the right edge to the slicer and along the same channel to the core. The digital
lines stay in the channels, at least 4 µm from xin and with the vss strap of the load between.
The MIMs of the core and the detector cover their own devices. An integrator should keep other
wiring off met4 and met5 above the macro's MIMs and off the crystal pins' edges.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - Block
     - Size (µm)
     - Area (µm²)
     - Drawn as
   * - cauxo_load
     - 234.08 × 65.20
     - 15,262
     - 16 MIM units of 27.4 µm, C1 and C2 alternating; Rf as four segments with a dummy at each end
   * - cauxo_det
     - 93.45 × 106.09
     - 9,914
     - pair interdigitated with dummies, unit NMOS and PMOS arrays on one centroid, nine MIM pieces over them
   * - cauxo_core
     - 47.50 × 133.41
     - 6,337
     - pair and mirror ABBA with dummies, 8 × 8 DAC array, vcm MIM on top
   * - cauxo_slicer
     - 30.34 × 31.50
     - 967
     - pair ABBA by fingers, PMOS mirrors in one mirrored row, all with dummies
   * - cauxo_bias
     - 35.06 × 33.64
     - 1,192
     - NMOS and PMOS units in one row each between dummies

Pins, as the LEF gives them (µm from the macro's lower left corner):

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Layer
     - Edge
     - Place
   * - xin
     - met4
     - left
     - y 53.4 to 185.3, 2 µm wide
   * - xout
     - met4
     - right
     - y 64.4 to 182.1, 2 µm wide
   * - bypass, en, vref, above, vcm
     - met2
     - bottom
     - x 6.9, 7.8, 8.7, 9.6 and 10.5, 0.4 µm wide
   * - vdd, vss
     - met2
     - bottom
     - x 20 to 22 and 24 to 26
   * - fine, d0 to d4
     - met2
     - bottom
     - x 127.245, 131.645, 136.045, 140.445, 144.845 and 149.245, 0.34 µm wide
   * - ibias
     - met2
     - bottom
     - x 170.3, 0.4 µm wide
   * - clk_out
     - met2
     - bottom
     - x 211.55, 0.4 µm wide

An integrator takes these views:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - GDS and LEF of the macro
     - build/gds/cauxo.gds and cauxo.lef, written by ``make layout``. The LEF is an abstract with
       the pins above and the rest of the macro as obstruction
   * - Extracted netlist
     - build/gds/cauxo.pex.spice, the whole macro flat with wiring capacitance, in the port
       order of cells/cauxo.spice; each block's own beside it
   * - Schematic
     - cells/cauxo.spice and the five block files
   * - Behavioural model
     - model/cauxo.sv, for the system's simulation (below)
   * - Search
     - rtl/cauxo_search.sv, and the gate netlist that ``make digital`` writes through the stock
       flow

The behavioural model follows the gate amplitude with the envelope model's equation, from the tt
fit of the block runs (model/cauxo_fit.svh, written by ``make macro-model``). It starts from the
crystal's thermal motion when en rises, raises ``above`` past the detector's trip with its
hysteresis, and runs ``clk_out`` at 16 MHz once the amplitude passes 50 mV. In power-down both
outputs are low, and in bypass ``clk_out`` follows a logic clock on xin. Its parameters are the
crystal's Rm and Lm (80 Ω and 14.13 mH by default, the full-Q crystal), and it holds for
C0 = 3 pF. It is not for
synthesis, and it has no corner, mismatch or supply dependence.

Curves
------

.. figure:: plots/osc_tt.png

   Start-up and calibration at tt on transistors (every block extracted, Q = 100 crystal, dwell 8
   at 1 MHz): the gate voltage with its envelope, and the code of the search. Drawn by
   benches/osc_plot.py from the tt osc run of the CI run named under "Electrical
   characteristics". ``make plots`` draws it again from a fresh run.

.. figure:: plots/rneg_code.png

   −Re Z at 16 MHz against code, coarse and fine, at tt, ss_cold and ff_hot, all at 1.6 V, every
   block extracted. Made by the runs of ``make rneg-curve`` (by hand, on commit a67f5f1), which
   sweeps the rneg bench's ``code`` and ``fine`` parameters through ``signoff sim --at`` at each
   corner's temperature and draws the plot with benches/rneg_plot.py. One point (ss_cold code 28,
   circled) first settled at a false operating point and was solved again with a 1 GΩ shunt, as
   the bench does.

.. figure:: plots/cauxo_layout.png

   The whole macro, 240.08 × 215.30 µm (``make macro-plot``): the load's MIM bank along the top
   with Rf between its rows, the detector on the left, the core in the middle, and the slicer
   above the bias cell on the right, with the bottom channel and the pins along the lower edge.

.. figure:: plots/core_layout.png

   The drawn core, 47.5 × 133.4 µm (``make core-plot``): the vcm MIM at the top, the pair and
   mirror below it, the DAC's 8 × 8 array of unit sources and, at the bottom, its switch bank.

.. figure:: plots/model_startup.png

   Start-up and calibration of the model with the crystal at full Q (Rm 80 Ω, Cm 7 fF, C0 3 pF,
   dwell 4096 at 1 MHz) at the three corners, from the fits of ``make model`` (doc/model.rst names
   its run).

.. figure:: plots/model_amplitude_rm.png

   Calibrated amplitude of the model against the crystal's Rm (Cm 7 fF, dwell 4096 at 1 MHz) at
   the three corners, from the same fits. The window of 300 to 450 mV holds from 10 to 80 Ω.
