* nowlan_quad dc transfer family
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
save xh.xp xh.xn xh.yp xh.yn xh.vref outp outn xh.xdut.dp xh.xdut.dn xh.xdut.s1 xh.xdut.s2
+ xh.xdut.xout.fp xh.xdut.xout.fn

* sweep X at five Y values
foreach vy -1 -0.5 0 0.5 1
  alter vyd dc = $vy
  dc vxd -1 1 0.05
  let vx = v(xh.xp) - v(xh.xn)
  let vyin = v(xh.yp) - v(xh.yn)
  let vout = v(outp) - v(outn)
  let vds1 = v(xh.xdut.dp) - v(xh.xdut.s1)
  let vds2 = v(xh.xdut.dn) - v(xh.xdut.s1)
  let vds3 = v(xh.xdut.dp) - v(xh.xdut.s2)
  let vds4 = v(xh.xdut.dn) - v(xh.xdut.s2)
  let vcp = v(xh.xdut.xout.fp) - v(xh.xdut.dp)
  let vcn = v(xh.xdut.xout.fn) - v(xh.xdut.dn)
  wrdata dc_$vy vx vyin v(xh.vref) vout vds1 vds2 vds3 vds4 vcp vcn
end
.endc
.end
