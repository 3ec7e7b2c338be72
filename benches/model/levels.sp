* tail and standing currents

vdd vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* nodes held at their levels at zero input, tt
vtail tail 0 0.350
vs1 s1 0 0.641
vs2 s2 0 0.641
vsx sx 0 0.642
vsy sy 0 0.350
vax ax 0 1.24
vbx bx 0 1.24
vay ay 0 1.14
vby by 0 1.14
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
