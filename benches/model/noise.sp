* output noise density of the whole multiplier
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 1
vyd yd 0 dc 0 ac 1

.control
set num_threads=1
noise v(outp, outn) vyd dec 10 10 1Meg
setplot noise1
wrdata noise onoise_spectrum
.endc
.end
