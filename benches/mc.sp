* nowlan_quad feedthrough, one mismatch sample
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 0

.control
set num_threads=1
save outp outn

* X at full scale with Y at zero
alter vxd dc = 1
op
let output = v(outp) - v(outn)
set xpos = "$&output"
alter vxd dc = -1
op
let output = v(outp) - v(outn)
set xneg = "$&output"

* Y at full scale with X at zero
alter vxd dc = 0
alter vyd dc = 1
op
let output = v(outp) - v(outn)
set ypos = "$&output"
alter vyd dc = -1
op
let output = v(outp) - v(outn)
set yneg = "$&output"

echo $xpos $xneg $ypos $yneg > feedthrough.txt
.endc
.end
