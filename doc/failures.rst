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
