* nowlan_quad Z converter loop, inputs at zero
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd zs outp outn harness_z
vxd xd 0 0
vyd yd 0 0
vzs zs 0 1.2
.end
