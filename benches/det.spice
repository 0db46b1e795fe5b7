cauxo detector threshold
Vdd vdd 0 {vdd}
Va a 0 0
Xbuf a 0 0 vdd vdd x sky130_fd_sc_hd__buf_1
.control
op
print v(x)
let t = vector(10)
let b = t gt 4.5
print b
let c = b[1,9] - b[0,8]
print c
let s = mean(abs(c))*length(c)
print s
.endc
.end
