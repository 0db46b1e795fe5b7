* cauxo model core: DC transfer of the core with xout held, for the envelope model

* benches/model.py puts the corner's models and cells after the title line and writes the control
* block, which holds xout at the level that model_fit.spice found for each code and ramps xin.

* supply, references and bias
Vsup vdd 0 {vdd}
Vss vss 0 0
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* code lines from a kit tie cell
* Each line reaches the high or the low output through 1 Ohm and the other through 1 TOhm, so the
* control block sets a code by altering resistors and the netlist stays the same.
Xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
Rhi0 d0 code_hi 1
Rlo0 d0 code_lo 1e12
Rhi1 d1 code_hi 1
Rlo1 d1 code_lo 1e12
Rhi2 d2 code_hi 1
Rlo2 d2 code_lo 1e12
Rhi3 d3 code_hi 1
Rlo3 d3 code_lo 1e12
Rhi4 d4 code_hi 1
Rlo4 d4 code_lo 1e12
Rhi5 dfine code_hi 1e12
Rlo5 dfine code_lo 1

* DC transfer of the core: xout held at its operating level, xin ramped over vcm +- 0.9 V
* The ramp is a transient at 1 V/ms, which stands in for a .dc and differs from one by 0.3 uA in
* 330 uA at tt. signoff runs ngspice in its HSPICE-compatible mode, where a .dc of this circuit fell
* into gmin stepping at about one point in five and ran ten times longer than the ramp.
Xbias vdd vss ibias code_hi code_lo iref idet islc cauxo_bias
Rdet_load idet 0 50k
Rslc_load islc 0 50k
Xcore vdd vss xin_sweep xout_sweep vcm iref d0 d1 d2 d3 d4 dfine cauxo_core
Vxin_sweep xin_sweep 0 DC 0 PWL(0 0 1.8m 1.8)
Vxout_hold xout_sweep 0 0.9

.option num_threads=1
.option rshunt=1e12
