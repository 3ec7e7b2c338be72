* nowlan_quad divider dc transfer family
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd zs outp outn harness_z
vxd xd 0 0
vyd yd 0 0
vzs zs 0 1.2

.control
set num_threads=1
* KLU solves the extracted core's large matrix about a fifth faster; these decks run no .noise.
* Under the kit's HSPICE compatibility every sweep point falls back to gmin stepping, so Newton
* gives up after 12 iterations instead of 50 and the operating point goes to gmin stepping at once
* (noopiter), which takes the sweep to under half its time with the same results.
option klu itl2=12 noopiter
save xh.xp xh.xn xh.yp xh.yn xh.vref xh.z outp outn

* sweep X over +-FS Z / 1.2 V at Y = +-FS Z / 1.2 V and +-FS Z / 2.4 V; divider_low.sp takes Z = 0.4 V
foreach vz 0.6 0.8 1.2
  alter vzs dc = $vz
  let span = $vz / 1.2
  let step = span / 10
  let low = -span
  let stop = span + step / 2
  set span = "$&span"
  set step = "$&step"
  set low = "$&low"
  set stop = "$&stop"
  foreach fraction 1 -1 0.5 -0.5
    let vy = $fraction * $span
    alter vyd dc = $&vy

    * stop half a step past +FS Z / 1.2 V, so that rounding keeps the last point
    dc vxd $low $stop $step
    let vx = v(xh.xp) - v(xh.xn)
    let vyin = v(xh.yp) - v(xh.yn)
    let vout = v(outp) - v(outn)
    wrdata divider_{$vz}_{$fraction} vx vyin v(xh.vref) v(xh.z) vout
  end
end

* output against Z at X = Y = +FS / 3, for the datasheet
alter vxd dc = 0.333333
alter vyd dc = 0.333333
dc vzs 0.4 1.2 0.1
let vx = v(xh.xp) - v(xh.xn)
let vyin = v(xh.yp) - v(xh.yn)
let vout = v(outp) - v(outn)
wrdata divider_zsweep vx vyin v(xh.vref) v(xh.z) vout
.endc
.end
