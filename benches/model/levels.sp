* tail and standing currents
.include drive.spice

vdd vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* nodes held at the multiplier's levels at zero input
vtail tail 0 {v_tail}
vs1 s1 0 {v_s1}
vs2 s2 0 {v_s2}
vsx sx 0 {v_sx}
vsy sy 0 {v_sy}
vax ax 0 {v_ax}
vbx bx 0 {v_bx}
vay ay 0 {v_ay}
vby by 0 {v_by}
xlevels vdd 0 pb pc sx sy tail en ax bx ay by s1 s2 pb levels

.control
set num_threads=1
op
let i_ee = -i(vtail)
let i_b1 = -i(vs1)
let i_b2 = -i(vs2)
echo "levels = $&i_ee $&i_b1 $&i_b2"
.endc
.end
