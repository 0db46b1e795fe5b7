raw-file test deck (make_raw.py turns its output into the test cases)
vsup vdd 0 dc 1.8
r1 vdd mid 1k
r2 mid 0 2k
vin a 0 dc 0.9 sin(0.9 0.37 1meg) ac 1
r3 a b 1k
c3 b 0 1p

.control
set num_threads=1
tran 20n 1u
write tiny_binary.raw v(a) v(b) v(mid) i(vsup)
ac dec 2 1meg 1g
set appendwrite
write tiny_binary.raw v(b) i(vsup)
unset appendwrite
set filetype=ascii
setplot tran1
write tiny_ascii.raw v(a) v(b) v(mid) i(vsup)
setplot ac1
set appendwrite
write tiny_ascii.raw v(b)
.endc
.end
