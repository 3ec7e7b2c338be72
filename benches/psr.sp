* nowlan_quad output shift over supply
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
save outp outn

* sweep the supply at fixed inputs
alter vxd dc = 1
alter vyd dc = 1
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_0.txt vout

alter vxd dc = 1
alter vyd dc = -1
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_1.txt vout

alter vxd dc = -1
alter vyd dc = 1
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_2.txt vout

alter vxd dc = -1
alter vyd dc = -1
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_3.txt vout

alter vxd dc = 0
alter vyd dc = 0
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_4.txt vout

alter vxd dc = 1
alter vyd dc = 0
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_5.txt vout

alter vxd dc = 0
alter vyd dc = 1
dc vdd 4.5 5.5 0.05
let vout = v(outp) - v(outn)
wrdata psr_6.txt vout
.endc
.end
