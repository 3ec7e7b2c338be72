* nowlan_quad divider Y-to-output bandwidth
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd zs outp outn harness_z
vxd xd 0 1
vyd yd 0 dc 0 ac 1
vzs zs 0 1.2

.control
set num_threads=1
save outp outn

* X at +FS Z / 1.2 V; Y at zero, +-FS Z / 2.4 V and +-FS Z / 1.2 V
foreach vz 0.4 0.6 0.8 1 1.2
  alter vzs dc = $vz
  let span = $vz / 1.2
  set span = "$&span"
  alter vxd dc = $span
  foreach fraction 0 0.5 -0.5 1 -1
    let vy = $fraction * $span
    alter vyd dc = $&vy
    ac dec 40 1k 100Meg
    let gain = mag(v(outp) - v(outn))
    wrdata zac_{$vz}_{$fraction} gain
  end
end
.endc
.end
