* nowlan_quad Y transfer family
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 0

.control
set num_threads=1
* KLU solves the extracted core's large matrix about a fifth faster; these decks run no .noise.
* Under the kit's HSPICE compatibility every sweep point falls back to gmin stepping, so Newton
* gives up after 12 iterations instead of 50 and the operating point goes to gmin stepping at once
* (noopiter), which takes the sweep to under half its time with the same results.
option klu itl2=12 noopiter
save xh.xp xh.xn xh.yp xh.yn xh.vref outp outn

* sweep Y at three X values
* The sweep runs one step past FS so that +-FS lies inside the measured pin voltages.
foreach vx 1 -1 0.5
  alter vxd dc = $vx
  dc vyd -1.1 1.1 0.1
  let vxin = v(xh.xp) - v(xh.xn)
  let vy = v(xh.yp) - v(xh.yn)
  let vout = v(outp) - v(outn)
  wrdata ysweep_$vx vxin vy v(xh.vref) vout
end
.endc
.end
