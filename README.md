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
| cauxo_core | cells/cauxo_core.spice, layout/ | NMOS pair (lvt, W/L = 400), PMOS lvt mirror, tail DAC of 35 unit sources (31 of 10 µA, the reference and three fine reference units) and a bank of group switches, vcm decoupling; drawn |
| cauxo_load | cells/cauxo_load.spice | Rf of about 1 MΩ (xhigh_po), C1 and C2 of 12 pF (MIM) |
| cauxo_bias | cells/cauxo_bias.spice | mirrors of the 10 µA bench current, cut by `en` (all) and by `bypass` (core and detector) |
| cauxo_det | cells/cauxo_det.spice | AC-coupled weak-inversion peak detector, filtered 7/8 comparison, hysteresis, power-down |
| cauxo_slicer | cells/cauxo_slicer.spice | 25 µA: NMOS pair on xin and xout, long-L loads, symmetric output stage, inverter chain, power-down, and the bypass switches that hold xout at vcm |
| cauxo_search | rtl/cauxo_search.sv | the search with its modes (bypass, warm start, monitor), clock gated by `en` |
| cauxo | cells/cauxo.spice | top level, instances only, which the osc benches instantiate |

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

Results
-------

All figures below come from one `.ci/run` on a clean clone of commit abef8b1 with an empty HOME on
8 cores, which ran `signoff run signoff/core.toml -j 8` and `signoff run signoff/cauxo.toml -j 8`.
Both ended SIGNOFF PASS, and signoff/pending is empty. The core is simulated from its extraction
in both configurations (marked extracted), the other blocks from their schematics, with kit
transistors, junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.6 V, −40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows use
fixed-seed samples at tt, or at ff_hot for duty_mc. doc/datasheet.rst gives the same figures with
their conditions.

| Row | Specification | tt | ss_cold | ff_hot | Worst (where) |
| --- | --- | --- | --- | --- | --- |
| rneg_full, −Re Z at code 31, extracted core | ≥ 400 Ω | | | | 496.1 Ω (ss, 85 C, 1.6 V; 12 points of process, temperature and supply, in both configurations) |
| rneg_cal, −Re Z at the found code, 1.6 V | ≥ 160 Ω | 273.3 Ω | 300.0 Ω | 241.4 Ω | 241.4 Ω (ff_hot) |
| rneg_cal_mc | ≥ 160 Ω | | | | 267.5 Ω (10 samples, tt, 1.6 V) |
| amplitude, gate peak after calibration | 300 to 450 mV | 364.6 mV | 369.2 mV | 396.0 mV | 359.6 to 396.0 mV over the 6 corner points |
| amplitude_mc | 300 to 450 mV | | | | 366.4 to 387.1 mV (10 samples, tt, 1.6 V) |
| amplitude_low_esr, 20 Ω crystal (own row) | 300 to 450 mV | | | 377.2 mV (fine code 9) | |
| duty | 45 to 55 % | 50.3 % | 50.8 % | 50.1 % | 50.8 % (ss_cold) |
| duty_mc, slicer alone (own row) | 45 to 55 % | | | 49.1 to 50.9 % | 30 samples at ff_hot |
| supply, IP current | ≤ 500 µA at tt | 156.7 µA | | | |
| supply_target (own row) | ≤ 160 µA at tt | 156.7 µA | | | |
| slicer_current, slicer with its bias input (own row) | ≤ 25 µA at tt | 24.8 µA | | | |
| function_typ, function | 15.84 to 16.16 MHz | 15.964 MHz | 15.906 MHz | 16.028 MHz | |
| startup, to 300 mV of gate amplitude | ≤ 100 µs | 18.4 µs | 27.9 µs | 11.8 µs | 27.9 µs (ss_cold) |
| stability, envelope variation | ≤ 5 % | 0.029 % | 0.035 % | 0.070 % | |
| found code | | 10 | 13 | 9 (walk ended at 8) | 9 to 13 at 1.6 V, 10 or 11 in the samples |
| warm_dwells, warm start from code 10 (own row) | ≤ 3 dwells | 3 | | | |
| warm_amplitude (own row) | 300 to 450 mV | 364.6 mV (code 10) | | | |
| standby_current, en low (own row) | ≤ 1 µA | 0.023 µA | 0.012 µA | 0.593 µA | |
| standby_outputs, clk_out and above high with en low (own row) | 0 | 0 | 0 | 0 | |
| bypass_duty, square and sine (own row) | 45 to 55 % | 51.0, 50.5 % | 49.7, 50.8 % | 52.1, 49.7 % | 52.1 % (ff_hot, square) |
| bypass_current (own row) | ≤ 40 µA at tt | 35.3, 36.9 µA | | | |
| bypass_settle, from power-down, Rf at −40 C (own row) | ≤ 64 µs | | 43.3 µs | | |
| drive_calibrated, crystal drive after calibration (reported) | | 22.4 µW | 26.2 µW | 23.2 µW | |
| drive_full, crystal drive at code 31 (reported) | | 75.7 µW | 68.7 µW | 79.6 µW | |
| model_amplitude, model against transistors | within 10 % | 0.4 % | 1.4 % | 6.2 % | 6.2 % (ff_hot, see below) |
| model_startup, full-Q crystal, model (stretch) | ≤ 2 ms | 0.79 ms | 0.89 ms | 0.72 ms | |
| model_window, Rm 20 to 80 Ω, model (own row) | 300 to 450 mV | | | | 342.0 to 380.3 mV over 3 corners |
| pn_floor, estimate from `.noise` with Rf's and the slicer's noise (stretch) | ≤ −140 dBc/Hz | −149.9 | −151.6 | −149.1 | |
| det_error, trip minus (vref − vcm), schematic | reported | −1.05 mV | +1.24 mV | −4.42 mV | |
| cmp_offset, 3σ of 16 samples, schematic | reported | −9.6 / +6.1 mV | | | |
| det_chatter, `above` edges near the trip (own row) | 0 | 0 | 0 | 0 | |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | |
| flow_violations; setup and hold slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate, 16 MHz | 0; ≥ 0 ns | 0; setup 9.411 and 9.812 ns, hold 0.579 and 0.171 ns | | | |
| search power at ff_100C_1v95, 2 MHz search clock (reported) | | leakage 3401.8 nW, clock 62.8 nW with en low, 6768.6 nW with en high | | | |
| area of the drawn core (stretch) | reported | 6337.0 µm² | | | |

signoff/core.toml ended SIGNOFF PASS: zero DRC errors, the LVS match, 601.1 fF of wiring in the
extraction, rneg_full met at all 12 points on the extracted core, and the planted layout fault
caught (one unit of group t4 on the t3 track, reported by LVS). signoff/cauxo.toml ended SIGNOFF
PASS, 32 of 32 items, with its three planted faults caught: the fine reference switch enabled from
vdd in both views of the core takes rneg_full below 400 Ω, a fine range entered one code late
fails the logic bench, and the detector's xin device written ten times too wide moves the trip,
which the model carries into model_window. signoff prints "schematic" as the netlist of the rows
of signoff/cauxo.toml, while its notes list only the blocks other than the core as simulated from
their schematics. The core was simulated from its extraction there.

The osc bench uses a time-scaled crystal with Q = 100 (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF)
so that a dwell of 8 search clocks is long enough for the envelope to settle. The phase-noise floor
is an estimate from `.noise` at the operating point after the walk, because ngspice has no periodic
noise analysis. It holds the thermal noise of Rf from a linear resistor of its value, since the
kit's poly resistor is noiseless in ngspice, and the slicer's own input noise against the slope of
xin − xout at the crossing, which sets the floor about 21 dB above the gate's part.

The slicer now runs on 25 µA with its bias input, against about 90 µA before. Its pair keeps its
gm at a quarter of the current in moderate inversion, and the loads and the NMOS mirror run at high
overdrive with long L, so their noise stays small. Alone at 16 MHz its input noise went from
25.5, 22.3 and 28.9 nV/√Hz to 24.1, 19.6 and 28.8 nV/√Hz at tt, ss_cold and ff_hot (a hand run
of a short `.noise` deck of the old and new cells). pn_floor in the CI run above is −149.9, −151.6
and −149.1 dBc/Hz at tt, ss_cold and ff_hot, against −149.4, −150.5 and −148.2 dBc/Hz in the CI
run of commit 9455690, so it improved at every corner instead of rising by up to the allowed
1 dB. The IP's supply at tt fell from 209.0 to 156.7 µA.

The extraction step now writes `mult` beside Magic's `M` on the 16 merged devices of the core, so
a mismatch sample draws each group's spread as a whole device. In the run above amplitude_mc
spans 366.4 to 387.1 mV and rneg_cal_mc 267.5 to 282.0 Ω, against 352.2 to 373.6 mV and 257.1 to
273.2 Ω in the CI run of commit 9455690, and every sample ends at code 11, against 10 or 11
before. The two runs also differ
in the slicer, the bias cell, the detector's power-down and the monitor's extra step (below), so
the change is not the effect of `mult` alone.

The monitor's first sample after `done` steps the code up once more when `above` is low, because
a walk ends on a low reading and the detector's 4.5 mV of hysteresis can keep `above` low at the
found code. The first clean-clone CI run of the modes (commit 36c0367) failed two of the ten
mismatch samples at tt and 1.6 V, where the monitor restarted the walk again and again for that
reason (doc/failures.rst). In the run above, ff_hot's walk ended at code 8 and took that step to
9 (396.0 mV), and three of the ten samples (1, 4 and 8) did the same from 10 to 11. The model has no
hysteresis and stops at code 8 at ff_hot, which is why model_amplitude there rose from 3.7 to
6.2 %.

The envelope model (cauxo/model.py, doc/model.rst) takes every parameter from block runs at the
corner. Its loss term scales with the amplifier's describing-function transconductance: with a
fixed loss per code the model agreed within 6.3 % on amplitude but stopped three to seven codes
above the transistors, and with the scaled loss it stops at the transistors' own code at all three
corners (`signoff sim signoff/cauxo.toml model --samples 0`, before and after the change). Its
twin of the search follows the warm start and the monitor, and `make model` records a warm
calibration of about 13 ms against 83 to 103 ms cold at dwell 4096 and 1 MHz, and a crystal whose
Rm rises from 80 to 120 Ω after calibration, which ends back in the window at every corner.

The search goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh): 283 cells after
synthesis (2547 µm²), with one sky130_fd_sc_hd__dlclkp_1 that gates the search clock with `en`,
on an 83.8 × 83.8 µm die, routed with no DRC or antenna violation, then OpenSTA on the routed
netlist and parasitics at the two Liberty corners. The worst setup path is the 10 ns bound on the
asynchronous `above` into the synchroniser, and the worst hold path is the synchroniser's own.
OpenSTA's `report_power` at ff_100C_1v95 gives the search's standby leakage, 3.40 µW (about
1.7 µA at 1.95 V), which comes on top of the macro's standby_current.

Each block's shortest bench was also run once outside CI at the crossings of the corners (the other
ends of supply and temperature at each process, and passives against transistors, with the
resistors' temperature coefficient applied by hand). Every row held there after the slicer was
mended. doc/crossings.rst holds each case with its command and figures, all on the schematic, and
was not run again on the drawn core or on the new slicer, bias cell and detector. The new slicer
alone, with a bypass square through 50 Ω, gave 54.1 % at ss, −40 C and 1.98 V and 48.9 % at ff,
85 C and 1.6 V (a hand run, not in CI).

Records outside CI: `make crystal` (commit abef8b1) gives the crystal-selection table of the
datasheet. `make model` wrote doc/model.rst and its plots. With the crystal taken out (`make weak`,
tt, schematic core, before the modes) the search raised `weak` at 16.39 ms, 16384 search clocks
after reset, with the code at 31 and `done` low; it was not run again. `make mc` (30 samples at tt
and 1.6 V) was last run on the schematic before the drawn core, where it gave a calibrated
amplitude of 346.0 to 379.0 mV and a comparator offset of −9.1 mV at 3σ, and was not run again.

Usage
-----

Two commands do all the set-up on a fresh machine, from the project's root:

    make tb       # the whole oscillator at tt, its figures, and build/tb/osc_tt.png
    make check    # everything CI runs: build, tests, both signoff runs, and the open items

Both install what they use through tools/setup.sh: make and patch from apt where missing, and
numpy, scipy, pytest and matplotlib into build/venv, which the Makefile puts first on the PATH.
`.ci/run` calls the same script and then `make check`.

| Target | What it does |
| --- | --- |
| `make layout` | draws the core into build/gds/cauxo_core.gds and writes its extraction beside it (every build does this first) |
| `make core` | `make layout`, then `signoff run signoff/core.toml`: DRC, LVS and rneg_full on the extracted core |
| `make corners` | the rneg, det and osc benches at every corner |
| `make mc` | the osc and det benches with 30 mismatch samples at tt and 1.6 V |
| `make weak` | the osc bench with the crystal taken out, which must end with `weak` high |
| `make plots`, `make core-plot` | refresh doc/plots/osc_tt.png and doc/plots/core_layout.png |
| `make rneg-curve` | −Re Z against code at three corners and 1.6 V, and doc/plots/rneg_code.png |
| `make crystal` | −Re Z at code 31 against the crystal's C0 (1 to 7 pF) at the worst point of rneg_full and at tt, and the largest Rm for a margin of five (the datasheet's crystal-selection table) |
| `make model` | fits the model at every corner (the model_sweep bench), then its long records: doc/model.rst and its two plots |
| `make digital` | the Icarus reset test, then the stock OpenROAD flow on sky130_fd_sc_hd and STA at the slow and fast corners (flow/run.sh) |

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD and OpenSTA (`sta`), OpenROAD-flow-scripts in
$FLOW_HOME, and `signoff`, the sign-off command of this machine.
`signoff run` runs every bench at every corner and mismatch sample that the specification names,
holds each figure to its row, and for the drawn core runs DRC, LVS and extraction. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on
signoff/pending, which lists every row not met yet and every part not built yet, each with its
reason.

CI time
-------

The clean-clone `.ci/run` named under Results took 38.4 minutes of wall time and 209.8 CPU-minutes
on 8 cores (`/usr/bin/time -v` around it: 12,493 s user and 97 s system), against the aim of 30
minutes and about 180 CPU-minutes. Setup, drawing, extraction, the 203 pytest cases and
signoff/core.toml took about two minutes, the specification rows of signoff/cauxo.toml 32.1
minutes and its three planted faults 5.1 minutes. The CI run of commit 9455690 took 36.2 minutes
and 200.8 CPU-minutes.

Twenty-one runs hold a whole-circuit transient: 16 of the osc bench (the three corners, the three
corners again at 1.6 V, of which ss_cold repeats its own corner, and 10 mismatch samples), one of
osc_lowr, one of osc_warm and three of the model bench. In this run the osc runs took 6.7 to 7.9
minutes each while up to eight ran at once (115 minutes in all), osc_lowr 14.9 minutes and the
model runs 8.0 to 10.8 minutes, measured from the files of each run folder. The new benches took,
in the same way: bypass 8.8 minutes for its six runs, bypass_settle 1.8 minutes, osc_warm 2.0
minutes and standby 0.2 minutes for three runs, 12.8 minutes together, plus one more slicer run at
tt for slicer_current. Every osc run now goes on one dwell longer after `done` (33 µs instead of
25 µs), for the monitor's first sample, about 3 % of a run.

The CI of the landing before that took 62.0 minutes and 345 CPU-minutes with 17 such runs. Two
changes brought it down. The DAC's switches moved out of the units into a bank under the array,
which cut the core's extraction from 83 to 26 devices and one tt osc run from 630 to 384
CPU-seconds, and the osc transient runs on ngspice's KLU solver, with the `.op`, `.ac` and
`.noise` after the walk back on Sparse, which KLU breaks. Listing the long benches first in
signoff/cauxo.toml did not change signoff's order, which follows the rows (commit 800b272, 36.3
minutes, reverted).

What is left over the aim is the length of the transient itself. With the Q = 100 crystal a step of
the walk must last four envelope time constants, 8 µs, and a walk from code 31 takes about 22
steps, so a run covers about 240 µs of a 16 MHz oscillation at a 2 ns step. On a machine of 2
cores the 210 CPU-minutes would take at least 105 minutes, inside the 120-minute stop but with
little room. The drawn detector, slicer and bias cell, whose extraction merges their repeated
units, are the next remedy. In the review of the specification as built, a 40 µs tt osc run with
the detector's units merged took 48.7 CPU-seconds against 60.9.

Layout
------

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, and the top level |
| rtl/ | cauxo_search.sv |
| tb/ | the d_cosim wrapper and the logic bench |
| benches/ | ngspice decks and their post scripts |
| cauxo/ | raw-file reader, measurements and the envelope model (Python) |
| layout/ | Magic scripts of the drawn core, its extraction and picture |
| flow/ | OpenROAD-flow-scripts configuration of the search, its SDC, and the script that runs the flow and STA |
| tools/ | set-up script shared by the Makefile and CI |
| tests/ | pytest cases and planted faults |
| signoff/ | configuration, locked limits and pending list |
| doc/ | datasheet, model record, design review, failures, crossings of the corners, plots |
