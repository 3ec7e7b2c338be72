* transconductor characterisation

vdd vdd 0 {vdd}

* reference and enable as in the harness
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* input pins at 1.5 V common mode through 10 kohm
vd d 0 0
ep inp_s 0 vol='1.5+v(d)/2'
en inn_s 0 vol='1.5-v(d)/2'
rp inp_s inp 10k
rn inn_s inn 10k

* outputs held at the diode levels of the core at zero input, tt
vax ax 0 1.24
vbx bx 0 1.24
vay ay 0 1.14
vby by 0 1.14
xgmx vdd 0 pb pc inp inn ax bx gmx
xgmy vdd 0 pb pc inp inn ay by gm

.control
set num_threads=1
dc vd -1 1 0.05
wrdata gm i(vax) i(vbx) i(vay) i(vby)
.endc
.end
