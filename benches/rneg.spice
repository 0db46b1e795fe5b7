* cauxo rneg: negative resistance of core and load at code 31, 16 MHz

.include $ROOT/cells/cauxo_bias.spice
.include $ROOT/cells/cauxo_load.spice
.include $ROOT/cells/cauxo_det.spice
.include $ROOT/cells/cauxo_slicer.spice

* supply and bench references
Vsup vdd 0 {vdd}
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* code 31, coarse range, from a kit tie cell
Xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
Vss vss 0 0

* the IP's blocks as in the oscillator, so that xin and xout carry every load they have there
Xbias vdd vss ibias iref idet islc cauxo_bias
Xcore vdd vss xin xout vcm iref code_hi code_hi code_hi code_hi code_hi code_lo cauxo_core
Xload vss xin xout cauxo_load
Xdet vdd vss xin vcm vref idet above cauxo_det
Xslicer vdd vss xin xout islc clk_out cauxo_slicer

* loads of the detector and slicer outputs, as in the oscillator
Xabove_load above vss vss vdd vdd above_buffered sky130_fd_sc_hd__buf_1
Xclk_load clk_out vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
Cw_above_buffered above_buffered 0 5f
Cw_clk_buffered clk_buffered 0 10f

* pins: 1.5 pF each of pad, ESD and board, and the crystal's C0
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p
C0 xin xout 3p

* test current across the crystal's terminals
Iac xout xin dc 0 ac 1

.option num_threads=1

* At tt, 85 C and 1.98 V the operating point settled with xin at -7e14 V, a false solution that
* the poly resistor model admits, and a nodeset at vcm cured it in one netlist order only. A 1 TOhm
* shunt on every node rules out such a solution and moves rneg by less than 0.01 Ohm.
.option rshunt=1e12

.control
op
let vxin_dc = v(xin)
let vxout_dc = v(xout)
let vtail_dc = v(xcore.tail)
print vxin_dc vxout_dc vtail_dc
ac lin 3 15.9meg 16.1meg
let zx = v(xin) - v(xout)
let rneg_all = -real(zx)
let rneg_ohm = rneg_all[1]
print rneg_ohm
.endc
