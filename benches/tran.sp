* nowlan_quad product transient
.include benches/harness.spice

vdd vdd 0 pwl(0 0 10u {vdd})
xh vdd vdd xd yd outp outn harness

* X a 1 kHz full-scale sine, Y stepped +FS, 0, -FS with 10 ns edges
vxd xd 0 sin(0 1 1k)
vyd yd 0 pwl(0 1 1.2m 1 1.20001m 0 2.2m 0 2.20001m -1 3.2m -1)

.control
set num_threads=1
save xh.xp xh.xn xh.yp xh.yn xh.vref outp outn
tran 200n 3.2m 0 1u
let vx = v(xh.xp) - v(xh.xn)
let vyin = v(xh.yp) - v(xh.yn)
let vout = v(outp) - v(outn)
wrdata tran.txt vx vyin v(xh.vref) vout
.endc
.end
