Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and
again later from a reading of the plan and the specification. Each finding below is a failing case
they worked by hand. The table keeps what we changed and which run or test now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a stiff hold node the xin device of the detector conducts only near crests, so an
       unfiltered comparison gives ``above`` as a 16 MHz pulse train and the once-a-dwell sample
       almost never sees 20 highs in a row. The walk stalls near code 31.
     - blocks amplitude
     - The vref-side current is compared on a node filtered near 200 kHz, with hysteresis.
     - det bench figure ``edges_near_trip`` (own row ``det_chatter``, must be 0); amplitude rows
   * - R2
     - Compared at an equal split, the trip sits 68 to 96 mV above vref − vcm, so every corner
       ends at 0.45 to 0.50 V.
     - blocks amplitude
     - The comparator trips when the vref side carries 7/8 of the tail, with the pair in weak
       inversion.
     - ``det_error`` at every corner; amplitude, amplitude_mc
   * - R3
     - A full-Q crystal starts in about 1 ms. A 16-dwell timeout at dwell 8 expires first, and
       short dwells overshoot the walk.
     - blocks the IP with a real crystal
     - The timeout is a fixed 16384 search clocks, dwell is 8 to 4096 clocks, and the osc bench's
       dwell 8 is a time-scaled stand-in for its Q = 100 crystal.
     - logic bench cases with slow plants (dwell 64, 512, 4096) and with no crystal; the model's
       full-Q calibration at dwell 4096 (doc/model.rst), done after 83 to 103 ms
   * - R4
     - At ss with MIM high each node carries about 15 pF, K falls to 2.25·10⁵ Ω/S and 400 Ω needs
       1.85 mS, leaving almost no margin before extraction.
     - blocks rneg_full extracted
     - The pair is sized for gm ≥ 2.2 mS at ss, 85 C, 1.6 V (W/L = 400 in lvt, 2.9 mS measured by
       ``.op``).
     - rneg_full at every corner; on the extracted core once it is drawn
   * - R5
     - The osc deck ran ``.ac`` with the motional arm across the pins, so 154 Ω of network read as
       10.7 kΩ and rneg_cal could never fail.
     - misleads two binding rows
     - Before ``.ac`` the deck opens the arm (Rm to 1 TΩ) and prints ``rm_ac_ohm``.
     - osc bench; rneg_cal, rneg_cal_mc
   * - R6
     - At ff_hot the calibrated code is 8 or 9 and a step is 13 to 17%, so a threshold at the top of
       its band ends above 0.45 V.
     - may miss amplitude
     - vref − vcm = 0.345 V with ±20 mV systematic and ±15 mV 3σ error allowed.
     - amplitude, amplitude_mc
   * - R7
     - The Rf loop makes xin's mean vcm plus the core's offset, which moves the threshold one for
       one, and no row read the amplitude under mismatch.
     - misleads amplitude
     - Row amplitude_mc, 10 samples at tt and 1.6 V. The detector input is AC coupled and
       re-centred on vcm, so neither the core's offset nor its large-signal shift of the mean of
       xin reaches the trip.
     - amplitude_mc; amplitude at every corner
   * - R8
     - A model Rneg = K·I1/A without the output conductance and Rf settles 9 to 13% high.
     - blocks model_amplitude
     - Rloss(code) is fitted from ``.ac`` of core and load at the corner. A loss held fixed at
       large amplitude still left the model's walk three to seven codes high, so the loss scales
       with the describing-function transconductance (doc/model.rst).
     - model_amplitude, 0.4 to 3.7 % in CI, with the transistors' own codes
   * - R9
     - The standard pfet_01v8 mirror at ss, −40 C leaves M1's drain at 0.25 to 0.34 V and drives
       M1 into triode.
     - blocks rneg_full
     - M3 and M4 are pfet_01v8_lvt with L = 0.5 µm. The detector has current-source loads.
     - rneg_full at ss_cold, −40 C, 1.6 V (595 Ω in the first hand run)
   * - R10
     - With a low-ESR crystal one step is too large, and below about 9 Ω ``done`` never rose.
     - misleads amplitude
     - ``done`` is set at code 1 with ``above`` high. The fine range (S1) now covers low-ESR
       crystals.
     - logic bench cases "done at fine code 1" and "needs the fine range"
   * - R11
     - 22 osc runs of 6.5 minutes are three rounds on 8 cores, so CI came to 34 minutes.
     - costs CI time
     - Mismatch rows take 10 samples, planted circuit faults aim at rneg and det, and the osc
       transient was cut to about 4.5 CPU-minutes (merged DAC groups, ``xtrtol``).
     - CI wall time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a 20 Ω crystal at ff_hot each 10 µA code adds about 160 mV, so the walk ends at code 3
       with 477 mV, above the 450 mV limit.
     - misses amplitude for low-ESR crystals
     - A fine range: the search sets ``fine`` when ``above`` is still high at coarse code 7 and goes
       on at fine code 28. Three more reference units switch in and every DAC unit carries
       2.5 µA.
     - logic bench case "needs the fine range"; the transistor run with a 20 Ω crystal is listed
       in signoff/pending
   * - S2
     - The model bench ran the transistors at the model's own code, which hides a wrong
       calibration (model 374 mV against 337 mV in the circuit).
     - hides a missed model_amplitude
     - The transistor circuit must find its own code with its search and detector, and its
       calibrated amplitude is compared with the model's at the same corner. The shift of the mean
       of xin that the case assumes was real and larger (−50 to +74 mV on the first corner run),
       and the AC-coupled detector input now removes it from the trip.
     - model_amplitude: the model bench runs the osc deck and lets the circuit find its own code
   * - S3
     - A fallback walk in the control script would take the RTL out of the whole-circuit run, so a
       reversed code bus or an inverted ``above`` could ship.
     - hides a logic fault
     - The d_cosim search always runs in the transient. After the walk the code lines are held by
       sources behind 1 TΩ that swap with the bridge links, and ``.op``, ``.ac`` and ``.noise`` run in
       the same process.
     - osc bench at every corner

Review of the whole circuit
---------------------------

The landed circuit was read again cell by cell and bench by bench, with its tt waveforms and the
blocks' short benches at crossings that the corner table does not hold. Every built row was met.
These are the faults that the reading and the runs showed, and what we did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Duty rose with supply and temperature, from 50.1% at ss_cold to 53.5% at ff_hot and 54.0%
       with ff transistors, high MIM, 1.98 V and 85 C, and mismatch moved it by about a point. No
       row read duty under mismatch.
     - may miss duty
     - The slicer's single mirror output balanced at its diode's level, about 0.5 V above the
       trip of the inverter behind it. An ideal comparator on the same xin and xout gave 50.0 to
       50.2%, so the waveforms were not the cause. The output stage is now symmetric: copies of
       both sides' currents push and pull the output, which balances near mid-supply. The clock
       now reads 49.5 to 50.0% at tt, ss_cold, ff_hot and that crossing.
     - duty at every corner; own row ``duty_mc`` (slicer bench, 30 samples at ff_hot); the
       crossings record
   * - L2
     - The rneg bench, on which rneg_full is signed off extracted, loaded xin and xout with
       neither the detector's input network nor the slicer's gates.
     - misleads rneg_full by about 1%
     - The bench instantiates the detector (vref through 10 kΩ, ``above`` into a buffer) and the
       slicer (clock into a buffer), biased from cauxo_bias as in the oscillator. At ss_cold,
       85 C, 1.6 V rneg_full went from 504.6 to 500.6 Ω.
     - rneg_full in signoff/cauxo.toml and signoff/core.toml
   * - L3
     - The body of res_xhigh_po is a behavioural resistor in ngspice, with no thermal noise and no
       temperature coefficient, so pn_floor left Rf out and no run had Rf, RB or RL at their
       −40 C or 85 C values.
     - misleads pn_floor and the corners of three resistors
     - The osc bench injects the thermal noise of a linear resistor of Rf's value across xin and
       xout in the ``.noise`` run. It moved the estimate by about 0.01 dB. The crossings ran the
       three resistors at their temperature ends from scaled copies of the cells.
     - pn_floor; the crossings record
   * - L4
     - No bench instantiated cells/cauxo.spice, so the top level that an integrator takes was
       simulated nowhere.
     - hides a wiring fault of the deliverable
     - The osc benches and the no-crystal run instantiate the IP through cells/cauxo.spice.
     - every osc row; ``make weak``
   * - L5
     - The pn_floor estimate was the noise of xin over its amplitude. The clock's floor also
       holds the slicer's own input noise against the slope of xin − xout at the crossing, which
       the estimate left out.
     - misleads the stretch row
     - After the walk the osc bench runs ``.noise`` at xin, across xin and xout, and at the
       slicer's first-stage output nout, where the pair's currents meet through the mirrors. nout's
       noise referred back through the gain from xin − xout, less the noise of xin − xout, is the
       slicer's own input noise, 25.2 nV/√Hz at tt. A slicer alone at the same bias, driven by a
       differential source, gave the same 25.2 nV/√Hz. Against the slope 2π·f·(A_xin + A_xout)
       it gives −149.4 dBc/Hz, which is added in power to the gate's −170.9 dBc/Hz, so pn_floor
       went from −170.9 to −149.4 dBc/Hz at tt and is still labelled an estimate. The bench
       prints both parts as pn_xin_dbc and pn_slicer_dbc.
     - pn_floor; ``signoff sim signoff/cauxo.toml osc --corner tt --at vdd=1.8 --samples 0``
       on the redrawn core; the datasheet
   * - L6
     - On a clean clone with an empty HOME, ``make tb`` ran its simulation and then stopped for want
       of matplotlib, and ``make check`` needed pytest and scipy, which only .ci/run installed.
       ``make tb`` also rewrote a committed plot.
     - blocks a new user
     - tools/setup.sh installs make and patch where missing and the Python packages into
       build/venv. ``make tb``, ``make test`` and ``make check`` run it, .ci/run shares it, and the
       Makefile puts build/venv first on the PATH. ``make tb`` writes its plot to build/tb, and
       ``make plots`` refreshes doc/plots/osc_tt.png.
     - ``make tb`` and ``make test`` on a clean clone with an empty HOME

Review of the drawn core
------------------------

Before the core was drawn, the plan for the layout and the model was read against the landed
project and the sign-off rules, and each finding below is a case the first plan would have walked
into.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Once cauxo_core has its layout, every bench simulates the extraction, so a circuit fault
       planted in cells/cauxo_core.spice alone no longer moves any figure.
     - breaks the faults check
     - The fault ``fine_reference_always_on`` patches both views of the core (the schematic and
       the switch bank's table in layout/dac.tcl) and is rebuilt with ``make layout``. In a copy it
       took rneg_full to 154.8 Ω at ss_cold, 85 C, 1.6 V, and LVS still matched.
     - the faults check of signoff/cauxo.toml (rneg_full)
   * - C2
     - A DAC bit written as one wide switch and one wide source does not match 2^k drawn units
       with their own mid nodes, dummies with an inner node are compared as devices, and a
       44.7 µm MIM is beyond the generator's 30 µm.
     - core.toml cannot pass LVS
     - The DAC is written as 35 unit instances of cauxo_core_unit and its switches as drawn,
       every dummy has all its terminals on vss or vdd, and the vcm MIM is drawn and written as
       five pieces (four of 20.45 µm and one of 12.4 × 26.4 µm). The first drawing kept a switch
       in every unit, which matched too. The switches later moved to a bank under the array, one
       group a switch, so that each group's units share one drain net.
     - lvs in signoff/core.toml
   * - C3
     - A layout fault with no build keeps the clean GDS, one built by ``make core`` fails inside
       signoff's own run, and a dropped via among parallel vias changes no connection.
     - the layout fault catches nothing
     - ``make layout`` only draws and extracts. The fault ``dac_unit_on_wrong_bit`` moves one
       unit of group t4 onto the t3 track, a connection with no parallel path, with
       ``build = "make layout"``.
     - the faults check of signoff/core.toml (caught by lvs)
   * - C4
     - A model bench with a whole-circuit transient reruns three osc-length runs for its fault,
       and an extracted core slows every osc run.
     - breaks the 30-minute aim
     - Faults stay on the rneg, model_sweep and logic benches. The extraction that the benches
       simulate merges parallel fingers and the shorted dummies (83 devices, against 221 finger
       by finger), which ran a 120 µs stretch of the osc transient 2.4 times faster. With the
       switch bank each group merges too (26 devices), and the transient runs on KLU. The long
       runs and their CPU-minutes are recorded in the README.
     - CI wall and CPU time in the README
   * - C5
     - Once cauxo.toml names the GDS, ``make tb``, ``corners`` and ``mc`` fail on a clean clone
       because build/ holds no layout.
     - blocks a new user
     - ``make build`` depends on ``make layout``, which draws and extracts the core in about
       three seconds.
     - ``make tb`` on a clean clone

Review of the specification as built
------------------------------------

The landing that completed the specification was read as a designer would read it, and held-out
cases ran on the drawn core in a scratch copy (crossings, crystals of 25 and 60 Ω at five corners,
a C0 of 5 pF, a reset in mid-walk and ten mismatch draws of another seed). Every row held there.
These are the faults the reading showed and what we did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Magic writes each merged group of the extracted core as one device with m and the kit's
       mult stays 1, so every mismatch sample drew the pair's offset and each DAC group's error
       as if the group were one finger, √8 to √32 too large.
     - misleads the mismatch rows
     - layout/extract.tcl writes mult equal to m on every kit device that it merges (16 of the
       26 devices of the core).
     - amplitude_mc and rneg_cal_mc, before and after in the README
   * - B2
     - The osc bench's operating point after the walk had no guard against a false solution of
       the poly resistors, which the rneg bench met at two codes.
     - may mislead rneg_cal and pn_floor
     - The osc bench solves a false point again with a 1 GΩ shunt and stops the run before
       rneg_ohm and pn_floor_dbc if xin or xout stays more than 0.3 V from vcm, or if the held
       code differs from the one the walk found. The model's fit got the same retry after it met
       such a point at ff_hot.
     - rneg_cal, rneg_cal_mc, pn_floor (every osc run prints rshunt_ohm and code_op)
   * - B3
     - With C0 = 5 pF, −Re Z at code 31 falls below 400 Ω, and the datasheet gave no way to
       choose a crystal of another C0 or Rm.
     - misleads an integrator
     - The rneg bench takes C0 as the parameter ``c0_pf``. ``make crystal`` sweeps C0 from 1 to
       7 pF at the worst point of rneg_full and at tt, and the datasheet's crystal-selection
       table gives the largest Rm with a margin of five for each C0. The osc bench prints the
       crystal's drive level after calibration and at code 31.
     - ``make crystal``; rows drive_calibrated and drive_full (reported)
   * - B4
     - The slicer drew about 90 µA of the 209 µA at tt, and its own noise set the clock's floor.
     - costs supply and pn_floor
     - The slicer was redesigned for 25 µA with its bias input. Its pair keeps its gm at a
       quarter of the current in moderate inversion, and the loads and the NMOS mirror run at
       high overdrive with long L, so the input-referred noise at 16 MHz fell at tt and ss_cold
       and held at ff_hot.
     - own rows supply_target (160 µA) and slicer_current (25 µA); pn_floor, duty, duty_mc
   * - B5
     - CI took 36.2 minutes on 8 cores against the aim of 30.
     - misses the CI aim
     - The new benches are short (standby, bypass and the settling run take seconds to two
       minutes each, the warm osc run a third of a cold one). The drawn blocks, whose extraction
       merges units, are the remedy planned next. The CI time is recorded in the README.
     - CI wall and CPU time in the README
   * - B6
     - The det benches measure xin − vcm, and vcm carries 6 to 9 mV of the drive, so det_error and
       the model's trip read 5 to 8 mV low.
     - misleads two figures
     - xin about vcm's DC level
     - tests/test_det_fundamental.py; det_vcm_ripple
   * - B7
     - The datasheet bounds the drive at code 31 by three corners, but tt or ss transistors at
       1.98 V drive more, overdriving a crystal chosen by it.
     - misleads crystal choice
     - Figures held to their corners
     - datasheet, Crystal selection

Review of the modes
-------------------

The plan's sections on the modes and the drawn IP were read against the landed project before the
modes were built. MD3 was mended with the drawing of the detector.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MD1
     - A warm walk that steps up once and sets ``done`` never passes fine 31, so a crystal that
       now needs more current restarts forever, and a stale start code of 0 lands on coarse 1
       with almost no swing.
     - ``done`` with no clock, or below the window
     - Until a warm walk has seen a high sample after its jump, each low sample steps the code
       up, from fine 31 into coarse 8, and a high sample after such a step sets ``done``. A
       start code that a cold walk can never end on (coarse below 8, fine 0, fine above 29)
       starts a cold walk.
     - logic bench cases (up-walk, fine 27 into coarse 8, stale coarse 0, 7, fine 0, 30, 31); the
       model's record with Rm rising from 80 to 120 Ω; own rows warm_dwells and warm_amplitude
   * - MD2
     - After a crystal stops, the monitor restarts after two dwells, and ``done`` would stay high
       until the 16384-clock timeout, up to 70 ms with no clock.
     - a microcontroller hangs on a dead clock
     - ``done`` falls when a restart sees no ``above`` within 1024 search clocks. weak_crystal
       still rises at the timeout. The first CI run of the monitor showed that its first low
       sample after a walk can come from the detector's hysteresis rather than from a stopped
       crystal, so that sample steps the code up once more (doc/failures.rst, "Monitor
       restarting at the found code").
     - logic bench cases "crystal stops after done" (``done`` falls exactly 1024 clocks after the
       restart, weak_crystal 16384 after it) and "found code inside the hysteresis";
       rneg_cal_mc and amplitude_mc
   * - MD3
     - Once the detector is drawn, a planted fault that patches its schematic alone no longer
       reaches the benches, and its 55 µm and 52 µm MIMs exceed the generator's 30 µm side.
     - breaks CI
     - Both planted circuit faults patch both views of their block and rebuild the layout
       (``build = "make layout"``). The detector's coupling and hold capacitors are drawn, and
       written, as four pieces of 27.5 µm and four of 26 µm.
     - LVS of signoff/det.toml (85 devices match); the fault det_input_device_wide, which widens
       M1 in cells/cauxo_det.spice and layout/det.tcl, caught by model_window in
       signoff/cauxo.toml, in the CI run named in the README
   * - MD4
     - In bypass the core's reference unit would sink iref at code 0, and in standby the search's
       flops, clocked in reset, draw power that no analog bench sees.
     - misleads two currents
     - The bias cell cuts iref and idet in bypass. The search's clock passes an enable gate that
       the flow maps to sky130_fd_sc_hd__dlclkp_1, and the flow prints the search's standby
       leakage and clock power from OpenSTA at ff_100C_1v95.
     - own rows bypass_current and standby_current; the flow's figures standby_leakage_nw,
       standby_clock_nw and active_clock_nw
   * - MD5
     - A bypass bench that starts xout at 0 V settles for over 100 µs at ss_cold before its
       window, which costs about 33 CPU-minutes for six runs.
     - costs CI time
     - The bypass deck starts both pins at vcm, where the bypass switches hold them, and runs
       15 µs. The entry from power-down runs once at ss_cold with Rf at its −40 C value, as the
       row bypass_settle, whose figure sets the search's count of 128 clocks.
     - bypass_duty, bypass_current, bypass_settle; CI time in the README
