* nowlan_quad bias loop, inputs at zero
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 0
.end
