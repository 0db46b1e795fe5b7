Crossings of the corners
========================

The locked corners hold the process and the passives together: tt at 1.8 V and 27 C, ss_cold (ss,
1.6 V, −40 C, high resistors and MIM) and ff_hot (ff, 1.98 V, 85 C, low resistors and MIM). The
specification's ranges also allow the other ends of supply and temperature at each process, and
passives that drift against the transistors. We ran each block's shortest bench once at those
crossings, outside CI, to see whether any block stops working or misses a row there. None did
after the slicer was mended (see "Slicer duty" below).

Every figure here comes from the schematic (kit transistors with junction areas, and estimated
wire loads on every block but the core, whose schematic holds only the devices that LVS compares),
with the core's DAC written as 35 unit instances. Nothing here was run on an extracted
layout or on the model.

Set-up
------

The runs used a scratch configuration that includes signoff/cauxo.limits.toml, lists the five
cells and the rneg, det, slicer and osc benches as signoff/cauxo.toml does, and adds two corners
in which the passives go against the transistors:

.. code-block:: toml

   [[corner]]
   name = "ss_rc_low"
   process = "ss"
   vdd = 1.6
   temp = -40
   res = "low"
   cap = "low"

   [[corner]]
   name = "ff_rc_high"
   process = "ff"
   vdd = 1.98
   temp = 85
   res = "high"
   cap = "high"

Supply and temperature were set with ``--at``. For the osc bench the supply must be given even
where it equals the corner's, because signoff otherwise also runs the rows' own points (rneg_cal
at 1.6 V). The commands were, with ``crossings.toml`` standing for that configuration:

.. code-block:: sh

   signoff sim crossings.toml rneg --corner tt,ss_cold,ff_hot,ss_rc_low,ff_rc_high \
       --at vdd=1.6,1.98 --at temp=-40,85 --samples 0 -j 4
   signoff sim crossings.toml det --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high \
       --at vdd=1.6,1.98 --at temp=-40,85 --samples 0 -j 4
   signoff sim crossings.toml slicer --corner tt,ss_cold,ff_hot,ss_rc_low,ff_rc_high \
       --at vdd=1.6,1.98 --at temp=-40,85 --samples 0 -j 3
   signoff sim crossings.toml osc --corner ff_rc_high --at vdd=1.98 --samples 0 -j 1

and the same osc command for each case in its table. An osc run took 12 to 15 CPU-minutes, a det
run about half a minute and an rneg run a few seconds.

Negative resistance at code 31
------------------------------

The rneg bench (with the detector and slicer on xin and xout) at every combination of the ends of
supply and temperature. rneg_full needs at least 400 Ω.

.. list-table:: −Re Z at 16 MHz (Ω)
   :header-rows: 1

   * - Corner
     - −40 C, 1.6 V
     - −40 C, 1.98 V
     - 85 C, 1.6 V
     - 85 C, 1.98 V
   * - tt
     - 665.9
     - 705.2
     - 568.5
     - 598.8
   * - ss_cold
     - 593.1
     - 631.6
     - 500.6
     - 529.2
   * - ff_hot
     - 735.1
     - 772.3
     - 638.2
     - 669.2
   * - ss_rc_low
     - 716.4
     - 754.8
     - 621.7
     - 653.3
   * - ff_rc_high
     - 612.8
     - 651.0
     - 516.5
     - 544.8

The weakest point stays the one that the locked row already holds (ss, high MIM, 85 C, 1.6 V).
High MIM costs more than the slow process: ff transistors with high MIM give 516.5 Ω there.

Detector
--------

The det bench's threshold error (trip minus (vref − vcm)) and its count of ``above`` edges in a
dwell 5 mV either side of the trip. The detector does not see the MIM corner except through its
own capacitors. The det bench then took the trip as the fundamental of xin − vcm, which reads it
low by the 16 MHz ripple on vcm (7.28 mV at tt in ``signoff sim signoff/cauxo.toml det`` on the
drawn blocks of commit 356bc7f), and the error_mv figures of this record were not run again in
gate amplitude.

.. list-table:: error_mv, with edges_near_trip in brackets
   :header-rows: 1

   * - Corner
     - −40 C, 1.6 V
     - −40 C, 1.98 V
     - 85 C, 1.6 V
     - 85 C, 1.98 V
   * - ss_cold
     - +1.15 (0)
     - +1.90 (0)
     - −4.64 (0)
     - −4.72 (0)
   * - ff_hot
     - +1.73 (0)
     - +1.83 (0)
     - −4.05 (0)
     - −4.19 (0)
   * - ss_rc_low
     - +0.38 (0)
     - +1.06 (0)
     - −5.46 (0)
     - −5.17 (0)
   * - ff_rc_high
     - +2.49 (0)
     - +2.32 (0)
     - −3.91 (0)
     - −2.90 (0)

Every point is inside the ±20 mV systematic budget, and none chatters. The hold ripple stayed at
3.1 to 4.1 mV and the detector's current at 9.8 to 10.7 µA.

Slicer
------

The slicer bench (the slicer alone with its bias, antiphase sines of 0.36 V at xin and 0.378 V at
xout through 200 Ω) after the change described below. The slicer has no resistor or MIM of its
own, so ss_rc_low and ff_rc_high repeat ss_cold and ff_hot.

.. list-table:: duty_pct
   :header-rows: 1

   * - Corner
     - −40 C, 1.6 V
     - −40 C, 1.98 V
     - 85 C, 1.6 V
     - 85 C, 1.98 V
   * - tt
     - 50.20
     - 49.90
     - 49.94
     - 49.67
   * - ss_cold
     - 50.24
     - 49.95
     - 50.00
     - 49.72
   * - ff_hot
     - 50.14
     - 49.86
     - 49.86
     - 49.62

With 30 fixed-seed mismatch samples each, ss_cold gave 49.06 to 51.41% (σ 0.60 points) and ff_hot
48.52 to 50.76% (σ 0.56 points). The row ``duty_mc`` holds ff_hot, whose extreme sample lies
furthest from 50%.

Whole oscillator
----------------

The osc bench at the three locked corners and at the crossings, after the slicer change. Rows of
the specification: amplitude 300 to 450 mV, duty 45 to 55%, clock 15.84 to 16.16 MHz, rneg_cal at
least 160 Ω (it binds at 1.6 V only) and start-up within 100 µs.

.. list-table::
   :header-rows: 1

   * - Case
     - Amplitude (mV)
     - Duty (%)
     - Clock (MHz)
     - IP current (µA)
     - rneg_cal (Ω)
     - Code
     - Start-up (µs)
     - pn_floor (dBc/Hz)
   * - tt, 1.8 V, 27 C
     - 369.3
     - 50.04
     - 15.968
     - 209.4
     - 265.7
     - 10
     - 17.4
     - −170.9
   * - ss_cold, 1.6 V, −40 C
     - 373.6
     - 49.87
     - 15.910
     - 221.9
     - 303.5
     - 13
     - 26.2
     - −172.9
   * - ff_hot, 1.98 V, 85 C
     - 362.9
     - 49.55
     - 16.032
     - 205.6
     - 235.7
     - 8
     - 11.4
     - −169.1
   * - ss, high passives, 1.98 V, −40 C
     - 358.8
     - 50.19
     - 15.906
     - 216.1
     - 289.9
     - 11
     - 17.6
     - −172.6
   * - ss, high passives, 1.6 V, 85 C
     - 360.2
     - 49.93
     - 15.905
     - 222.7
     - 230.1
     - 12
     - 28.7
     - −171.5
   * - ff, low passives, 1.6 V, 85 C
     - 363.1
     - 49.69
     - 16.033
     - 202.7
     - 243.5
     - 9
     - 18.3
     - −169.2
   * - ss, low passives, 1.6 V, −40 C
     - 372.6
     - 49.73
     - 16.039
     - 193.2
     - 316.0
     - 10
     - 17.0
     - −170.8
   * - ff, high passives, 1.98 V, 85 C
     - 348.8
     - 49.49
     - 15.903
     - 228.3
     - 218.8
     - 10
     - 19.5
     - −171.0

The envelope varied by 0.05 to 0.11% and the search ended with the fine range off in every case.
The lowest clock (15.903 MHz) comes with high MIM, 0.4% above the limit.

Slicer duty
-----------

Before the change, the same benches gave a duty that rose with supply and temperature: 52.47% at
ff_hot's process and passives with 1.6 V, 51.29% at ss_cold with 1.98 V, 52.02% and 54.03% with
ff transistors and high passives at 85 C and 1.6 or 1.98 V, and 50.30% at ss with low passives.
From the xin and xout of those runs, an ideal comparator gives 50.0 to 50.2%, so the waveforms
were not the cause. The slicer alone showed where it was. Its single mirror output balanced at the
diode's level, vdd − VSG, about 0.5 V above the trip of the first inverter, and with its low gain
the output crossed that trip 25 to 70 mV of input early on the rising edge and as late on the
falling edge. That widened the high phase by 0.7 to 1.9 ns in a period of 62.5 ns.

The slicer now has a symmetric output stage. The xin side's current is copied into the output and
the xout side's current is copied out of it through an NMOS mirror, so both edges are driven by the
same 0 to 40 µA and the output balances near mid-supply. The slicer draws about 30 µA more. The
clock's duty is now 49.4 to 50.2% in every osc case here, and the residue comes mostly from the
slicer's slightly slower rising edge at 1.98 V.

Resistors at their temperature ends
-----------------------------------

ngspice drops the temperature coefficient of the res_xhigh_po body, because the kit writes it as a
behavioural resistor, so every run above has Rf (cauxo_load) and the detector's RB and RL at their
27 C values. The kit gives the body tc1 = −1.47·10⁻³ − 5·10⁻⁷·Rs per kelvin with Rs = 2000 Ω/sq,
tc2 = 2.7·10⁻⁶ per kelvin squared and tnom = 25 C. That is +17.2% at −40 C and −13.8% at 85 C. The
first term of tc1 alone gives +9.6% and −8.8%. We ran both sets from copies of the cells in which
every res_xhigh_po body length l was replaced by 0.0592 + k·(l − 0.0592) µm, which scales the
body's effective length by k (1.172, 1.0956, 0.8615 or 0.9118), with scratch configurations whose ``schematic`` points at the copies. The cells in the
project are unchanged. The rneg and det benches ran at tt, ss_cold, ff_hot, ss_rc_low and
ff_rc_high at both supplies, with the cold copies at −40 C and the hot copies at 85 C.

.. list-table::
   :header-rows: 1

   * - Copies
     - rneg_full, least (Ω)
     - det error_mv
     - edges_near_trip
   * - −40 C, +17.2%
     - 593.5 (ss_cold, 1.6 V)
     - +1.65 to +3.83
     - 0
   * - −40 C, +9.6%
     - 593.3 (ss_cold, 1.6 V)
     - +1.35 to +3.23
     - 0
   * - 85 C, −13.8%
     - 500.2 (ss_cold, 1.6 V)
     - −6.62 to −4.74
     - 0
   * - 85 C, −8.8%
     - 500.4 (ss_cold, 1.6 V)
     - −6.79 to −3.87
     - 0

The osc bench ran at ss_cold with the cold copies and at ff_hot with the hot copies.

.. list-table::
   :header-rows: 1

   * - Case
     - Rf (MΩ)
     - Amplitude (mV)
     - Duty (%)
     - Clock (MHz)
     - IP current (µA)
     - rneg_cal (Ω)
     - Code
   * - ss_cold, +17.2%
     - 1.75
     - 347.3
     - 50.03
     - 15.908
     - 212.4
     - 283.8
     - 12
   * - ss_cold, +9.6%
     - 1.63
     - 347.0
     - 50.19
     - 15.908
     - 212.3
     - 283.7
     - 12
   * - ff_hot, −13.8%
     - 0.95
     - 361.8
     - 49.43
     - 16.033
     - 205.6
     - 235.3
     - 8
   * - ff_hot, −8.8%
     - 1.01
     - 362.2
     - 49.44
     - 16.032
     - 205.5
     - 235.5
     - 8

At ss_cold the walk ended one code lower than with the resistors at 27 C (12 against 13), so the
amplitude came out 26 mV lower, still inside the window. Every row held at both ends.

Resistor noise
--------------

The same behavioural body makes no thermal noise in ``.noise``. The osc bench now adds Rf's noise
(see the bench), which moved the tt estimate by about 0.01 dB in a run of ``.noise`` at code 10
with the crystal's arm open (1.0487 to 1.0501 nV/√Hz at xin). The detector's RB, which reaches xin
through the 6 pF coupling capacitor, would add about 0.05 dB more in the same run, and is left out
of the estimate.
