* diode pairs with the pairs they drive

vdd vdd 0 {vdd}
.param iu=9.6u

* drive x = y = v(s) on both diode pairs, at v(z) times the diode currents of the multiplier
vs s 0 0
vz z 0 1

* X diodes into the quad, lower pair off, quad sources fed the lower pair's currents at Y = +FS plus I_B
bax vdd ax i='iu*v(z)*(1+v(s))'
bbx vdd bx i='iu*v(z)*(1-v(s))'
vsx sx 0 0.642
is1 s1 0 {2.83*iu}
is2 s2 0 {1.17*iu}
vdp dp 0 1.00
vdn dn 0 1.00
xcorex vdd ax bx sx 0 0 0 0 dp dn s1 s2 core

* Y diodes into the lower pair. The quad, its X diodes driven to x = 0.999, carries the S1 drain to
* vl1 and the S2 drain to vl2, so each lower drain sits at its quad source level as in the multiplier.
bay vdd ay i='2.8*iu*v(z)*(1+v(s))'
bby vdd by i='2.8*iu*v(z)*(1-v(s))'
vsy sy 0 0.350
itail tail 0 {2.8*iu}
bqa vdd qa i='1.999*iu'
bqb vdd qb i='0.001*iu'
vsq sq 0 0.642
ib1 l1 0 {0.6*iu}
ib2 l2 0 {0.6*iu}
vl1 lq1 0 1.00
vl2 lq2 0 1.00
xcorey vdd qa qb sq ay by sy tail lq1 lq2 l1 l2 core

.control
set num_threads=1

* sweep at Z = VREF
dc vs -0.9 0.9 0.05
wrdata core v(ax,bx) i(vdp) i(vdn) v(ay,by) i(vl1) i(vl2)
let scale = v(z)[0]
set scale_ref = $&scale

* sweep with the diode currents at z = 1/3, I_EE and I_B kept on VREF. The diode sources stay at
* their VREF levels, which moves no slope because each diode's body is tied to its source.
alter vz dc = 0.333333
dc vs -0.9 0.9 0.05
wrdata core_z04 v(ax,bx) i(vdp) i(vdn) v(ay,by) i(vl1) i(vl2)
let scale = v(z)[0]

* report the quad's source difference, the lower tail and the diode current scales for the fits
let quad_drive = @is1[dc] - @is2[dc]
let lower_drive = @itail[dc]
echo "drive = $&quad_drive $&lower_drive"
echo "diode_scale = $scale_ref $&scale"
.endc
.end
