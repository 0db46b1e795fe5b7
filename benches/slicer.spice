cauxo slicer: clock duty of the slicer alone, driven by antiphase sines

.include $ROOT/cells/cauxo_bias.spice
.include $ROOT/cells/cauxo_slicer.spice

* supplies, bias and reference as in the oscillator
* The slicer has its own supply, and Vislc reads the current that it takes from the bias cell.
Vsup vdd 0 {vdd}
Vslc vdd_slc 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Xbias vdd vss ibias vdd vss iref idet islc cauxo_bias
Vcm vcm 0 0.9

* the core's reference and the detector's bias end in about their diodes' load
Rref_load iref vss 50k
Rdet_load idet vss 100k

* crystal nodes at the calibrated amplitude
* In the osc runs xout swings about 5% more than xin. Each source sits behind 200 Ohm into
* 13.8 pF (MIM, pin and wiring), and its amplitude is raised by the loss of that divider.
.param f0=16e6 a_xin=0.36 a_xout=0.378 rsource=200 cnode=13.8p
.param divider={1/sqrt(1 + (6.283185307*f0*rsource*cnode)**2)}
Bxin xin_src 0 V = v(vcm) + a_xin/divider*sin(6.283185307*f0*time)
Bxout xout_src 0 V = v(vcm) - a_xout/divider*sin(6.283185307*f0*time)
Rxin xin_src xin {rsource}
Rxout xout_src xout {rsource}
Cxin xin 0 {cnode}
Cxout xout 0 {cnode}

* slicer and its clock load
Vislc islc islc_in 0
Xslicer vdd_slc vss xin xout vcm islc_in vdd vss clk_out cauxo_slicer
Xclk_load clk_out vss vss vbench vbench clk_buffered sky130_fd_sc_hd__buf_1
Cw_clk_buffered clk_buffered 0 10f

.option num_threads=1

.control
save v(clk_out) i(vslc) i(vislc)
tran 10p 1.5u 0 50p
write slicer.raw v(clk_out) i(vslc) i(vislc)
.endc
.end
