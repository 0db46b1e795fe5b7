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
     - low resets the search to code 31; each rising edge starts a new calibration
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
     - the walk has ended and the code is final
   * - weak_crystal
     - out
     - ``above`` never rose within 16384 search clocks of reset (``weak`` in the benches)

Every bench drives d0 to d4 and fine through sky130_fd_sc_hd__buf_1 cells and reads ``above`` and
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
     - 16 MHz, Rm up to 80 Ω, C0 3 pF; below about 60 Ω the fine range holds the window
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
signoff/cauxo.limits.toml and signoff/core.limits.toml, and the project's own rows in
signoff/cauxo.toml. Min and max are taken over every corner, supply, temperature and sample that
the row runs at, and typical is tt. Every figure comes from one clean-clone CI run (``.ci/run`` on
commit 9455690, which ran ``signoff run signoff/core.toml`` and ``signoff run signoff/cauxo.toml``,
both ending SIGNOFF PASS). "Extracted" means that the core was simulated from its Magic extraction
and every other block from its schematic. "Model" figures come from the envelope model fitted from
block runs at the same corner, and "flow" figures from the routed search and OpenSTA.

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
     - 496.4
     -
     - 767.7
     - Ω
     - ≥ 400
     - extracted
   * - rneg_cal
     - −Re Z at the found code, 1.6 V, 3 corners
     - 241.6
     - 273.4
     - 300.2
     - Ω
     - ≥ 160
     - extracted
   * - rneg_cal_mc
     - as rneg_cal, 10 samples at tt
     - 257.1
     -
     - 273.2
     - Ω
     - ≥ 160
     - extracted
   * - amplitude
     - gate peak after calibration, 3 corners at their own supply and at 1.6 V
     - 358.6
     - 365.0
     - 374.9
     - mV
     - 300 to 450
     - extracted
   * - amplitude_mc
     - as amplitude, 10 samples at tt, 1.6 V
     - 352.2
     -
     - 373.6
     - mV
     - 300 to 450
     - extracted
   * - amplitude_low_esr (own)
     - as amplitude with a 20 Ω crystal, ff_hot (fine code 9)
     - 377.6
     -
     - 377.6
     - mV
     - 300 to 450
     - extracted
   * - duty
     - clk_out duty cycle, 3 corners
     - 49.56
     - 49.63
     - 50.41
     - %
     - 45 to 55
     - extracted
   * - duty_mc (own)
     - slicer alone at the calibrated swing, 30 samples at ff_hot
     - 48.52
     -
     - 50.76
     - %
     - 45 to 55
     - schematic
   * - supply
     - IP current after calibration, tt
     -
     - 209.0
     -
     - µA
     - ≤ 500
     - extracted
   * - function_typ
     - clk_out frequency after calibration, tt
     -
     - 15.965
     -
     - MHz
     - 15.84 to 16.16
     - extracted
   * - function
     - as function_typ, 3 corners
     - 15.906
     - 15.965
     - 16.030
     - MHz
     - 15.84 to 16.16
     - extracted
   * - startup
     - supply ramp to 300 mV of gate amplitude, Q = 100 crystal
     - 11.4
     - 17.5
     - 26.4
     - µs
     - ≤ 100
     - extracted
   * - stability
     - envelope variation after calibration, peak to peak
     - 0.036
     - 0.069
     - 0.088
     - %
     - ≤ 5
     - extracted
   * - pn_floor (stretch)
     - phase-noise floor of the clock, an estimate from ``.noise`` (see below)
     - −150.5
     - −149.4
     - −148.2
     - dBc/Hz
     - ≤ −140
     - extracted
   * - det_error (reported)
     - detector trip minus (vref − vcm), untrimmed, 3 corners
     - −4.19
     - −1.46
     - +1.15
     - mV
     - none
     - schematic
   * - cmp_offset (reported)
     - spread of the trip as 3σ about the mean, 16 samples at tt
     - −9.4
     -
     - +7.8
     - mV
     - none
     - schematic
   * - det_chatter (own)
     - ``above`` edges within one 8 µs dwell, 5 mV either side of the trip, 3 corners
     - 0
     - 0
     - 0
     - edges
     - 0
     - schematic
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
     - 0.39
     - 0.39
     - 3.67
     - %
     - ≤ 10
     - model
   * - model_startup (stretch)
     - model start-up to 90% of final amplitude, full-Q crystal (Rm 80 Ω, Cm 7 fF), 3 corners
     - 0.721
     - 0.791
     - 0.894
     - ms
     - ≤ 2
     - model
   * - model_window (own)
     - model amplitude after calibration, full-Q crystal, Rm 20 to 80 Ω, dwell 4096 at 1 MHz, 3 corners
     - 340.0
     -
     - 380.6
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
     - 9.393
     -
     - ns
     - ≥ 0
     - flow
   * - hold_slow
     - hold slack at ss_100C_1v60, 5% derate
     -
     - 0.654
     -
     - ns
     - ≥ 0
     - flow
   * - setup_fast
     - setup slack at ff_n40C_1v95, 5% derate, 16 MHz
     -
     - 9.808
     -
     - ns
     - ≥ 0
     - flow
   * - hold_fast
     - hold slack at ff_n40C_1v95, 5% derate
     -
     - 0.168
     -
     - ns
     - ≥ 0
     - flow
   * - rneg_full (core)
     - as rneg_full, signoff/core.toml
     - 496.4
     -
     - 767.7
     - Ω
     - ≥ 400
     - extracted
   * - area (stretch)
     - area of the drawn core, 47.5 × 133.4 µm
     -
     - 6337.0
     -
     - µm²
     - none
     - layout

signoff prints "schematic" as the netlist of every row of signoff/cauxo.toml, while its notes list
only the blocks other than the core as simulated from their SPICE netlists. The core was simulated
from its extraction in every bench, so the table says extracted.

Phase-noise floor
-----------------

ngspice has no periodic noise analysis, so the floor is an estimate from ``.noise`` at the
operating point after the walk, with the found code held and the crystal's motional arm opened.
It adds two parts in power. The gate's part is the noise density of xin over the gate amplitude
squared, and holds Rf's thermal noise from a linear resistor of Rf's value (the kit's poly resistor
is noiseless in ngspice). The slicer's part is the slicer's own input-referred noise density
against the slope of xin − xout at the crossing, 2π·f·(A_xin + A_xout), in the same form. The osc
bench prints both parts as pn_xin_dbc and pn_slicer_dbc beside pn_floor_dbc.

The osc runs of the CI run named above, at each corner's own supply, extracted, gave:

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
     - 10
     - 0.743 V
     - −170.9 dBc/Hz
     - −149.4 dBc/Hz
     - −149.4 dBc/Hz
   * - ss_cold, 1.6 V
     - 13
     - 0.754 V
     - −173.0 dBc/Hz
     - −150.6 dBc/Hz
     - −150.5 dBc/Hz
   * - ff_hot, 1.98 V
     - 8
     - 0.728 V
     - −169.1 dBc/Hz
     - −148.2 dBc/Hz
     - −148.2 dBc/Hz

The slicer sets the floor, about 21 dB above the gate's part. At tt its own input noise is
25.2 nV/√Hz, and a slicer alone at the same bias, driven by a differential source, gives the same
figure (a hand run, not part of CI). The estimate takes both densities at 16 MHz and leaves out the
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
high there (a crystal of very low Rm). ``done`` stays high until the next reset, and the code no
longer changes.

``weak_crystal`` rises when ``above`` has not been seen high within 16384 search clocks of reset
(16.4 ms at 1 MHz). The code then stays at 31 and ``done`` stays low. It reports a missing,
shorted or too lossy crystal, and the clock must not be used.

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
time and the slicer keeps squaring it. In the tt run named below, clk_out ran steadily from 17.0 µs
after the supply ramp began, its duty stayed inside 45 to 55% from 19.6 µs on, and ``done`` rose
at 204.5 µs, when the code stepped back up to 10 after 22 steps down.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - clk_out, tt, Q = 100 bench
     - Frequency
     - Duty
   * - mean of each step while the code went from 30 down to 9
     - 15.962 to 15.967 MHz
     - 47.8 to 51.3%
   * - every whole cycle from 19.6 µs until ``done``
     - periods of 61.0 to 64.5 ns while the code steps
     - 45.1 to 53.4%
   * - after ``done`` (the osc bench's figures)
     - 15.965 MHz
     - 49.6%

No code step dropped or added a pulse. The spread of single cycles is mostly the 2 ns time step of
the transient: in a hand run of the same bench before CI (``signoff sim signoff/cauxo.toml osc
--corner tt --at vdd=1.8 --samples 0``), the crossings of xin − xout gave periods of 62.49 to
62.69 ns over the walk. The step at code 31 is left out of the first row because it holds the
start-up, where the duty rises from 20% as the swing grows.

These figures come from the tt osc run (1.8 V) of the CI run named under "Electrical
characteristics", measured with ``python3 benches/clock_ready.py --raw
build/signoff/cauxo/spec/osc/tt/osc.raw --vdd 1.8``, which prints the clock of every step as a
table.

Curves
------

.. figure:: plots/osc_tt.png

   Start-up and calibration at tt on transistors (extracted core, Q = 100 crystal, dwell 8 at
   1 MHz): the gate voltage with its envelope, and the code of the search. Drawn by
   benches/osc_plot.py from the tt osc run of the CI run named under "Electrical
   characteristics". ``make plots`` draws it again from a fresh run.

.. figure:: plots/rneg_code.png

   −Re Z of core and load at 16 MHz against code, coarse and fine, at tt, ss_cold and ff_hot, all
   at 1.6 V, extracted core. Made by the runs of ``make rneg-curve``, which sweeps
   the rneg bench's ``code`` and ``fine`` parameters through ``signoff sim --at`` at each corner's
   temperature and draws the plot with benches/rneg_plot.py. Two points (ff_hot code 20 and
   ss_cold code 25, circled) first settled at a false operating point and were solved again with a
   1 GΩ shunt, as the bench does.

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
