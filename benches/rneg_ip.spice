* cauxo rneg of the whole IP: negative resistance at one code, 16 MHz, every block present

.include $ROOT/cells/cauxo.spice

* supply and bench references
Vsup vdd 0 {vdd}
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg

* code and range, from a kit tie cell
* Each line reaches the tie cell's high or low output through 1 Ohm and the other through 1 TOhm,
* chosen by its bit, so that a sweep of code changes no netlist line.
.param code=31 fine=0
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
Xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
Vss vss 0 0
Rhi0 d0 code_hi {1 + 1e12 * (1 - bit0)}
Rlo0 d0 code_lo {1 + 1e12 * bit0}
Rhi1 d1 code_hi {1 + 1e12 * (1 - bit1)}
Rlo1 d1 code_lo {1 + 1e12 * bit1}
Rhi2 d2 code_hi {1 + 1e12 * (1 - bit2)}
Rlo2 d2 code_lo {1 + 1e12 * bit2}
Rhi3 d3 code_hi {1 + 1e12 * (1 - bit3)}
Rlo3 d3 code_lo {1 + 1e12 * bit3}
Rhi4 d4 code_hi {1 + 1e12 * (1 - bit4)}
Rlo4 d4 code_lo {1 + 1e12 * bit4}
Rhi_fine dfine code_hi {1 + 1e12 * (1 - fine)}
Rlo_fine dfine code_lo {1 + 1e12 * fine}

* the IP, enabled and out of bypass
Xip vdd vss xin xout vcm vref ibias d0 d1 d2 d3 d4 dfine code_hi code_lo above clk_out cauxo

* loads of the detector and slicer outputs, as in the oscillator
Xabove_load above vss vss vdd vdd above_buffered sky130_fd_sc_hd__buf_1
Xclk_load clk_out vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
Cw_above_buffered above_buffered 0 5f
Cw_clk_buffered clk_buffered 0 10f

* pins: 1.5 pF each of pad, ESD and board, and the crystal's C0 (3 pF unless a sweep sets it)
.param c0_pf=3
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p
C0 xin xout {c0_pf * 1p}

* test current across the crystal's terminals
Iac xout xin dc 0 ac 1

.option num_threads=1

* At tt, 85 C and 1.98 V the operating point settled with xin at -7e14 V, a false solution that
* the poly resistor model admits, and a nodeset at vcm cured it in one netlist order only. A 1 TOhm
* shunt on every node rules out such a solution and moves rneg by less than 0.01 Ohm.
.option rshunt=1e12

.control
op

* false operating point, solved again with a 1 GOhm shunt as in the rneg bench of the blocks
set shunt_ohm = 1e12
if abs(v(xin) - v(vcm)) > 0.3
  option rshunt=1e9
  op
  set shunt_ohm = 1e9
end
echo "rshunt_ohm = $shunt_ohm"

* the code as the core's lines carry it
let high = v(vdd) / 2
let code_read = (v(d0) gt high) + 2 * (v(d1) gt high) + 4 * (v(d2) gt high) + 8 * (v(d3) gt high) + 16 * (v(d4) gt high)
let fine_read = v(dfine) gt high
print code_read fine_read
let vxin_dc = v(xin)
let vxout_dc = v(xout)
print vxin_dc vxout_dc
if abs(vxin_dc - v(vcm)) > 0.3
  echo "false operating point: xin at $&vxin_dc V, so no rneg_ohm"
else
  ac lin 3 15.9meg 16.1meg
  let zx = v(xin) - v(xout)
  let rneg_all = -real(zx)
  let rneg_ohm = rneg_all[1]
  print rneg_ohm
end
.endc
