cauxo bias: output currents of the bias cell into loads at their oscillator voltages, and off with en low

.include $ROOT/cells/cauxo_bias.spice

* supply, bench current and modes
Vsup vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Ven en 0 {vdd}
Vbypass bypass 0 0
Xbias vdd vss ibias en bypass iref idet islc cauxo_bias

* loads
* Each output is held at its voltage in the oscillator at tt (operating point of the rneg bench,
* code 31), and its source reads the current.
.param v_iref=0.672 v_idet=0.730 v_islc=0.704
Viref iref 0 {v_iref}
Videt idet 0 {v_idet}
Vislc islc 0 {v_islc}

.option num_threads=1

.control
op
let iref_err_pct = (i(viref) / 10u - 1) * 100
let idet_err_pct = (i(videt) / 5u - 1) * 100
let islc_err_pct = (i(vislc) / 5u - 1) * 100
print iref_err_pct idet_err_pct islc_err_pct

* power-down
* With en low the pull-downs hold every output at vss, as the load's mirror gate then sits, so
* the outputs are held there and what they still source is leakage.
alter ven dc=0
alter viref dc=0
alter videt dc=0
alter vislc dc=0
op
let off_na = abs(i(viref)) * 1e9
if abs(i(videt)) * 1e9 > off_na
  let off_na = abs(i(videt)) * 1e9
end
if abs(i(vislc)) * 1e9 > off_na
  let off_na = abs(i(vislc)) * 1e9
end
print off_na
.endc
.end
