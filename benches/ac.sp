* nowlan_quad Y-to-output bandwidth
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 1
vyd yd 0 dc 0 ac 1

.control
set num_threads=1
save outp outn

* X at +FS, Y at zero and at +-FS/2 and +-FS
foreach vy 0 0.5 -0.5 1 -1
  alter vyd dc = $vy
  ac dec 40 1k 100Meg
  let gain = mag(v(outp) - v(outn))
  wrdata ac_$vy gain
end
.endc
.end
