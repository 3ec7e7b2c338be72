* nowlan_quad divider feedthrough at Z = 0.4 V, one mismatch sample
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd zs outp outn harness_z
vxd xd 0 0
vyd yd 0 0
vzs zs 0 0.4

.control
set num_threads=1
save outp outn

* X at full scale, FS Z / 1.2 V, with Y at zero
alter vxd dc = 0.333333
op
let output = v(outp) - v(outn)
set xpos = "$&output"
alter vxd dc = -0.333333
op
let output = v(outp) - v(outn)
set xneg = "$&output"

* Y at full scale with X at zero
alter vxd dc = 0
alter vyd dc = 0.333333
op
let output = v(outp) - v(outn)
set ypos = "$&output"
alter vyd dc = -0.333333
op
let output = v(outp) - v(outn)
set yneg = "$&output"

echo $xpos $xneg $ypos $yneg > feedthrough.txt
.endc
.end
