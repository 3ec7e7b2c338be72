* transconductor characterisation
.include drive.spice

vdd vdd 0 {vdd}

* reference and enable as in the harness
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* Z converter, its pin at z times VREF: z = 1 is the multiplier
ez z 0 vref 0 1
xzconv vdd 0 z en pb pc pbz zconv

* input pins at 1.5 V common mode through 10 kohm
vd d 0 0
ep inp_s 0 vol='1.5+v(d)/2'
en inn_s 0 vol='1.5-v(d)/2'
rp inp_s inp 10k
rn inn_s inn 10k

* outputs held at the diode levels of the multiplier at zero input. The Z = 0.4 V sweep keeps them,
* although the diodes then sit up to 130 mV lower, because the output currents move by less than
* 10 ppm over that range.
vax ax 0 {v_ax}
vbx bx 0 {v_bx}
vay ay 0 {v_ay}
vby by 0 {v_by}
xgmx vdd 0 pbz pc inp inn ax bx gmx
xgmy vdd 0 pbz pc inp inn ay by gm

.control
set num_threads=1
* a short Newton and gmin stepping at once, as in the dc testbench; the results do not move
option itl2=12 noopiter

* sweep at Z = VREF over +-FS
dc vd -1 1 0.05
wrdata gm i(vax) i(vbx) i(vay) i(vby)
let z_now = v(z)[0]
set z_ref = $&z_now

* sweep at Z = 0.4 V over +-FS Z / 1.2 V
alter ez gain = 0.333333
dc vd -0.333333 0.333333 0.0166666
wrdata gm_z04 i(vax) i(vbx) i(vay) i(vby)
let z_now = v(z)[0]

echo "z = $z_ref $&z_now"
.endc
.end
