cauxo
=====

cauxo is a 16 MHz Pierce crystal oscillator for a microcontroller's main clock, built on SKY130 with
1.8 V devices for a supply of 1.6 to 1.98 V and −40 to 85 C. A five-transistor amplifier sustains the
crystal. Its tail is a 5-bit binary-weighted current DAC that starts at full scale (310 µA), so the
crystal starts fast. Once the detector reports that the gate amplitude has passed the reference, a
search in SystemVerilog walks the code down one step a dwell, steps back up at the first low reading
and sets `done`. Past |Vid| = √2·Vov the pair steers its whole tail to one side, so the tail alone
sets the amplitude and nothing clamps the crystal. A differential slicer squares the clock.

For crystals of low resistance one coarse step is larger than the amplitude window, so the search
goes on in a fine range (a quarter of the coarse unit) when `above` is still high at coarse code 7.
When `above` never rises within 16384 search clocks, the search stops at code 31 with `weak` set,
which is how a missing, shorted or too lossy crystal is reported.

A microcontroller can also switch cauxo off (`en` low, under a microamp from vdd), feed it an
external clock (`bypass`, where the slicer squares a clock on xin and the core is off), restart it
quickly from the last calibration (a warm start, three dwells instead of about twenty), and learn
that its crystal has stopped: after `done` the search keeps watching `above`, restarts the walk
when the amplitude is gone, and drops `done` when it does not come back. doc/datasheet.rst
describes the modes and their sequences.

```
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
 xin (AC coupled), vcm, vref -> cauxo_det -> above -> cauxo_search (rtl/) -> d[4:0], fine, done, weak
 xin, xout -> cauxo_slicer -> clk_out
```

| Cell | File | Contents |
| --- | --- | --- |
| cauxo_core | cells/cauxo_core.spice, layout/core.tcl | NMOS pair (lvt, W/L = 400), PMOS lvt mirror, tail DAC of 35 unit sources (31 of 10 µA, the reference and three fine reference units) and a bank of group switches, vcm decoupling |
| cauxo_load | cells/cauxo_load.spice, layout/load.tcl | Rf of about 1.3 MΩ (xhigh_po), C1 and C2 of 12 pF (MIM) |
| cauxo_bias | cells/cauxo_bias.spice, layout/bias.tcl | mirrors of the 10 µA bench current, cut by `en` (all) and by `bypass` (core and detector) |
| cauxo_det | cells/cauxo_det.spice, layout/det.tcl | AC-coupled weak-inversion peak detector, filtered 7/8 comparison, hysteresis, power-down |
| cauxo_slicer | cells/cauxo_slicer.spice, layout/slicer.tcl | 25 µA: NMOS pair on xin and xout, long-L loads, symmetric output stage, inverter chain, power-down, and the bypass switches that hold xout at vcm |
| cauxo_search | rtl/cauxo_search.sv | the search with its modes (bypass, warm start, monitor), clock gated by `en` |
| cauxo | cells/cauxo.spice, layout/cauxo.tcl | top level: the five blocks placed and wired, with the pins at the edge |
| cauxo (model) | model/cauxo.sv | behavioural model of the macro for the system's simulation |

The drawn core
--------------

![cauxo_core as drawn](doc/plots/core_layout.png)

layout/core.tcl draws cauxo_core in Magic from the kit's device generators, with straight tracks
and no router: the amplifier (layout/amp.tcl) sits above the DAC (layout/dac.tcl), and the vcm
decoupling MIM (five pieces, 2000 µm²) covers the top. The pair is one row of 16 fingers of
25/0.5 µm wired ABBA by finger pairs, with dummies at both ends and a substrate-tap ring. The mirror
is four fingers of 20/0.5 µm, ABBA with dummies, in its own n-tap ring.

The DAC's current sources are an 8 × 8 array of 8/1 µm units at a 4.4 × 5.3 µm pitch, a ring of
dummy units around 35 active ones. Every group's units lie point-symmetric about the centre, where
the reference and fine units sit. One order table in layout/dac.tcl names the group of each
position, and each unit's drain reaches its group's row track through one via. A bank of switches
under the array joins each group to the tail (or, for the reference and the fine reference units,
to iref), with 2 µm of 0.15 µm switch for every unit so that each unit sees the drop that the
reference's own switch gives it. The switches sit outside the array because a switch in every
unit left 35 separate mid nodes, which made the extraction, and with it every osc run, about a
third slower.

The core measures 47.5 × 133.4 µm, 6337.0 µm² (the area row of the core's configuration). Its
area, zero DRC errors in Magic's full rules and the kit's KLayout deck, and the LVS match come
from `signoff run signoff/core.toml` in the CI run named below. The schematic writes the DAC as 35
repeated unit instances and the switches as drawn, so that LVS compares the drawn devices one for
one.

The benches simulate the core's own Magic extraction (layout/extract.tcl, written by `make layout`
beside the GDS), in which parallel fingers, parallel units of a group and the shorted dummies are
merged, 26 devices in all. Sign-off accepts it against the schematic. Magic writes a merged group
with `M=n` and leaves the kit's `mult` at 1, so each group would draw the mismatch of one finger.
The extraction step writes `mult=n` beside `M=n` on the 16 merged devices, and the kit then scales
the group's mismatch as that of the whole device.

The drawn IP
------------

![cauxo as drawn](doc/plots/cauxo_layout.png)

Every block is drawn the way the core is, in Magic from the kit's device generators with straight
tracks written in its script. layout/load.tcl draws the 16 MIM units of C1 and C2 in two rows,
alternating between the two capacitors so that both see the same gradient and the same wiring, with
Rf's four segments between the rows and a dummy segment at each end. layout/det.tcl interdigitates
the detector's pair with dummies, puts its 1/12 µm NMOS units and 4/20 µm PMOS units in arrays
that share a centroid with dummies at the row ends, and covers them with its nine MIM pieces.
layout/slicer.tcl and layout/bias.tcl describe their blocks as stacks of device rows and channels,
which layout/rows.tcl draws: the slicer's pair and mirrors ABBA with dummies, the bias mirrors as
units in one row between dummies. The detector's 6 pF and 5.4 pF capacitors exceed the
generator's 30 µm side, so each is drawn, and written in the schematic, as four equal pieces.
Every dummy has drain, gate and source on its rail, and the schematics hold exactly the devices
that LVS compares, with no estimated wire loads.

layout/cauxo.tcl places the five blocks and wires them: the load's bank along the top, then the
detector, the core, and the bias cell under the slicer, with a wiring channel beside each and one
along the bottom edge for the supply rails and the tracks between blocks. xin comes down the left
edge on met4 to the detector and runs along a channel under the load to the core and the slicer,
and xout comes down the right edge the same way. The digital and bias pins are on the bottom edge.
The top reads each block's pin positions from the block's own labels, so a track always lands on
its pin. `make layout` draws every block and the top into build/gds, writes each one's
extraction, and writes the top's LEF, an abstract with the pins and the rest as obstruction. The
datasheet gives the pin places and the views an integrator takes.

Each block has its own configuration (signoff/bias.toml, det.toml, slicer.toml and load.toml, with
signoff/core.toml) that signs its layout off with DRC in Magic's full rules and the kit's KLayout
deck, LVS, and one row of its own at tt and the two corners on its extraction. signoff/ip.toml
lists the top cell alone, so that its extraction holds every block and the wiring between them,
and checks DRC, LVS, the LEF and −Re Z of the whole macro at code 31. signoff/cauxo.toml gives
all five blocks their layouts, so every bench of the specification runs on the extracted blocks
under the schematic top level.

Results
-------

The figures below come from one `.ci/run` on a clean clone of commit a67f5f1 with an empty HOME on
8 cores, which ran `signoff run` on signoff/core.toml, bias, det, slicer, load, ip and cauxo, each
with `-j 8`. Every one ended SIGNOFF PASS, and signoff/pending is empty. The detector's and the
model's rows (det_error, cmp_offset, det_trip_gate, det_vcm_ripple, det_trip and the three model
rows) come instead from runs of commit 356bc7f, which measures the trip in gate amplitude on the
same circuits: `signoff sim signoff/cauxo.toml det -j 8` (three corners and 16 samples),
`signoff run signoff/det.toml` (SIGNOFF PASS), `make model` and
`signoff sim signoff/cauxo.toml model --samples 0 --out build/model_compare`. Every block is simulated
from its own Magic extraction under the top level of cells/cauxo.spice (marked extracted, all
blocks). signoff prints "schematic" as the netlist of the rows of signoff/cauxo.toml because the
top level is the schematic, and its notes name only sky130_fd_sc_hd__buf_1 and conb_1, the
bench's own cells, as simulated from their netlists. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.6 V, −40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows use
fixed-seed samples at tt, or at ff_hot for duty_mc. doc/datasheet.rst gives the same figures with
their conditions.

| Row | Specification | tt | ss_cold | ff_hot | Worst (where) |
| --- | --- | --- | --- | --- | --- |
| rneg_full, −Re Z at code 31, extracted core | ≥ 400 Ω | | | | 484.1 Ω (ss, 85 C, 1.6 V; 12 points of process, temperature and supply; 494.9 Ω with the core alone in signoff/core.toml) |
| rneg_cal, −Re Z at the found code, 1.6 V | ≥ 160 Ω | 285.8 Ω | 312.7 Ω | 254.7 Ω | 254.7 Ω (ff_hot) |
| rneg_cal_mc | ≥ 160 Ω | | | | 270.7 Ω (10 samples, tt, 1.6 V) |
| amplitude, gate peak after calibration | 300 to 450 mV | 382.8 mV | 388.2 mV | 377.1 mV | 377.1 mV (ff_hot) |
| amplitude_mc | 300 to 450 mV | | | | 371.3 to 394.4 mV (10 samples, tt, 1.6 V) |
| amplitude_low_esr, 20 Ω crystal (own row) | 300 to 450 mV | | | 392.4 mV (fine code 10) | |
| duty | 45 to 55 % | 49.8 % | 50.7 % | 49.9 % | 50.7 % (ss_cold) |
| duty_mc, slicer alone (own row) | 45 to 55 % | | | 49.0 to 50.9 % | 30 samples at ff_hot |
| supply, IP current | ≤ 500 µA at tt | 158.45 µA | | | |
| supply_target (own row) | ≤ 160 µA at tt | 158.45 µA | | | |
| slicer_current, slicer with its bias input (own row) | ≤ 25 µA at tt | 24.88 µA | | | |
| function_typ, function | 15.84 to 16.16 MHz | 15.955 MHz | 15.897 MHz | 16.021 MHz | |
| startup, to 300 mV of gate amplitude | ≤ 100 µs | 18.5 µs | 27.6 µs | 11.8 µs | 27.6 µs (ss_cold) |
| stability, envelope variation | ≤ 5 % | 0.080 % | 0.036 % | 0.015 % | |
| found code | | 11 | 14 | 9 | 10 to 14 at 1.6 V, 11 or 12 in the samples |
| warm_dwells, warm start from code 10 (own row) | ≤ 3 dwells | 3 | | | |
| warm_amplitude (own row) | 300 to 450 mV | 382.9 mV (code 11 after the monitor's step) | | | |
| standby_current, en low (own row) | ≤ 1 µA | 0.023 µA | 0.011 µA | 0.586 µA | |
| standby_outputs, clk_out and above high with en low (own row) | 0 | 0 | 0 | 0 | |
| bypass_duty, square and sine (own row) | 45 to 55 % | 52.8, 50.3 % | 51.4, 50.9 % | 54.3, 49.4 % | 54.3 % (ff_hot, square) |
| bypass_current (own row) | ≤ 40 µA at tt | 29.6, 31.4 µA | | | |
| bypass_settle, from power-down, Rf at −40 C (own row) | ≤ 64 µs | | 44.7 µs | | |
| drive_calibrated, crystal drive after calibration (reported) | | 25.5 µW | 29.9 µW | 21.7 µW | |
| drive_full, crystal drive at code 31 (reported; three corners only, higher at 1.98 V with tt or ss transistors) | | 74.6 µW | 68.1 µW | 78.2 µW | |
| model_amplitude, model against transistors | within 10 % | 8.66 % | 8.32 % | 5.34 % | 8.66 % (tt, see below) |
| model_startup, full-Q crystal, model (stretch) | ≤ 2 ms | 0.83 ms | 0.91 ms | 0.74 ms | |
| model_window, Rm 20 to 80 Ω, model (own row) | 300 to 450 mV | | | | 349.5 to 399.2 mV over 3 corners |
| pn_floor, estimate from `.noise` with Rf's and the slicer's noise (stretch) | ≤ −140 dBc/Hz | −150.2 | −152.0 | −148.6 | |
| det_error, trip in gate amplitude minus (vref − vcm) | reported | +7.05 mV | +8.31 mV | +5.16 mV | |
| cmp_offset, mean ± 3σ of 16 samples | reported | −1.0 / +15.6 mV (mean +7.29, 3σ 8.31 mV) | | | |
| det_trip_gate, falling trip in gate amplitude (reported) | | 352.05 mV | 353.31 mV | 350.16 mV | |
| det_vcm_ripple, 16 MHz ripple on vcm at the trip (reported) | | 7.28 mV | 6.04 mV | 8.80 mV | |
| det_chatter, `above` edges near the trip (own row) | 0 | 0 | 0 | 0 | |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | |
| flow_violations; setup and hold slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate, 16 MHz | 0; ≥ 0 ns | 0; setup 9.411 and 9.812 ns, hold 0.579 and 0.171 ns | | | |
| search power at ff_100C_1v95, 2 MHz search clock (reported) | | leakage 3401.8 nW, clock 62.8 nW with en low, 6768.6 nW with en high | | | |

The drawn blocks have rows of their own, each on its own extraction alone:

| Configuration and row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| core: rneg_full, −Re Z at code 31, 12 points | ≥ 400 Ω | | 494.9 Ω (worst, 85 C, 1.6 V) | |
| bias: iref, idet and islc against 10, 5 and 5 µA, each held at its tt voltage | ±10 % | +0.47, +0.38, +0.42 % | −1.37, −1.48, −1.43 % | +1.83, +1.76, +1.79 % |
| bias: largest output with en low | ≤ 10 nA | 0.010 nA | 0.003 nA | 1.68 nA |
| det: det_trip, trip in gate amplitude minus (vref − vcm), ideal 5 µA bias | ±20 mV | +6.86 mV | +8.84 mV | +4.90 mV |
| slicer: duty_block, slicer alone, ideal 5 µA bias | 45 to 55 % | 50.04 % | 50.73 % | 49.79 % |
| load: Rf, DC | 0.7 to 1.8 MΩ | 1.297 MΩ | 1.491 MΩ | 1.102 MΩ |
| load: C1 and C2 at 16 MHz | 10.2 to 13.8 pF | 12.25, 12.25 pF | 13.74, 13.74 pF | 10.84, 10.84 pF |
| ip: rneg_ip, −Re Z of the whole extracted macro at code 31, 12 points | ≥ 400 Ω | | 482.2 Ω (worst, 85 C, 1.6 V) | |

| Cell | Size (µm) | Area (µm², signoff) | Wiring in the extraction |
| --- | --- | --- | --- |
| cauxo_load | 234.08 × 65.20 | 15,262 | 184 fF |
| cauxo_det | 93.45 × 106.09 | 9,914 | 2,372 fF |
| cauxo_core | 47.50 × 133.41 | 6,337 | 601 fF |
| cauxo_bias | 35.06 × 33.64 | 1,192 | 194 fF |
| cauxo_slicer | 30.34 × 31.50 | 967 | 158 fF |
| cauxo (stretch row of signoff/ip.toml) | 240.08 × 215.30 | 51,689 | 3,808 fF |

Each of the six configurations of the drawn cells ran DRC in Magic's full rules and the kit's
KLayout deck with zero errors and an LVS match for its cell. signoff/ip.toml also checked the LEF against the
layout and caught its planted fault, the slicer's en and bypass swapped in the top level's wiring
list (LVS). signoff/core.toml caught its own (one DAC unit on the wrong group's track, LVS), and
signoff/cauxo.toml passed 32 of 32 items and caught its four: the fine reference switch enabled
from vdd in both views of the core takes rneg_full below 400 Ω, a fine range entered one code late
fails the logic bench, the detector's xin device written ten times too wide in both views (the
layout rebuilt by `make layout`) moves the trip, which the model carries into model_window, and a
behavioural model that reads the code lines in reverse order ends on another code in the logic
bench. The macro is larger than the plan's 35,000 µm². The load alone, drawn as two rows of eight
27.4 µm units as planned, sets the width at 234 µm, and the core sets the height of the row below
it, which leaves about 12,000 µm² of the row empty beside the slicer and above the detector.

With every block extracted the tt walk ends one code higher than with the schematics, at coarse 11
(382.8 mV) instead of 10 (364.6 mV in the CI run of commit abef8b1). The detector's and the
slicer's wiring on xin and xout lowered −Re Z at code 10 from 263.1 to 255.2 Ω at tt (an rneg
run, swapping one block's extraction for its schematic at a time: 3.3 Ω for the detector, 4.1 Ω
for the slicer), so code 10 settles inside the detector's hysteresis and the monitor steps up once,
as it is designed to. The detector's coupling capacitor has xin as its bottom plate, and its
pieces lie over the detector's own devices, so xin couples 68.6 fF to vdd and a few fF to inner
nodes, among them 7.7 fF to hold, 7.1 fF to above and 4.6 fF to en. That was measured on the
extraction and left as drawn. To keep the supply under its 160 µA at code 11, the bias cell's
inner diode branch went from two units to one, which saves 5 µA, and its mirror units from
L = 2 to 4 µm, which took the outputs' systematic error from +2.7 to +0.5 % at tt. The slicer was
redrawn twice to cut the wiring on its switching nodes (doc/failures.rst), and both its own rows
now hold with little margin: slicer_current at 24.88 µA against 25 and bypass_duty at 54.3 %
against 55 at ff_hot.

The osc bench uses a time-scaled crystal with Q = 100 (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF)
so that a dwell of 8 search clocks is long enough for the envelope to settle. The phase-noise floor
is an estimate from `.noise` at the operating point after the walk, because ngspice has no periodic
noise analysis. It holds the thermal noise of Rf from a linear resistor of its value, since the
kit's poly resistor is noiseless in ngspice, and the slicer's own input noise against the slope of
xin − xout at the crossing, which sets the floor about 21 dB above the gate's part. pn_floor is
−150.2, −152.0 and −148.6 dBc/Hz at tt, ss_cold and ff_hot, against −149.9, −151.6 and
−149.1 dBc/Hz in the CI run of commit abef8b1, with the blocks other than the core on their
schematics. In an earlier sign-off run of the drawn blocks, one mismatch sample's operating point
after the walk was solved again with the 1 GΩ shunt, which shifted the names of ngspice's later
plots, so the bench found no noise figures and the sample gave no values. The bench now reads
each noise figure from the plot just made.

The extraction step writes `mult` beside Magic's `M` on every merged device of every block, so a
mismatch sample draws each group's spread as a whole device. In the run above amplitude_mc spans
371.3 to 394.4 mV and rneg_cal_mc 270.7 to 288.0 Ω, and the samples end at code 11 or 12.

The monitor's first sample after `done` steps the code up once more when `above` is low, because
a walk ends on a low reading and the detector's 4.5 mV of hysteresis can keep `above` low at the
found code. The first clean-clone CI run of the modes (commit 36c0367) failed two of the ten
mismatch samples at tt and 1.6 V, where the monitor restarted the walk again and again for that
reason (doc/failures.rst). The model bench takes the model's amplitude at `done`, before that
step, so where the transistors take it the model stops one code lower. That is why
model_amplitude is 8.66 % at tt, where the transistors end at 11 (382.8 mV) and the model at 10
(349.7 mV). At code 11 the model gives 384.4 mV, 0.4 % from the transistors (the model bench's
record, model_compare.json, in the run of commit 356bc7f named under Results).

The envelope model (cauxo/model.py, doc/model.rst) takes every parameter from block runs at the
corner, now on the extracted blocks. Its fit covers every code that the search can hold, fine 29
to 31 included, which the monitor's step and a warm up-walk reach. Its loss term scales with the
amplifier's describing-function transconductance: with a fixed loss per code the model agreed
within 6.3 % on amplitude but stopped three to seven codes above the transistors, and with the
scaled loss it stopped at the transistors' own code at all three corners on the schematic blocks
(`signoff sim signoff/cauxo.toml model --samples 0`, before and after the change). Its twin of the
search follows the warm start and the monitor, and `make model` records a warm calibration of
about 13 ms against 83 to 103 ms cold at dwell 4096 and 1 MHz, and a crystal whose Rm rises from
80 to 120 Ω after calibration, which ends back in the window at every corner (doc/model.rst,
from `make model` on the extracted blocks of commit 356bc7f).

The behavioural model of the macro (model/cauxo.sv) steps the same envelope equation in
SystemVerilog with the tt fit's tables, which `make macro-model` writes from the extracted blocks
(model/cauxo_fit.svh). In the logic bench (`signoff sim signoff/cauxo.toml logic` on commit
9f20d30) the search calibrates it with the osc bench's crystal at dwell 8 and ends at coarse 11
(384.3 mV), the code of the tt osc run, which the bench checks, and with the full-Q crystal at
dwell 4096 at coarse 11 (382.2 mV), where clk_out starts 0.65 ms after `en`.

The search goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh): 283 cells after
synthesis (2547 µm²), with one sky130_fd_sc_hd__dlclkp_1 that gates the search clock with `en`,
on an 83.8 × 83.8 µm die, routed with no DRC or antenna violation, then OpenSTA on the routed
netlist and parasitics at the two Liberty corners. The worst setup path is the 10 ns bound on the
asynchronous `above` into the synchroniser, and the worst hold path is the synchroniser's own.
OpenSTA's `report_power` at ff_100C_1v95 gives the search's standby leakage, 3.40 µW (about
1.7 µA at 1.95 V), which comes on top of the macro's standby_current.

Each block's shortest bench was also run once outside CI at the crossings of the corners (the other
ends of supply and temperature at each process, and passives against transistors, with the
resistors' temperature coefficient applied by hand). doc/crossings.rst holds each case with its
command and figures, all on the schematic, and was not run again on the drawn blocks. The slicer's
schematic alone, with a bypass square through 50 Ω, gave 54.1 % at ss, −40 C and 1.98 V (a hand
run, not in CI), so that crossing may now pass 55 % with the drawn slicer. It was not run.

Records outside CI: `make crystal` and `make rneg-curve`, run by hand on the circuits of commit
a67f5f1 with every block extracted, give the datasheet's crystal-selection table and
doc/plots/rneg_code.png. On commit 356bc7f, with the same blocks, `make macro-model` wrote
model/cauxo_fit.svh and `make model` wrote doc/model.rst and its plots. With the crystal taken out (`make weak`, tt, schematic core, before
the modes) the search raised `weak` at 16.39 ms, 16384 search clocks after reset, with the code at
31 and `done` low; it was not run again. `make mc` (30 samples at tt and 1.6 V) was last run on the
schematic before the drawn core, where it gave a calibrated amplitude of 346.0 to 379.0 mV and a
comparator offset of −9.1 mV at 3σ, and was not run again.

Usage
-----

Two commands do all the set-up on a fresh machine, from the project's root:

    make tb       # the whole oscillator at tt, its figures, and build/tb/osc_tt.png
    make check    # everything CI runs: build, tests, every signoff run, and the open items

Both install what they use through tools/setup.sh: make and patch from apt where missing, and
numpy, scipy, pytest and matplotlib into build/venv, which the Makefile puts first on the PATH.
`.ci/run` calls the same script and then `make check`.

| Target | What it does |
| --- | --- |
| `make layout` | draws every block and the top into build/gds, with each one's extraction and the top's LEF (every build does this first); `make layout-det` and the like draw one block, `make layout-top` the top from the blocks' GDS |
| `make core` | `make layout`, then `signoff run signoff/core.toml`: DRC, LVS and rneg_full on the extracted core |
| `make corners` | the rneg, det and osc benches at every corner |
| `make mc` | the osc and det benches with 30 mismatch samples at tt and 1.6 V |
| `make weak` | the osc bench with the crystal taken out, which must end with `weak` high |
| `make plots`, `make core-plot`, `make macro-plot` | refresh doc/plots/osc_tt.png, core_layout.png and cauxo_layout.png |
| `make rneg-curve` | −Re Z against code at three corners and 1.6 V, and doc/plots/rneg_code.png |
| `make crystal` | −Re Z at code 31 against the crystal's C0 (1 to 7 pF) at the worst point of rneg_full and at tt, and the largest Rm for a margin of five (the datasheet's crystal-selection table) |
| `make macro-model` | fits the envelope model at tt and writes the behavioural model's tables, model/cauxo_fit.svh |
| `make model` | fits the model at every corner (the model_sweep bench), then its long records: doc/model.rst and its two plots |
| `make digital` | the Icarus reset test, then the stock OpenROAD flow on sky130_fd_sc_hd and STA at the slow and fast corners (flow/run.sh) |

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD and OpenSTA (`sta`), OpenROAD-flow-scripts in
$FLOW_HOME, and `signoff`, the sign-off command of this machine.
`signoff run` runs every bench at every corner and mismatch sample that the specification names,
holds each figure to its row, and for the drawn blocks and the top runs DRC, LVS and extraction. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on
signoff/pending, which lists every row not met yet and every part not built yet, each with its
reason.

CI time
-------

The clean-clone `.ci/run` named under Results took 26.9 minutes of wall time and 150.8
CPU-minutes on 8 cores (`/usr/bin/time -v` around it: 8963 s user and 86 s system), within
the aim of 30 minutes and about 180 CPU-minutes. Setup, drawing and extracting the five blocks and
the top (11 s), the 206 pytest cases and the six sign-off configurations of the blocks and the
macro took about 2 minutes, the specification rows of signoff/cauxo.toml 21.0 minutes and its four
planted faults 3.8 minutes. On a machine of 2 cores the CPU time would take at least 75 minutes,
inside the 120-minute stop. The CI run of the modes (commit 5f04df8, this
landing's base) took 46.9 minutes and 156.2 CPU-minutes on 4 cores, and the one of commit
abef8b1 38.4 minutes and 209.8 CPU-minutes on 8. A later clean-clone run of commit 3888997, whose
top-level script and layout makefile were tidied with the GDS, the LEF and the extractions
unchanged, also passed every configuration, in 29.5 minutes and 164.6 CPU-minutes on 8 cores,
and `make tb` passed on a fresh clone of it with an empty HOME in 6.0 minutes.
The clean-clone run of commit 3602a01, which takes the detector's trip in gate amplitude and
whose circuits are those of a67f5f1, passed every configuration in 37.6 minutes and 207.3
CPU-minutes on 8 cores (12310 s user and 125 s system), over the aim of 180. Its osc runs took
6.4 to 7.2 minutes each against 4.5 to 5.1 in the run of a67f5f1. The osc decks and the circuits
are the same, so that run's machine was slower. The change itself adds four behavioural sources
to each detector deck. On 2 cores such a run would take at least 104 minutes, inside the
120-minute stop with little to spare. It gave the same detector and model figures as the runs
of commit 356bc7f named under Results.

Twenty-one runs hold a whole-circuit transient: 16 of the osc bench (the three corners, the three
corners again at 1.6 V, of which ss_cold repeats its own corner, and 10 mismatch samples), one of
osc_lowr, one of osc_warm and three of the model bench. In this run the osc runs took 4.5 to 5.1
minutes each while up to eight ran at once, against 6.7 to 7.9 minutes in the run of abef8b1,
osc_lowr 9.3 minutes and the model runs 6.2 to 7.2 minutes, measured from the files of each run
folder. The CI runs of the two commits before a67f5f1 failed, and their lessons are in
doc/failures.rst: the model's fit lacked fine codes 29 to 31 (28.2 minutes), and the warm run,
started from the code after the monitor's step, took 4 dwells (27.0 minutes).

The drawn blocks were the remedy planned for the CI time (review B5). Their extraction merges the
repeated units, and the schematics lose the estimated wire loads. Timed alone, `signoff sim
signoff/cauxo.toml osc --corner tt --samples 0 -j 1` (two runs, tt at 1.8 and 1.6 V) took 622.6 s
with only the core extracted (commit 5f04df8) and 582.5 s with every block extracted (the first
drawing of the blocks, before the slicer and the bias cell were redrawn), 6.5 % less. The
extracted netlists hold 26 devices for the core, 48 for the detector, 37 for the slicer, 28 for
the bias cell and 22 for the load, dummies included.

Layout
------

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, and the top level |
| rtl/ | cauxo_search.sv |
| tb/ | the d_cosim wrapper, the logic bench and the macro bench |
| benches/ | ngspice decks and their post scripts |
| cauxo/ | raw-file reader, measurements and the envelope model (Python) |
| layout/ | Magic scripts of every block and the top, the extraction and the pictures |
| model/ | the macro's behavioural model and the generator of its tables |
| flow/ | OpenROAD-flow-scripts configuration of the search, its SDC, and the script that runs the flow and STA |
| tools/ | set-up script shared by the Makefile and CI |
| tests/ | pytest cases and planted faults |
| signoff/ | configuration, locked limits and pending list |
| doc/ | datasheet, model record, design review, failures, crossings of the corners, plots |
