* cauxo bypass_settle: entry to bypass from power-down with an AC-coupled sine on xin

* Run by benches/bypass_settle.py, which includes the corner's cells with every res_xhigh_po body
* scaled to the run's temperature, since ngspice drops the kit's temperature coefficient.
.param f_clock=16e6 c_couple=100p t_entry=1u

* supplies: vsup feeds the IP alone, vbench the bench's own cells
Vsup vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* bench references through their source impedances
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k
Ibias vbench ibias 10u
Rbias vbench ibias 10Meg

* the IP in bypass with code 0 and fine 0, enabled at t_entry
.include $ROOT/cells/cauxo.spice
Xip vdd vss xin xout vcm vref ibias tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo en tie_hi above clk_out cauxo
Xtie vss vss vbench vbench tie_hi tie_lo sky130_fd_sc_hd__conb_1
Ven_src en_src 0 PWL(0 0 {t_entry} 0 {t_entry + 1n} {vdd})
Ren en_src en 1k

* crystal's C0 and the pins, 1.5 pF each of pad, ESD and board; no crystal
C0 xin xout 3p
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p

* 0.2 V peak sine through 50 Ohm and 100 pF, about 0.17 V at xin once settled
Vsine sine_src 0 SIN(0 0.2 {f_clock})
Rsine sine_src sine_in 50
Ccouple sine_in xin {c_couple}

* Rf as this run has it, read from a copy of the load
Xrf_copy vss 0 rf_test cauxo_load
Vrf_test rf_test 0 0.1

* outputs, as the integrator's logic would load them
Xclk_load clk_out vss vss vbench vbench clk_buffered sky130_fd_sc_hd__buf_1
Xabove_load above vss vss vbench vbench above_buffered sky130_fd_sc_hd__buf_1

* bench wire loads
Cw_en en 0 5f
Cw_tie_hi tie_hi 0 5f
Cw_tie_lo tie_lo 0 10f
Cw_clk_buffered clk_buffered 0 10f
Cw_above_buffered above_buffered 0 5f

* After a power-down nothing holds the pins, so both start at 0 V with the coupling capacitor
* uncharged. At 1.6 V that is the furthest that xin can sit from vcm.
.ic v(xin)=0 v(xout)=0

.option num_threads=1
.option klu

.control
save v(xin) v(xout) v(clk_out) v(en) i(vrf_test)
tran 1n 60u 0 1n
write bypass_settle.raw v(xin) v(xout) v(clk_out) v(en)
let rf_ohm = 0.1 / abs(i(vrf_test)[length(time) - 1])
print rf_ohm
.endc
.end
