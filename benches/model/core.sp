* diode pairs with the pairs they drive

.include drive.spice
vdd vdd 0 {vdd}

* currents and levels of the multiplier's operating point; m_y is the Y modulation at full scale
.param iox='(i_xcore_ax + i_xcore_bx)/2' ioy='(i_xcore_ay + i_xcore_by)/2'
.param iee='-i_xcore_tail' ib='-(i_xcore_s1 + i_xcore_s2)/2' my=0.5952

* drive x = y = v(s) on both diode pairs, at v(z) times the diode currents of the multiplier
vs s 0 0
vz z 0 1

* X diodes into the quad, lower pair off, quad sources fed the lower pair's currents at Y = +FS plus I_B
bax vdd ax i='iox*v(z)*(1+v(s))'
bbx vdd bx i='iox*v(z)*(1-v(s))'
vsx sx 0 {v_sx}
is1 s1 0 {iee*(1+my)/2 + ib}
is2 s2 0 {iee*(1-my)/2 + ib}
vdp dp 0 {v_dp}
vdn dn 0 {v_dn}
xcorex vdd ax bx sx 0 0 0 0 dp dn s1 s2 core

* Y diodes into the lower pair. The quad, its X diodes driven to x = 0.999, carries the S1 drain to
* vl1 and the S2 drain to vl2, so each lower drain sits at its quad source level as in the multiplier.
bay vdd ay i='ioy*v(z)*(1+v(s))'
bby vdd by i='ioy*v(z)*(1-v(s))'
vsy sy 0 {v_sy}
itail tail 0 {iee}
bqa vdd qa i='1.999*iox'
bqb vdd qb i='0.001*iox'
vsq sq 0 {v_sx}
ib1 l1 0 {ib}
ib2 l2 0 {ib}
vl1 lq1 0 {v_dp}
vl2 lq2 0 {v_dn}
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
