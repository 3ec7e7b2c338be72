* whole multiplier transfer at Y = +FS
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 1

.control
set num_threads=1
* KLU, a short Newton and gmin stepping at once, as in the dc testbench; the results do not move
option klu itl2=12 noopiter
dc vxd -1 1 0.05
wrdata transfer v(xh.xp,xh.xn) v(xh.yp,xh.yn) v(outp,outn)
.endc
.end
