* cauxo osc with a 20 Ohm crystal, which the coarse range alone leaves above the amplitude window
.include osc.spice

* Q = 100 at 16 MHz loaded, as in the osc bench, with a quarter of its motional resistance
.param rm_ohm=20 lm_henry=25.5u cm_farad=6.37p
