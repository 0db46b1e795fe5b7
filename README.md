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
| cauxo_core | cells/cauxo_core.spice | NMOS pair (lvt, W/L = 400), PMOS lvt mirror, tail DAC of 31 units of 10 µA, fine range |
| cauxo_load | cells/cauxo_load.spice | Rf of about 1 MΩ (xhigh_po), C1 and C2 of 12 pF (MIM) |
| cauxo_bias | cells/cauxo_bias.spice | mirrors of the 10 µA bench current |
| cauxo_det | cells/cauxo_det.spice | AC-coupled weak-inversion peak detector, filtered 7/8 comparison, hysteresis |
| cauxo_slicer | cells/cauxo_slicer.spice | NMOS pair on xin and xout, mirror load, inverter chain |
| cauxo_search | rtl/cauxo_search.sv | the search, synchronous to the search clock |
| cauxo | cells/cauxo.spice | top level, instances only |

Results
-------

All figures below come from the `signoff run signoff/cauxo.toml -j 8` that `.ci/run` made on a clean
clone (8 cores), on the schematic netlist (kit transistors with junction areas and estimated wire
loads). The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.6 V, −40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows
use fixed-seed samples at tt.

| Row | Specification | tt | ss_cold | ff_hot | Worst (where) |
| --- | --- | --- | --- | --- | --- |
| rneg_full, −Re Z at code 31 | ≥ 400 Ω | | | | 512 Ω (ss, 85 C, 1.6 V; 12 points of process, temperature and supply) |
| rneg_cal, −Re Z at the found code | ≥ 160 Ω | 267 Ω | 289 Ω | 235 Ω | 235 Ω (ff_hot); 242 Ω at ff 1.6 V |
| rneg_cal_mc | ≥ 160 Ω | | | | 256 Ω (10 samples, tt, 1.6 V) |
| amplitude, gate peak after calibration | 300 to 450 mV | 371.7 mV | 354.9 mV | 360.9 mV | 351.0 to 371.7 mV over the 6 corner points |
| amplitude_mc | 300 to 450 mV | | | | 349.9 to 376.3 mV (10 samples, tt, 1.6 V) |
| amplitude_low_esr, 20 Ω crystal (own row) | 300 to 450 mV | | | 383.5 mV (fine code 9) | |
| duty | 45 to 55 % | 52.5 % | 50.1 % | 53.5 % | 53.5 % (ff_hot) |
| supply, IP current | ≤ 500 µA at tt | 180.0 µA | 183.9 µA | 174.1 µA | |
| function_typ, function | 15.84 to 16.16 MHz | 15.964 MHz | 15.907 MHz | 16.027 MHz | |
| startup, to 300 mV of gate amplitude | ≤ 100 µs | 17.4 µs | 26.2 µs | 11.4 µs | 26.2 µs (ss_cold) |
| stability, envelope variation | ≤ 5 % | 0.054 % | 0.082 % | 0.113 % | |
| found code | | 10 | 12 | 8 | 9 to 11 at 1.6 V |
| pn_floor, from `.noise` (stretch) | ≤ −140 dBc/Hz | −171.0 | −172.8 | −169.2 | |
| det_error, trip minus (vref − vcm) | reported | −1.46 mV | +1.15 mV | −4.19 mV | |
| cmp_offset, 3σ of 16 samples | reported | −9.4 mV | | | |
| det_chatter, `above` edges near the trip (own row) | 0 | 0 | 0 | 0 | |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | |
| model_amplitude | within 10 % | not built | | | listed in signoff/pending |
| flow rows | no violation, no negative slack | not built | | | listed in signoff/pending |

That run ended SIGNOFF OPEN, with model_amplitude and the five flow rows failing and listed in
signoff/pending. Both planted faults were caught: a fine reference left on takes rneg_full to
158 Ω, and a fine range entered one code late fails 4 cases of the logic bench.

Every figure above comes from the schematic (kit transistors, junction areas and estimated wire
loads), none from a drawn layout or the model, which are not built yet. The osc bench uses a
time-scaled crystal with Q = 100 (Rm 80 Ω, Lm 85.8 µH, Cm 1.3 pF, C0 3 pF) so that a dwell of 8
search clocks is long enough for the envelope to settle. The phase-noise floor is an estimate from
`.noise` at the operating point after the walk, because ngspice has no periodic noise analysis.

With the crystal taken out (`make weak`, tt, schematic, 17 ms of transient, 13.4 CPU-minutes) the
search raised `weak` at 16.39 ms, 16384 search clocks after reset, and ended with `done` low, the fine
range off and code 31.

`make mc` (30 fixed-seed mismatch samples of the osc and det benches at tt and 1.6 V, schematic,
15.4 minutes on 7 cores) gave a calibrated amplitude of 346.0 to 379.0 mV, rneg_cal of 252 to 276 Ω
and a comparator offset of −9.1 mV at 3σ (30 samples), with no `above` edges near the trip.

Usage
-----

Two commands do all the set-up on a fresh machine, from the project's root:

    make tb       # the whole oscillator at tt, its figures, and doc/plots/osc_tt.png
    make check    # everything CI runs: build, tests, signoff run, and the open items

`make corners` runs the rneg, det and osc benches at every corner, `make mc` the osc and det benches
with 30 mismatch samples at tt and 1.6 V, and `make weak` the no-crystal run. `make model`, `make
core` and `make digital` stop with a message, because the model, the drawn core and the flow are not
built yet.

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys, and `signoff`, the sign-off command of this machine. `signoff run` runs every bench
at every corner and mismatch sample that the specification names and holds each figure to its row.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on signoff/pending, which lists every row not met yet and every part not built yet, each
with its reason. `.ci/run` installs what is missing (make, patch, and numpy, scipy, pytest and
matplotlib from pip) and runs `make check`.

On 8 cores `.ci/run` took 12 minutes 7 seconds of wall time on a clean clone (57.7 CPU-minutes),
of which `signoff run` took 11.7 minutes. A tt osc run alone takes 2.75 CPU-minutes (`/usr/bin/time`
on its deck, one thread).

Layout
------

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, and the top level |
| rtl/ | cauxo_search.sv |
| tb/ | the d_cosim wrapper and the logic bench |
| benches/ | ngspice decks and their post scripts |
| cauxo/ | raw-file reader and measurements (Python) |
| tests/ | pytest cases and planted faults |
| signoff/ | configuration, locked limits and pending list |
| doc/ | design review, failures, plots |
