* cauxo bypass: external clock on xin, squared by the slicer with the core at code 0

* sine = 0: full-swing square with 1 ns edges through 50 Ohm, DC coupled
* sine = 1: 0.2 V peak sine through 50 Ohm and 100 pF, which leaves about 0.17 V at xin
.param sine=0 f_clock=16e6 c_couple=100p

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

* the IP, through its own top level, enabled and in bypass with code 0 and fine 0
.include $ROOT/cells/cauxo.spice
Xip vdd vss xin xout vcm vref ibias tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_hi tie_hi above clk_out cauxo
Xtie vss vss vbench vbench tie_hi tie_lo sky130_fd_sc_hd__conb_1

* crystal's C0 and the pins, 1.5 pF each of pad, ESD and board; no crystal
C0 xin xout 3p
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p

* external clock
* The source that is not selected sits behind 1 TOhm, so that one netlist holds both.
Vsquare square 0 PULSE(0 {vdd} 0 1n 1n {0.5 / f_clock - 1n} {1 / f_clock})
Rsquare square xin {50 + 1e12 * sine}
Vsine sine_src 0 SIN(0 0.2 {f_clock})
Rsine sine_src sine_in {50 + 1e12 * (1 - sine)}
Ccouple sine_in xin {c_couple}

* outputs, as the integrator's logic would load them
Xclk_load clk_out vss vss vbench vbench clk_buffered sky130_fd_sc_hd__buf_1
Xabove_load above vss vss vbench vbench above_buffered sky130_fd_sc_hd__buf_1

* bench wire loads
Cw_tie_hi tie_hi 0 5f
Cw_tie_lo tie_lo 0 10f
Cw_clk_buffered clk_buffered 0 10f
Cw_above_buffered above_buffered 0 5f

* Both pins start at vcm, where the bypass switches hold xout and re-centre xin, so that the
* 10 us window needs no settling first. The bypass_settle bench runs the entry from a rail.
.ic v(xin)=0.9 v(xout)=0.9

.option num_threads=1
.option klu

.control
save v(xin) v(xout) v(clk_out) i(vsup)
tran 0.25n 15u 0 0.25n
write bypass.raw v(xin) v(xout) v(clk_out) i(vsup)
.endc
.end
