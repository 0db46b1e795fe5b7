cauxo slicer block: clock duty of the slicer alone with an ideal bias current

.include $ROOT/cells/cauxo_slicer.spice

* supplies and bias
* Vislc reads the ideal 5 uA that stands in for the bias cell's islc output.
Vslc vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0
Iib vbench ib_in 5u
Vislc ib_in ib 0
Vcm vcm 0 0.9

* crystal nodes at the calibrated amplitude, as in the slicer bench
.param f0=16e6 a_xin=0.36 a_xout=0.378 rsource=200 cnode=13.8p
.param divider={1/sqrt(1 + (6.283185307*f0*rsource*cnode)**2)}
Bxin xin_src 0 V = v(vcm) + a_xin/divider*sin(6.283185307*f0*time)
Bxout xout_src 0 V = v(vcm) - a_xout/divider*sin(6.283185307*f0*time)
Rxin xin_src xin {rsource}
Rxout xout_src xout {rsource}
Cxin xin 0 {cnode}
Cxout xout 0 {cnode}

* slicer, and one gate with its wiring on clk_out
Xslicer vdd vss xin xout vcm ib vdd vss clk_out cauxo_slicer
Cclk_load clk_out 0 5f

.option num_threads=1

.control
save v(clk_out) i(vslc) i(vislc)
tran 10p 1.5u 0 50p
write slicer.raw v(clk_out) i(vslc) i(vislc)
.endc
.end
