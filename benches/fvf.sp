* nowlan_quad flipped-voltage-follower loops of both transconductors
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 0
.end
