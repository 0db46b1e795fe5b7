Design failures
===============

Each entry is a failure met while building cauxo, with its cause and the fix.

Kit device multiplier read as one finger
  The first sizing runs gave the pair's source 0.22 V at 155 µA, far below what a W/L of 400
  should give. The cause was ``mult=8`` on the kit's transistor subcircuit, which only scales its
  mismatch and leaves the device one finger wide. Devices are now written with their full width
  or as repeated instances.

Whole-oscillator transient far too slow
  The first osc run reached 28 µs of the 250 µs transient in 2.5 minutes. Three causes added up:
  the DAC was written as 70 separate unit transistors, ``tran 0.5n`` capped the step at 0.5 ns,
  and XSPICE cut ``trtol`` to 1 because the search's bridges are present. The DAC groups are now
  written as one device a bit (LVS merges the drawn units to the same), the transient's step is
  2 ns and the deck sets ``.option xtrtol=7``. The tt run now takes about 4.5 CPU-minutes.

Negative resistance read as −0.76 Ω after the walk
  The ``.op`` after the transient took the supply ramps' values at time zero, so the whole IP was
  unpowered for ``.ac``. The bench sources now carry DC values beside their ramps.

Code lost after the walk
  d_cosim sets its outputs to zero at every new operating point, so ``.ac`` ran at code 0. Each
  tail line now has a hold source behind 1 TΩ, and the control script swaps it with the bridge
  link before ``.op``.

Port name rejected by the SystemVerilog tools
  ``weak`` is a keyword of SystemVerilog, so the search's flag is the port ``weak_crystal``. The
  decks still call the net ``weak``.

Calibrated amplitude set by the mean of xin
  A corner run of the schematic (``signoff sim signoff/cauxo.toml rneg osc osc_lowr det logic
  --samples 0``) ended at 303 mV at ff_hot, 410 mV at ss_cold and, with a 20 Ω crystal at ff_hot,
  263 mV, below the window. The crest of xin sat on vref in every case, but under hard
  steering the core moves the mean of xin away from vcm, by +74 mV at the smallest fine code and
  −50 mV at ss_cold. The detector compared the crest with vref about vcm, so that shift went into
  the trip one for one. The det bench drives xin about vcm and could not see it. The detector
  input is now AC coupled (6 pF MIM) and re-centred on vcm through 340 kΩ, so the crest is
  measured about the mean of xin. The same change takes the core's own offset out of the trip.

Osc run on more than one thread
  Timed alone under ``/usr/bin/time``, a tt osc run took 6.8 CPU-minutes in 4.5 minutes of wall time, because the deck
  left ngspice's device loop on all its threads. On circuits this small the threads cost more than
  they give. The rneg and osc decks now set ``num_threads=1``, and the same run takes
  2.7 CPU-minutes.

Clock duty pulled up by the slicer's output level
  The osc bench at a crossing of the corners (ff transistors, high MIM, 1.98 V, 85 C) gave a duty
  of 54.0%, and tt gave 52.5%. An ideal comparator on the same xin and xout gave 50.0 to 50.2%, so
  the slicer was the cause. Its single mirror output balances at the diode's level, vdd − VSG,
  about 0.5 V above the trip of the first inverter, and its gain is low, so the output crossed the
  trip 25 to 70 mV of input early on the rising edge and as late on the falling one (the slicer run
  alone at tt and at ff, 85 C, 1.6 and 1.98 V). The slicer now has a symmetric output stage, in
  which copies of both sides' currents drive the output up and down and it balances near
  mid-supply. The same crossing now gives 49.5%, and the slicer alone 49.6 to 50.2% over 20 points
  of corner, supply and temperature. The slicer draws about 30 µA more.

Wide ground straps against the DAC's tap ring
  The first top level joined the DAC's tap ring to the amplifier's ground rail with two met1
  straps 4 µm wide. Magic's full rules and the KLayout deck flagged the wide-metal spacing
  (met1.3a, met1.3b, m1.3ab) against the DAC's own met1 just below the ring (``signoff run
  signoff/core.toml --only drawn``). The straps are now four pairs of 2.5 µm, under the 3 µm at
  which the wide-metal rule applies.

Gate area extracted as wiring capacitance
  The core's own extraction first read the GDS, flattened it and extracted with Magic's
  defaults. It reported 122 pF of wiring, with about 100 fF on every DAC mid node and 2.7 pF from
  xin to tail, because the gate areas came out again as coupling capacitance. With local output
  and a full expand before extraction, as signoff's own extraction does, it reports 694.2 fF, the
  same as signoff's.

Extracted core three times slower in the osc transient
  With the core drawn, a 120 µs stretch of the tt osc transient took 605 CPU-seconds on the
  finger-by-finger extraction (221 devices in the core, the 29 dummy units and every finger
  apart), against 182 on the old merged schematic and 336 on the 35-unit schematic, all run
  side by side on this machine with the same timepoints. The cost is per device. The benches now
  simulate the core's own Magic extraction with parallel fingers and shorted dummies merged
  (83 devices, the same 694.2 fF), which took 256 CPU-seconds for the same stretch. Note that a
  merged group (M=8 for a pair half, M=2 for a unit source) takes one mismatch draw at the size
  of one finger, so mismatch samples overstate the pair's and the units' spread.

False operating point in the rneg bench
  With the detector and the slicer added to the rneg bench, the operating point at tt, 85 C and
  1.98 V settled with xin at −7·10¹⁴ V and gave rneg_full = −35.6 Ω (``signoff sim
  signoff/core.toml rneg --corner tt``). The poly resistor's model admits such a solution once xin
  is far off. A nodeset of xin and xout at vcm cured it in signoff/core.toml but not in
  signoff/cauxo.toml, whose netlist lists the blocks in another order, where the first clean-clone
  CI run failed with −143.1 Ω. The bench now shunts every node with 1 TΩ (``.option rshunt``),
  which rules the solution out and moves rneg by less than 0.01 Ω.

CI over its time aim with the drawn core
  The first clean-clone CI run with the extracted core took 55 minutes of wall time and 302
  CPU-minutes on 8 cores, against 12 minutes before. Each of the 17 osc-length runs took 14 to 18
  minutes while eight ran together, since the core's extraction holds 70 DAC devices (35 units,
  each with its own mid node) where the old schematic merged every bit into one switch and one
  source. A second clean-clone run, after the rneg fix, took 62 minutes and 345 CPU-minutes, and
  one tt osc run alone took 10.5 CPU-minutes. Tying each bit group's mid nodes together would let
  the extraction merge a group into two devices, which cut a 120 µs stretch of the transient from
  176 to 133 CPU-seconds in a trial on an edited netlist.

  The fix moved the switches out of the units. Each unit is now a source alone whose drain
  reaches its group's track, and a bank of seven switches under the array (one group a switch,
  t3 and t4 drawn as two and four devices of 8 µm) joins each group to the tail or, for the
  reference and fine units, to iref. Every group keeps 2 µm of switch for each unit, as the
  reference does, so each unit still sees the same drop. The extraction now holds 26 devices
  where it held 83, and the osc transient runs on KLU with `.noise` and the other analyses after
  the walk on Sparse. One tt osc run took 401 s of wall time with four other simulations running
  beside it, against 630 s alone before (``signoff sim`` of the osc bench at tt and 1.8 V).
  The next clean-clone CI run, with three more whole-circuit runs for the model bench, took 36.2
  minutes and 201 CPU-minutes. It is still over the 30-minute aim, and the README's CI time
  section says where the rest goes.

Model walk three to seven codes above the transistors
  The first envelope model used Rneg = K·I1/A − Rloss(code), with Rloss fitted at small signal and
  kept in full at large amplitude. Its calibrated amplitude agreed with the transistors within
  6.3 %, but its walk stopped at coarse 13, 20 and 10 where the transistors stopped at 10, 13 and
  8, and its own steady amplitude at the transistors' code was 20 to 25 % low (``signoff sim
  signoff/cauxo.toml model --samples 0``). The detector sets the amplitude whatever the code, so
  the amplitude row could not show it. A loss that scales with the describing-function
  transconductance, Rloss·G1/gm, gives the transistors' own code at all three corners and
  amplitude errors of 0.4 to 3.7 % in the same run.

False operating point in the rneg code sweep
  Swept over every code, the rneg bench settled with xin near 1e8 V at ff_hot code 20 and ss_cold
  code 25 at 1.6 V in spite of the 1 TΩ shunt, and read −153 and −183 Ω. The bench now checks xin
  against vcm after the operating point, solves a false point again with a 1 GΩ shunt (0.4 Ω of
  change on a normal point), and prints no rneg_ohm if it stays false, so the run fails. The osc
  bench's operating point after the walk now has the same check, and it also stops the run when
  the code that the operating point holds differs from the one the walk found.

Bias outputs 0.9 % low through a drain switch
  The first power-down of the bias cell put a series switch under the 10 µA sink into the PMOS
  diode. Under the body effect it sat in saturation and took 0.17 V of the sink's drain, and every
  output lost 0.9 % at tt. The sink's gate is switched instead, with a pull-down behind it.

Bias slow to start at ss_cold
  With standard-VT gate switches, whose gates see only 0.81 and 0.67 V at ss, −40 C and 1.6 V,
  iref took 1.18 µs to reach 99 % after en rose. The NMOS of both gate switches and the PMOS of the
  sink's switch are lvt, and the outputs settle within about 50 ns at every corner.

Slicer current stolen in bypass
  An lvt PMOS in the switch between the mirror gate and the iref and idet outputs leaked about
  80 nA into the gate node in bypass at ff_hot, which took 1.6 % from islc. A standard-VT
  0.42/0.5 µm PMOS replaced it, and islc in bypass equals its value in operation.

above raised at every enable
  The detector's first power-down pulled compare to vdd with the mirror. At enable compare then
  started above the trip and took about 3 µs to come down, and ``above`` was high meanwhile. In
  the tt osc run the search saw it, walked at once and stopped at code 31 with ``done`` after one
  dwell. compare is now pulled to vss. That first drew 27 µA in standby from vdd through MC, the
  pair and compare, so MC's gate now comes from the detector's own enable. RL gets a switch that
  opens in power-down, because compare at vss and the mirror at vdd would put the supply across
  it.

above stuck high at ss_cold through RL's switch
  RL's switch was first a standard NMOS of minimum size. At ss, −40 C and 1.6 V its gate drive
  over the mirror node is about 0.9 V, near its threshold, and the hysteresis current through the
  switch and RL raised the hysteresis until ``above`` never fell in the det bench. The NMOS is
  now lvt and 1 µm wide, and det_error is within the bench's resolution of its value before
  (−1.05, +1.24 and −4.42 mV at tt, ss_cold and ff_hot in ``signoff sim signoff/cauxo.toml det
  --samples 0``).

False operating point in the model's fit at ff_hot
  With the new slicer and detector, the fit's network settled at fine code 4 at ff_hot with xout
  at 1.18 V and xin at 0.94 V, although the rneg bench put both at 0.94 V at the same code and
  corner, and ``make model`` stopped on the fit's own check. The fit's control block now solves
  such a point again with a 1 GΩ shunt, as the rneg and osc benches do, and the check still fails
  a point that stays false. ``make model`` then ran at all three corners.

Monitor restarting at the found code
  In the first clean-clone CI run of the modes, two of the ten mismatch samples at tt and 1.6 V
  (samples 4 and 8 of rneg_cal_mc and amplitude_mc) failed because the code changed after
  ``done``: two dwells after ``done`` the monitor restarted the walk at code 31, and the warm walk
  ended at the same code and restarted again. A walk ends on a low sample, so ``above`` is low
  when the code steps back up, and it must then rise through the detector's 4.5 mV of hysteresis.
  Where the found code leaves the amplitude inside that band, ``above`` stays low for good and the
  monitor read a stopped crystal. The monitor now takes its first low sample after a walk as that
  case and steps the code up once more, which clears the band because a step is larger than the
  hysteresis, and only then counts low samples. The amplitude then ends below the trip plus one
  step plus the hysteresis. The logic bench's plant now has hysteresis, and its case "found code
  inside the hysteresis" failed four checks on the previous search and passes on the new one. The
  osc bench runs one dwell longer after ``done`` and measures from 18 µs after it, so that the
  extra step has settled.

Open top plates and crossings in the drawn load and detector
  The first extraction of the load had eight floating top plates and Rf open at both ends, and
  the detector's LVS found extra nets at its MIMs. Three Magic habits caused it. Paint over a via
  replaces the via, so vias painted before the metal above them were lost. A via3 drawn under
  0.32 µm gets no cut. And via2 and via3 both live on Magic's met3 plane, so a via3 stacked on a
  via2 removed it. Every script now paints metal first and vias last, draws via3 at 0.32 µm, and
  puts a via2 and its via3 apart on a met3 pad.

Load capacitors 14.24 pF at ss_cold
  Magic counted the met4 that lands on a MIM's top plate as coupling to the unit's own bottom
  plate, about 66 fF a unit at the generator's full contact coverage, and C1 and C2 came out
  above the 13.8 pF bar. In silicon the top plate screens that field. The load's units now use
  the generator's contact strip (``ccov`` 5), and the met4 stubs land on the strip. The bar is
  met with 0.06 pF to spare at ss_cold (13.737 pF), so a change of the load's wiring must be
  followed by its bench.

Open gates in the slicer's first extraction
  With its gate contact on one side only, the kit's transistor generator puts its origin 0.155 µm
  (NMOS) or 0.18 µm (PMOS) from the gate's centre, so every gate track missed its contact. The
  slicer and bias scripts now move each device by that offset. The slicer's Rb also had an open
  end, because its head centre is off the 5 nm grid and its via came out too small for a cut. Via
  centres are now snapped first.

Latch-up spacing in the detector
  The 20 µm PMOS fingers sat more than 15 µm from an n-tap (LU.3), and the pair, cascode and MC
  row more than 15 µm from a p-tap (LU.2). Tap strips now run between the PMOS rows and at the
  pair's centre. The planted fault's 60 µm fingers broke LU.2 again in its copy, so the pair's
  taps are as tall as its fingers.

False operating point with RL in segments
  Drawn as 18 resistor segments in series, RL gave the poly model a false operating point at
  ss_cold, with its inner nodes near −939 V and hold at −0.63 V. RB and RL are now the
  generator's snake resistors, one device each as in the schematic. The snake's extracted length
  does not follow the segment length smoothly (7.15, 7.205 and 7.22 µm gave 59.31, 60.45 and
  59.87 µm), so the segment lengths were chosen for an extracted length within LVS's 1 %.

Top level too close to the blocks' MIMs
  The first drawing of the top failed Magic's capm.11 and KLayout's capm.2b_a, which keep unrelated
  met3 1.34 µm from a MIM. The met3 of the core's xin landing sat 0.2 µm from the core's plates,
  and the vss rail 1.27 µm below a detector MIM at the block's bottom edge. The landing moved out
  to 1.5 µm from the core, and the row of blocks moved up by 0.5 µm, which in turn brought the
  core's met4 within 0.3 µm of the crystal channel, so the channel and the load moved up as well.

Slicer over its 25 µA once drawn
  With every block extracted the slicer took 25.72 µA at tt against 24.28 µA for its schematic
  without wiring. Two causes added up. Wiring on nout and the first inverter's output slowed
  their edges, so the output stage and the inverters conducted from both rails for longer
  (removing those wiring capacitors alone gave 24.81 µA), and the bias cell's islc ran 3.8 %
  high, which the slicer's tail and output stage scale up. The slicer was redrawn with its output
  stage grouped around the n-well channel and the two nout drains of M5 side by side, which took
  nout from 13.6 to 6.8 fF (25.22 µA). The bias cell's mirror units went from L = 2 to 4 µm,
  because the sink's drain sits at pgate and every output at its load, and at L = 2 µm that
  difference put the outputs 2.7 % high at tt. They now sit within −1.5 and +1.8 % at the three
  corners, and the slicer takes 24.88 µA (``signoff sim signoff/cauxo.toml slicer --corner tt``).

Bypass duty past 55 % at ff_hot once drawn
  The redrawn slicer gave 55.1 % with a square on xin in bypass at ff_hot, against 52.1 % for the
  schematic. In bypass the falling edge of nout passes nxout, M6 and nmirror, and the rising edge
  only nxin and M5, and the wiring on nxout and nmirror delayed the falling edge further
  (removing either's wiring gave 53.6 %). Making M7 and M8 shorter or adding more delay-match
  capacitors on nxin each cost the slicer 0.2 to 0.4 µA, past its 25 µA. The mirror row was
  reordered so that M6 sits next to M5 (nmirror 11.6 to 10.9 fF, 54.8 %), and the two
  delay-match capacitors on nxin were made twice as wide (54.3 % at ff_hot, 24.88 µA at tt).
  Both rows now hold with little margin, 0.7 % of duty and 0.12 µA.

Found code one step higher at tt with every block extracted
  The tt osc run calibrated to coarse 11 (390 mV) instead of 10 once the detector and the slicer
  were extracted. Their wiring on xin and xout took −Re Z at code 10 from 263.1 to 255.2 Ω (an
  rneg run at tt, swapping one block's extraction for its schematic at a time gave 3.3 Ω for the
  detector and 4.1 Ω for the slicer), so code 10 settled at 359 mV, inside the detector's
  hysteresis, and the monitor's first sample stepped up once, as it is meant to. The supply at tt
  rose to 167.3 µA, past supply_target. The shorter slicer wiring, the more accurate bias cell and
  one unit less in its inner diode branch, which saves 5 µA, bring it to 158.45 µA at code 11.

Model fit without fine codes 29 to 31
  The first clean-clone CI run with every block extracted stopped model_window at ss_cold: with a
  45 Ω crystal the model's search reached fine 29, which the fit did not hold, because the fit took
  the fine range only down from fine 28, where a walk enters it. Because model_window then failed without the fault too, the planted
  detector fault could catch nothing. The fit now covers every fine code, 1 to 31, as the search
  can hold them, and the behavioural model's tables take fine 29 to 31 from it instead of
  interpolating between fine 28 and coarse 8.

Warm start one dwell late from the code after the monitor's step
  The second CI run started the warm osc run from coarse 11, the code of the cold tt run after
  the monitor's step, and warm_dwells came out at 4. The warm walk jumps to 12 and steps down, and
  at code 10 ``above`` stays high through the hysteresis, so it passes on to 9 before it steps
  back up. The run now starts from coarse 10, the code at ``done``, and the datasheet tells the
  integrator to store that code.

Detector trip read against a rippling vcm
  The det, det_block and model_det benches took the trip as the fundamental of xin − vcm. The
  detector's input network (CC to its sense node, RB to vcm) puts part of the 16 MHz drive on
  vcm, which the benches feed through 10 kΩ alone, and that ripple is in phase with xin, so it was
  subtracted from the gate amplitude. The detector compares the AC-coupled xin with vref and does
  not see the ripple, and the osc bench measures xin alone. In
  ``signoff sim signoff/cauxo.toml det --corner tt`` (commit fca44c4, every block extracted)
  error_mv read −0.13 mV while the same trip in gate amplitude was 352.05 mV, +7.05 mV, with
  7.28 mV of ripple on vcm. The model's trip, from the same measurement, sat as far below the
  transistors'. The benches now take xin and vcm about vcm's DC source and print the ripple
  beside the trip, and a test drives a known sine on xin with ripple on vcm. det_error, det_trip
  and the model's trip rose by 5 to 9 mV (the runs of commit 356bc7f named in the README), and
  with the full-Q crystal the behavioural model now ends at coarse 11, as the transistors do
  (``signoff sim signoff/cauxo.toml logic`` on commit 9f20d30).
