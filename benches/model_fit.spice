* cauxo model fit: block runs of core, load, detector and slicer for the envelope model

* benches/model.py puts the corner's models and cells after the title line and writes the control
* block, which walks every code of both ranges.

* supply, references and bias
Vsup vdd 0 {vdd}
Vss vss 0 0
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k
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

* small-signal network, as in the rneg bench: every block on xin and xout, pins and C0, no motional arm
Xbias vdd vss ibias code_hi code_lo iref idet islc cauxo_bias
Xcore vdd vss xin xout vcm iref d0 d1 d2 d3 d4 dfine cauxo_core
Xload vss xin xout cauxo_load
Xdet vdd vss xin vcm vref idet code_hi code_lo above cauxo_det
Xslicer vdd vss xin xout vcm islc code_hi code_lo clk_out cauxo_slicer
Xabove_load above vss vss vdd vdd above_buffered sky130_fd_sc_hd__buf_1
Xclk_load clk_out vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
Cw_above_buffered above_buffered 0 5f
Cw_clk_buffered clk_buffered 0 10f
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p
C0 xin xout 3p
Iac xout xin dc 0 ac 1

* node capacitances: the blocks on xin and xout, without pins, each node driven in turn
* Their own references keep them apart from the network, which swings hundreds of volts in .ac.
Vcm_node vcm_node_src 0 0.9
Rcm_node vcm_node_src vcm_node 10k
Vref_node vref_node_src 0 1.245
Rref_node vref_node_src vref_node 10k
Xbias_node vdd vss ibias_node code_hi code_lo iref_node idet_node islc_node cauxo_bias
Ibias_node vdd ibias_node 10u
Rbias_node vdd ibias_node 10Meg
Xcore_node vdd vss xin_node xout_node vcm_node iref_node d0 d1 d2 d3 d4 dfine cauxo_core
Xload_node vss xin_node xout_node cauxo_load
Xdet_node vdd vss xin_node vcm_node vref_node idet_node code_hi code_lo above_node cauxo_det
Xslicer_node vdd vss xin_node xout_node vcm_node islc_node code_hi code_lo clk_node cauxo_slicer
Xabove_node above_node vss vss vdd vdd above_node_buffered sky130_fd_sc_hd__buf_1
Xclk_node clk_node vss vss vdd vdd clk_node_buffered sky130_fd_sc_hd__buf_1
Vxin_node xin_node 0 dc 0.9 ac 0
Vxout_node xout_node 0 dc 0.9 ac 0

* the load alone, for its MIM
Xload_alone vss xin_alone xout_alone cauxo_load
Vxin_alone xin_alone 0 dc 0.9 ac 0
Vxout_alone xout_alone 0 dc 0.9 ac 0

.option num_threads=1

* The poly resistors of Rf admit a false operating point with xin far outside the rails. At tt and
* coarse 29, gmin stepping ended there (xin near -1e8 V) in spite of the rneg bench's 1 TOhm shunt,
* and neither nodesets at vcm nor a 1 GOhm path to vcm helped. Source stepping found the real one,
* so gmin stepping is off, and benches/model.py checks every operating point.
.option rshunt=1e12
.option gminsteps=0
