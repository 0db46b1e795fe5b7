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
| cauxo_core | cells/cauxo_core.spice, layout/ | NMOS pair (lvt, W/L = 400), PMOS lvt mirror, tail DAC of 35 unit cells (31 of 10 µA, the reference and three fine reference units), vcm decoupling; drawn |
| cauxo_load | cells/cauxo_load.spice | Rf of about 1 MΩ (xhigh_po), C1 and C2 of 12 pF (MIM) |
| cauxo_bias | cells/cauxo_bias.spice | mirrors of the 10 µA bench current |
| cauxo_det | cells/cauxo_det.spice | AC-coupled weak-inversion peak detector, filtered 7/8 comparison, hysteresis |
| cauxo_slicer | cells/cauxo_slicer.spice | NMOS pair on xin and xout, symmetric output stage that balances near mid-supply, inverter chain |
| cauxo_search | rtl/cauxo_search.sv | the search, synchronous to the search clock |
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
merged, 26 devices in all. Sign-off accepts it against the schematic. A merged group takes one
mismatch draw at the size of one finger, so mismatch samples overstate the spread of the pair
halves (eight fingers) and of the unit sources.

Results
-------

All figures below come from one `.ci/run` on a clean clone of commit c18b64d with an empty HOME on
8 cores, which ran `signoff run signoff/core.toml -j 8` and `signoff run signoff/cauxo.toml -j 8`.
The core is simulated from its extraction in both configurations (marked extracted). The other
blocks stay schematic, with kit transistors, junction areas and estimated wire loads. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, −40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C). Mismatch rows use fixed-seed samples at tt, or at ff_hot for duty_mc.

| Row | Specification | tt | ss_cold | ff_hot | Worst (where) |
| --- | --- | --- | --- | --- | --- |
| rneg_full, −Re Z at code 31, extracted core | ≥ 400 Ω | | | | 496.3 Ω (ss, 85 C, 1.6 V; 12 points of process, temperature and supply, in both configurations) |
| rneg_cal, −Re Z at the found code, 1.6 V | ≥ 160 Ω | 273.4 Ω | 300.2 Ω | 241.6 Ω | 241.6 Ω (ff_hot) |
| rneg_cal_mc | ≥ 160 Ω | | | | 254.4 Ω (10 samples, tt, 1.6 V) |
| amplitude, gate peak after calibration | 300 to 450 mV | 365.1 mV | 369.5 mV | 358.7 mV | 358.7 to 374.8 mV over the 6 corner points |
| amplitude_mc | 300 to 450 mV | | | | 346.7 to 376.7 mV (10 samples, tt, 1.6 V) |
| amplitude_low_esr, 20 Ω crystal (own row) | 300 to 450 mV | | | 377.8 mV (fine code 9) | |
| duty | 45 to 55 % | 49.6 % | 50.2 % | 49.3 % | 49.3 % (ff_hot) |
| duty_mc, slicer alone (own row) | 45 to 55 % | | | 48.5 to 50.8 % | 30 samples at ff_hot |
| supply, IP current | ≤ 500 µA at tt | 208.8 µA | | | |
| function_typ, function | 15.84 to 16.16 MHz | 15.964 MHz | 15.906 MHz | 16.030 MHz | |
| startup, to 300 mV of gate amplitude | ≤ 100 µs | 17.4 µs | 26.3 µs | 11.3 µs | 26.3 µs (ss_cold) |
| stability, envelope variation | ≤ 5 % | 0.069 % | 0.062 % | 0.099 % | |
| found code | | 10 | 13 | 8 | 9 to 13 at 1.6 V |
| pn_floor, estimate from `.noise` with Rf's noise (stretch) | ≤ −140 dBc/Hz | −170.9 | −173.0 | −169.1 | |
| det_error, trip minus (vref − vcm), schematic | reported | −1.46 mV | +1.15 mV | −4.19 mV | |
| cmp_offset, 3σ of 16 samples, schematic | reported | −9.4 mV | | | |
| det_chatter, `above` edges near the trip (own row) | 0 | 0 | 0 | 0 | |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | |
| area of the drawn core (stretch) | reported | 5781.2 µm² | | | |
| model_amplitude | within 10 % | not built | | | listed in signoff/pending |
| flow rows | no violation, no negative slack | not built | | | listed in signoff/pending |

signoff/core.toml ended SIGNOFF PASS: zero DRC errors, the LVS match, rneg_full met at all 12
points on the extracted core, and the planted layout fault caught (one unit of bit 4 on the d3
track, reported by LVS). signoff/cauxo.toml ended SIGNOFF OPEN, with model_amplitude and the five
flow rows failing and listed in signoff/pending. Its two planted faults were caught: the fine
reference units enabled from vdd in both views of the core take rneg_full to 155 Ω, and a fine
range entered one code late fails the logic bench.

The osc bench uses a time-scaled crystal with Q = 100 (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF)
so that a dwell of 8 search clocks is long enough for the envelope to settle. The phase-noise floor
is an estimate from `.noise` at the operating point after the walk, because ngspice has no periodic
noise analysis. It holds the thermal noise of Rf from a linear resistor of its value, since the
kit's poly resistor is noiseless in ngspice, and not yet the slicer's own input noise.

Each block's shortest bench was also run once outside CI at the crossings of the corners (the other
ends of supply and temperature at each process, and passives against transistors, with the
resistors' temperature coefficient applied by hand). Every row held there after the slicer was
mended. doc/crossings.rst holds each case with its command and figures, all on the schematic.

doc/plots/osc_tt.png shows the tt walk on the extracted core, from `signoff sim signoff/cauxo.toml
osc --corner tt --at vdd=1.8` before the osc benches went through cells/cauxo.spice (the same
circuit).

These records predate the drawn core and the slicer change, and were not run again: with the
crystal taken out (`make weak`, tt, schematic) the search raised `weak` 16384 search clocks after
reset, and `make mc` (30 samples at tt and 1.6 V, schematic) gave a calibrated amplitude of 346.0
to 379.0 mV and a comparator offset of −9.1 mV at 3σ.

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
| `make model`, `make digital` | stop with a message, because the model and the flow are not built yet |

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, and `signoff`, the sign-off command of this machine.
`signoff run` runs every bench at every corner and mismatch sample that the specification names,
holds each figure to its row, and for the drawn core runs DRC, LVS and extraction. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on
signoff/pending, which lists every row not met yet and every part not built yet, each with its
reason.

CI time
-------

The clean-clone `.ci/run` named under Results took 62.0 minutes of wall time and 345 CPU-minutes on
8 cores (`/usr/bin/time` around it), against the aim of 30 minutes. Of that, the 17 osc-length runs
(16 of the osc bench and one of osc_lowr) took 325 CPU-minutes, 19 minutes each on average while
eight ran together, and osc_lowr, the longest walk, ran last on its own for 21 minutes. The 19 det
runs took 13 minutes, the 30 slicer runs 5, and the 12 rneg runs 20 seconds in all. The planted
faults rerun only rneg and the logic bench, so they add under a minute.

The extracted core made every osc run slower. Its extraction holds 70 DAC devices, because each
of the 35 units keeps its own mid node between switch and source, where the schematic before the
layout merged each bit into one switch and one source. One tt osc run on the extracted core, alone
on the machine after CI, took 10.5 CPU-minutes (`signoff sim signoff/cauxo.toml osc --corner tt
--at vdd=1.8 --samples 0 -j 1` on the clean clone, 630 s under `/usr/bin/time`). On a machine of
2 cores the osc runs alone would then come near 90 minutes, so CI is at risk of its 120-minute
stop there.

Two remedies were measured on a 120 µs stretch of the tt osc transient, three runs side by side:
the extraction as simulated now took 176 CPU-seconds, the same netlist with each bit group's mid
nodes tied (so that a group merges into one switch and one source, 32 devices in the core) 133,
and that one with ngspice's KLU solver in place of Sparse 120. The first needs the DAC drawn with
one switch per bit group, or its mid nodes joined, and the second needs the `.noise` run moved back
to Sparse, which KLU breaks. Neither is done yet, and together they would still leave CI above 30
minutes on 8 cores.

Layout
------

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, and the top level |
| rtl/ | cauxo_search.sv |
| tb/ | the d_cosim wrapper and the logic bench |
| benches/ | ngspice decks and their post scripts |
| cauxo/ | raw-file reader and measurements (Python) |
| layout/ | Magic scripts of the drawn core, its extraction and picture |
| tools/ | set-up script shared by the Makefile and CI |
| tests/ | pytest cases and planted faults |
| signoff/ | configuration, locked limits and pending list |
| doc/ | design review, failures, crossings of the corners, plots |
