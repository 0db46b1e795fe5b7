cauxo model trip: detector threshold over a wide range of amplitude, by the det bench's method

* The circuit is the det bench's. The coarse ramp spans 0.70 to 0.15 V, where the det bench's
* spans 0.40 to 0.29 V, so that the model still gets a trip from a detector far off its design.
* The ramps run at twice the det bench's rates. Its own note puts the lag of the fine ramp near
* 0.4 mV at 0.25 mV/us, so about 0.8 mV here.

* bias and references
Vdd vdd 0 {vdd}
Ibias vdd nbias 10u
Rbias vdd nbias 10meg
Xbias vdd 0 nbias vdd 0 iref idet islc cauxo_bias
Rref_load iref 0 50k
Rslc_load islc 0 50k
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 10k
Vref_src vref_src 0 1.245
Rref vref_src vref 10k

* xin drive through the det bench's 200 Ohm and 13.8 pF
.param f0=16e6
.param l0=0.70 l1=0.70 l2=0.15
.param t0=1u t1=1.5u t2=4u t3=59u t4=60u
Venv env 0 PWL(0 {l0} {t0} {l0} {t1} {l1} {t2} {l1} {t3} {l2} {t4} {l2})
Bxin xin_src 0 V = v(vcm) + v(env)*sin(2*pi*f0*time)
Rxin xin_src xin 200
Cxin xin 0 13.8p

* detector and its load
Xdet vdd 0 xin vcm vref idet vdd 0 above cauxo_det
Xload above 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1

* fundamentals of xin and vcm about vcm's DC level
* The detector's input network puts a few mV of the drive on vcm. The detector
* does not see that ripple, so the gate amplitude is taken about the source.
Bxin_sin xin_sin 0 V = (v(xin)-v(vcm_src))*sin(2*pi*f0*time)
Bxin_cos xin_cos 0 V = (v(xin)-v(vcm_src))*cos(2*pi*f0*time)
Bvcm_sin vcm_sin 0 V = (v(vcm)-v(vcm_src))*sin(2*pi*f0*time)
Bvcm_cos vcm_cos 0 V = (v(vcm)-v(vcm_src))*cos(2*pi*f0*time)
Bwindow window 0 V = 1

.csparam vhalf={vdd/2}
.csparam period={1/f0}
.option num_threads=1
.save v(above) v(env) v(xin) v(vcm)
.save v(xin_sin) v(xin_cos) v(vcm_sin) v(vcm_cos) v(window)

.control
* coarse ramp, 10 mV/us down from 0.70 V
tran 1n 60u 0 3n
meas tran t_coarse when v(above)=$&vhalf fall=1 from=4u
meas tran a_coarse find v(env) at=t_coarse
let fine_high = a_coarse + 0.045
let fine_start = a_coarse + 0.030
let fine_stop = a_coarse + 0.002
set fine_high = $&fine_high
set fine_start = $&fine_start
set fine_stop = $&fine_stop
destroy all

* fine ramp, 0.5 mV/us through the coarse trip
alterparam l0 = $fine_high
alterparam l1 = $fine_start
alterparam l2 = $fine_stop
alterparam t0 = 2u
alterparam t1 = 2.5u
alterparam t2 = 6.5u
alterparam t3 = 62.5u
alterparam t4 = 63u
reset
tran 1n 63u 0 3n
meas tran t_trip when v(above)=$&vhalf fall=1 from=8.5u to=62.5u

* gate amplitude and vcm ripple over four periods about the trip
* A window outside the run integrates to zero, so the division fails there.
let t_from = t_trip - 2*period
let t_to = t_trip + 2*period
meas tran xin_sin_integral integ v(xin_sin) from=$&t_from to=$&t_to
meas tran xin_cos_integral integ v(xin_cos) from=$&t_from to=$&t_to
meas tran vcm_sin_integral integ v(vcm_sin) from=$&t_from to=$&t_to
meas tran vcm_cos_integral integ v(vcm_cos) from=$&t_from to=$&t_to
meas tran window_length integ v(window) from=$&t_from to=$&t_to
let a_gate = 2*sqrt(xin_sin_integral^2 + xin_cos_integral^2)/window_length
let vcm_ripple = 2*sqrt(vcm_sin_integral^2 + vcm_cos_integral^2)/window_length
let trip_mv = a_gate*1000
let vcm_ripple_mv = vcm_ripple*1000
echo "trip_mv = $&trip_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
.endc
.end
