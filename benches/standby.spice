cauxo standby: supply current of the IP with en low

* The current is read from a transient after the supply ramp, not from .op, because a failed
* operating point would leave the detector's hysteresis undefined.

* supplies: vsup feeds the IP alone, vbench the bench's own cells
Vsup vdd 0 PWL(0 0 1u {vdd})
Vbench vbench 0 PWL(0 0 1u {vdd})
Vss vss 0 0

* bench references through their source impedances
* ibias is fed from the bench supply, so its 10 uA is not the IP's
Vcm_src vcm_src 0 PWL(0 0 1u 0.9)
Rcm vcm_src vcm 10k
Vref_src vref_src 0 PWL(0 0 1u 1.245)
Rref vref_src vref 10k
Ibias vbench ibias PWL(0 0 1u 10u)
Rbias vbench ibias 10Meg

* the IP, through its own top level
.include $ROOT/cells/cauxo.spice
Xip vdd vss xin xout vcm vref ibias tie_hi tie_hi tie_hi tie_hi tie_hi tie_lo en tie_lo above clk_out cauxo

* crystal and pins of the osc bench
Rm xin m1 80
Lm m1 m2 85.8u
Cm m2 xout 1.3p
C0 xin xout 3p
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p

* search in reset: code 31 and fine 0 from a tie cell, bypass low
* The tie cell and the output loads sit on the bench supply, so their leakage is not counted.
Xtie vss vss vbench vbench tie_hi tie_lo sky130_fd_sc_hd__conb_1

* en held low
Ven en_src 0 0
Ren en_src en 1k

* output loads
Xclk_load clk_out vss vss vbench vbench clk_buffered sky130_fd_sc_hd__buf_1
Xabove_load above vss vss vbench vbench above_buffered sky130_fd_sc_hd__buf_1

* bench wire loads
Cw_en en 0 5f
Cw_tie_lo tie_lo 0 5f
Cw_tie_hi tie_hi 0 5f
Cw_clk_buffered clk_buffered 0 10f
Cw_above_buffered above_buffered 0 10f

.csparam vhalf={vdd/2}
.option num_threads=1
.save v(clk_out) v(above) v(xin) v(xout) i(vsup)

.control
* At ff and 85 C most of idd_ua is the off current of the core's lvt mirror output, which is
* still charging xout in this window, so the end voltages of the crystal pins are printed too.
tran 5n 11u
meas tran supply_a avg i(vsup) from=6u to=11u
let top = length(time) - 1
let idd_ua = -supply_a*1e6
let outputs_high = (v(clk_out)[top] gt vhalf) + (v(above)[top] gt vhalf)
let xin_end = v(xin)[top]
let xout_end = v(xout)[top]
echo "idd_ua = $&idd_ua"
echo "outputs_high = $&outputs_high"
echo "xin_end = $&xin_end"
echo "xout_end = $&xout_end"
.endc
.end
