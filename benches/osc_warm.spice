* cauxo osc with a warm start from the code at which the cold walk ends at tt
.include osc.spice

* The cold tt walk raises done at coarse 10, and the monitor's first sample then steps it to 11,
* because code 10 sits inside the detector's hysteresis. The start code is the code at done, which
* the integrator stores. Started from 11, the warm walk passes 10 with above still high and ends
* one dwell later (4 dwells in the CI run of commit 753615f).
.param warm=1 start_code=10 start_fine=0
