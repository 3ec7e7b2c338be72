* nowlan_quad over one rectified line cycle
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness

* X a full-wave rectified 50 Hz sine of FS from 100 us, after the operating point has settled
vline line 0 sin(0 1 50 100u)
bxd xd 0 v = abs(v(line))

* Y at +FS/2
vyd yd 0 0.5

.control
set num_threads=1
save xh.xp xh.xn xh.yp xh.yn xh.vref outp outn

* record one rectified cycle, 10 ms, at 1 us steps at most
* The post takes the last 10 ms twice to make the whole line period that the THD needs, so the record
* starts 10 us early to hold the cycle's first point.
tran 1u 10.1m 90u 1u
let vx = v(xh.xp) - v(xh.xn)
let vyin = v(xh.yp) - v(xh.yn)
let vout = v(outp) - v(outn)
wrdata linecycle.txt vx vyin v(xh.vref) vout
.endc
.end
