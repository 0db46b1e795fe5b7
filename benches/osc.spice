* cauxo osc: whole oscillator with its search, Q = 100 crystal

* The crystal is a time-scaled stand-in with Q = 100 (Rm 80 Ohm, Lm 85.8 uH, Cm 1.3 pF, C0 3 pF), so its
* envelope settles in about 2 us and dwell 8 at 1 MHz is long enough for a step. The start comes from
* the supply ramp, not from noise.
.param rm_ohm=80 lm_henry=85.8u cm_farad=1.3p

* supplies: vsup feeds the IP alone, vbench the bench's own cells
* The DC values serve the .op, .ac and .noise after the walk, the ramps the transient.
Vsup vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vbench vbench 0 DC {vdd} PWL(0 0 1u {vdd})
Vss vss 0 0

* bench references through their source impedances
Vcm_src vcm_src 0 DC 0.9 PWL(0 0 1u 0.9)
Rcm vcm_src vcm 10k
Vref_src vref_src 0 DC 1.245 PWL(0 0 1u 1.245)
Rref vref_src vref 10k
Ibias vbench ibias DC 10u PWL(0 0 1u 10u)
Rbias vbench ibias 10Meg

* the IP, through its own top level
.include $ROOT/cells/cauxo.spice
Xip vdd vss xin xout vcm vref ibias code0 code1 code2 code3 code4 fine en tie_lo above clk_out cauxo

* crystal and pins, 1.5 pF a pin of pad, ESD and board
Rm xin m1 {rm_ohm}
Lm m1 m2 {lm_henry}
Cm m2 xout {cm_farad}
C0 xin xout 3p
Cpin_xin xin 0 1.5p
Cpin_xout xout 0 1.5p

* test current for the .ac after the walk, zero in the transient
Iac xout xin dc 0 ac 1

* Rf's thermal noise for the .noise estimate
* The body of res_xhigh_po is a behavioural resistor in ngspice and makes no noise. Rrf_noise is
* set to Rf's value, as read from a copy of the load, and Vrf_noise shorts it, so its noise current
* flows in Vrf_noise. Frf_noise puts that current across xout and xin, where Rf sits. The gain is 0
* until the .noise run.
Vrf_noise rf_noise 0 0
Rrf_noise rf_noise 0 1Meg
Frf_noise xout xin Vrf_noise 0
Xrf_copy vss 0 rf_test cauxo_load
Vrf_test rf_test 0 0.1

* clock load
Xclk_load clk_out vss vss vbench vbench clk_buffered sky130_fd_sc_hd__buf_1

* search clock 1 MHz, reset released at 2 us, dwell 8
* The logic's own inputs come from the bench with 1 ns edges through 1 kOhm; only
* the lines that reach analog blocks pass kit cells.
Vclock clock_src 0 PULSE(0 {vdd} 0.5u 1n 1n 0.5u 1u)
Rclock clock_src clock 1k
Vreset reset_src 0 DC {vdd} PWL(0 0 2u 0 2.001u {vdd})
Rreset reset_src rst_n 1k
Ren reset_src en 1k
Xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
Xabove_buf above vss vss vdd vdd above_sense sky130_fd_sc_hd__buf_1

* start mode of the search: cold unless a variant deck sets warm and its start code
* Each line reaches the tie cell's high or low output through 1 Ohm and the other through 1 TOhm.
.param warm=0 start_code=0 start_fine=0
Rhi_warm warm_in tie_hi {1 + 1e12 * (1 - warm)}
Rlo_warm warm_in tie_lo {1 + 1e12 * warm}
Rhi_start_fine start_fine_in tie_hi {1 + 1e12 * (1 - start_fine)}
Rlo_start_fine start_fine_in tie_lo {1 + 1e12 * start_fine}
Rhi_start0 start0_in tie_hi {1 + 1e12 * (1 - (start_code - 2 * floor(start_code / 2)))}
Rlo_start0 start0_in tie_lo {1 + 1e12 * (start_code - 2 * floor(start_code / 2))}
Rhi_start1 start1_in tie_hi {1 + 1e12 * (1 - (floor(start_code / 2) - 2 * floor(start_code / 4)))}
Rlo_start1 start1_in tie_lo {1 + 1e12 * (floor(start_code / 2) - 2 * floor(start_code / 4))}
Rhi_start2 start2_in tie_hi {1 + 1e12 * (1 - (floor(start_code / 4) - 2 * floor(start_code / 8)))}
Rlo_start2 start2_in tie_lo {1 + 1e12 * (floor(start_code / 4) - 2 * floor(start_code / 8))}
Rhi_start3 start3_in tie_hi {1 + 1e12 * (1 - (floor(start_code / 8) - 2 * floor(start_code / 16)))}
Rlo_start3 start3_in tie_lo {1 + 1e12 * (floor(start_code / 8) - 2 * floor(start_code / 16))}
Rhi_start4 start4_in tie_hi {1 + 1e12 * (1 - floor(start_code / 16))}
Rlo_start4 start4_in tie_lo {1 + 1e12 * floor(start_code / 16)}

* search logic through d_cosim
.model sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
Asense [start_fine_in start4_in start3_in start2_in start1_in start0_in warm_in tie_lo en tie_lo tie_lo
+ above_sense rst_n clock]
+ [d_start_fine d_start4 d_start3 d_start2 d_start1 d_start0 d_warm d_bypass d_en d_dwell1 d_dwell0
+ d_above d_rst_n d_clock] sense
.model search d_cosim simulation="$ROOT/build/cosim/cauxo_search_cosim.so" delay=100p
Asearch [d_start_fine d_start4 d_start3 d_start2 d_start1 d_start0 d_warm d_bypass d_en d_dwell1 d_dwell0
+ d_above d_rst_n d_clock]
+ [d_fine d_weak d_done d_code4 d_code3 d_code2 d_code1 d_code0] search
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Adrive [d_fine d_weak d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [fine_bridge weak done code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge] drive

* code drivers, as the IP's logic would drive the core
* Each held line has a link from its bridge and a hold source behind 1 TOhm. After the walk the two
* swap, because d_cosim resets its outputs to zero at every new operating point.
Rlink_fine fine_bridge fine_in 1
Vhold_fine fine_level 0 0
Rhold_fine fine_level fine_in 1e12
Rlink_code4 code4_bridge code4_in 1
Vhold_code4 code4_level 0 0
Rhold_code4 code4_level code4_in 1e12
Rlink_code3 code3_bridge code3_in 1
Vhold_code3 code3_level 0 0
Rhold_code3 code3_level code3_in 1e12
Rlink_code2 code2_bridge code2_in 1
Vhold_code2 code2_level 0 0
Rhold_code2 code2_level code2_in 1e12
Rlink_code1 code1_bridge code1_in 1
Vhold_code1 code1_level 0 0
Rhold_code1 code1_level code1_in 1e12
Rlink_code0 code0_bridge code0_in 1
Vhold_code0 code0_level 0 0
Rhold_code0 code0_level code0_in 1e12
Xfine_buf fine_in vss vss vdd vdd fine sky130_fd_sc_hd__buf_1
Xcode4_buf code4_in vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xcode3_buf code3_in vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xcode2_buf code2_in vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xcode1_buf code1_in vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xcode0_buf code0_in vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1

* bench wire loads
Cw_clock clock 0 5f
Cw_rst_n rst_n 0 5f
Cw_en en 0 5f
Cw_above_sense above_sense 0 5f
Cw_tie_lo tie_lo 0 5f
Cw_tie_hi tie_hi 0 2f
Cw_clk_buffered clk_buffered 0 10f
Cw_weak weak 0 10f
Cw_done done 0 10f

* XSPICE cuts trtol to 1 when a bridge is present, which shrinks every step of the 16 MHz
* transient sevenfold. The bridges here only carry the search's slow lines, so the usual 7 stands.
.option xtrtol=7
.option num_threads=1

* KLU for the transient, which took 384 CPU-seconds at tt on the extracted core against 407 with
* Sparse. ngspice refuses .noise under KLU, so the control block turns to Sparse before the
* analyses after the walk, and those gave the same rneg_ohm to ten digits.
.option klu

.control
save v(vdd) v(xin) v(xout) v(m1) v(clk_out) v(done) v(weak) v(fine) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsup)

* walk until done, then the monitor's first sample one dwell later, which steps the code up once
* more when the amplitude sits inside the detector's hysteresis, and 25 us after that; a search that
* never ends runs to 500 us and fails in the post
stop when v(done) > 0.8
tran 2n 500u
let t_end = time[length(time) - 1] + 33e-6
let t_from = t_end - 10e-6
delete all
stop when time > $&t_end
resume
delete all
write osc.raw v(xin) v(xout) v(clk_out) v(done) v(weak) v(fine) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsup)

* amplitudes at the end of the run, for the noise estimate
meas tran xin_top max v(xin) from=$&t_from to=$&t_end
meas tran xin_bottom min v(xin) from=$&t_from to=$&t_end
meas tran xout_top max v(xout) from=$&t_from to=$&t_end
meas tran xout_bottom min v(xout) from=$&t_from to=$&t_end
let amplitude_end = (xin_top - xin_bottom) / 2
let amplitude_xout_end = (xout_top - xout_bottom) / 2

* crystal drive level, Rm times the mean square of the motional current
* It is taken after calibration and over the last microsecond at code 31, before the first step of
* the walk, where the drive is highest. The motional current at a given swing is set by the load
* network, not by Cm, so the figures hold for a full-Q crystal of the same Rm.
let rm_drive = @rm[resistance]
let motional = (v(xin) - v(m1)) / rm_drive
let code_sum = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)
let full_level = 30.5 * v(vdd)[length(time) - 1]
meas tran t_first_step when code_sum=$&full_level fall=1 td=3u
let t_full_from = t_first_step - 1e-6
meas tran motional_cal rms motional from=$&t_from to=$&t_end
meas tran motional_full rms motional from=$&t_full_from to=$&t_first_step
let drive_cal_uw = rm_drive * motional_cal * motional_cal * 1e6
let drive_full_uw = rm_drive * motional_full * motional_full * 1e6
print drive_cal_uw drive_full_uw

* length of the walk in dwells of 8 search clocks at 1 MHz, from its first code change to done
* A warm start changes the code at the first above, so this counts its dwells from there.
let done_level = v(vdd)[length(time) - 1] / 2
meas tran t_done when v(done)=$&done_level rise=1
let walk_dwells = floor((t_done - t_first_step) / 8e-6 + 0.5)
print walk_dwells

* hold the found code and open the motional arm, leaving C0
let top = length(time) - 1
let half = v(vdd)[top] / 2
let code_walk = (v(code0)[top] gt half) + 2 * (v(code1)[top] gt half) + 4 * (v(code2)[top] gt half) + 8 * (v(code3)[top] gt half) + 16 * (v(code4)[top] gt half) + 32 * (v(fine)[top] gt half)
foreach line fine code4 code3 code2 code1 code0
  let level = (v($line)[top] gt half) * v(vdd)[top]
  alter rlink_$line = 1e12
  alter rhold_$line = 1
  alter vhold_$line dc = $&level
end
alter rm = 1e12
let rm_ac_ohm = @rm[resistance]
print rm_ac_ohm

* operating point at the found code
* The poly resistors admit a false solution with xin far from vcm, which the rneg bench met at two
* codes. It is solved again with a 1 GOhm shunt on every node, and a point that stays false, or a
* code that differs from the one the walk found, stops the run before rneg_ohm and pn_floor_dbc.
option sparse
option rshunt=1e12
save all
op
set shunt_ohm = 1e12
if abs(v(xin) - v(vcm)) > 0.3
  option rshunt=1e9
  op
  set shunt_ohm = 1e9
end
echo "rshunt_ohm = $shunt_ohm"
let high = v(vdd) / 2
let code_op = (v(code0) gt high) + 2 * (v(code1) gt high) + 4 * (v(code2) gt high) + 8 * (v(code3) gt high) + 16 * (v(code4) gt high) + 32 * (v(fine) gt high)
let vxin_op = v(xin)
let vxout_op = v(xout)
let vtail_op = v(xip.xcore.tail)
print code_op vxin_op vxout_op vtail_op
if abs(vxin_op - v(vcm)) > 0.3 or abs(vxout_op - v(vcm)) > 0.3 or code_op ne tran1.code_walk
  echo "osc: false operating point after the walk (xin $&vxin_op V, xout $&vxout_op V, code $&code_op against $&tran1.code_walk)"
  quit 1
end
let rf_ohm = 0.1 / abs(i(vrf_test))
print rf_ohm
set rf_ohm = $&rf_ohm
ac lin 3 15.9meg 16.1meg
let zx = v(xin) - v(xout)
let rneg_all = -real(zx)
let rneg_ohm = rneg_all[1]
print rneg_ohm
let slicer_gain = abs(v(xip.xslicer.nout)[1] / zx[1])
set slicer_gain = $&slicer_gain

* phase-noise floor, an estimate from .noise at the operating point after the walk
* The gate's part is Sv(xin) / A_xin^2. The slicer's part is its own input noise against the slope
* 2 pi f (A_xin + A_xout) of xin - xout at the crossing, in the same form. Its own noise is taken
* at nout, the end of its first stage, referred back through the gain from xin - xout, less the
* noise that xin - xout itself carries there.
alter rrf_noise = $rf_ohm
alter frf_noise gain = 1
* ngspice numbers every plot from one count, so the retried op above shifts the names of the ac
* and noise plots. Each figure is read from the plot just made and kept in a variable.
noise v(xin) Iac lin 3 15.9meg 16.1meg
setplot previous
let density = onoise_spectrum[1]
set xin_noise = $&density
noise v(xin, xout) Iac lin 3 15.9meg 16.1meg
setplot previous
let density = onoise_spectrum[1]
set network_noise = $&density
noise v(xip.xslicer.nout) Iac lin 3 15.9meg 16.1meg
setplot previous
let density = onoise_spectrum[1]
set nout_noise = $&density
let xin_noise = $xin_noise
let network_noise = $network_noise
let nout_noise = $nout_noise
let slicer_density = nout_noise * nout_noise / ($slicer_gain * $slicer_gain) - network_noise * network_noise
let swing = tran1.amplitude_end + tran1.amplitude_xout_end
let pn_xin = xin_noise * xin_noise / (tran1.amplitude_end * tran1.amplitude_end)
let pn_slicer = slicer_density / (swing * swing)
let pn_xin_dbc = 10 * log10(pn_xin)
let pn_slicer_dbc = 10 * log10(pn_slicer)
let pn_floor_dbc = 10 * log10(pn_xin + pn_slicer)
echo "pn_xin_dbc = $&pn_xin_dbc"
echo "pn_slicer_dbc = $&pn_slicer_dbc"
echo "pn_floor_dbc = $&pn_floor_dbc"
.endc
