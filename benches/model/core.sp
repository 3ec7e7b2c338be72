* diode pairs with the pairs they drive

vdd vdd 0 {vdd}
.param iu=9.6u

* drive x = y = v(s) on both diode pairs, 2 I_U a diode at zero
vs s 0 0

* X diodes into the quad, lower pair off, quad sources fed I_EE + I_B and I_B
bax vdd ax i='2*iu*(1+v(s))'
bbx vdd bx i='2*iu*(1-v(s))'
vsx sx 0 0.644
is1 s1 0 {2.6*iu}
is2 s2 0 {0.6*iu}
vdp dp 0 1.03
vdn dn 0 1.03
xcorex vdd ax bx sx 0 0 0 0 dp dn s1 s2 core

* Y diodes into the lower pair, quad off, lower drains held at the quad source level
bay vdd ay i='2*iu*(1+v(s))'
bby vdd by i='2*iu*(1-v(s))'
vsy sy 0 0.349
itail tail 0 {2*iu}
vl1 l1 0 0.657
vl2 l2 0 0.657
vlq lq 0 0.657
xcorey vdd 0 0 0 ay by sy tail lq lq l1 l2 core

.control
set num_threads=1
dc vs -0.9 0.9 0.05
wrdata core v(ax,bx) i(vdp) i(vdn) v(ay,by) i(vl1) i(vl2)

* report the quad's source difference and the lower tail for the fits
let quad_drive = @is1[dc] - @is2[dc]
let lower_drive = @itail[dc]
echo "drive = $&quad_drive $&lower_drive"
.endc
.end
