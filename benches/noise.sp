* nowlan_quad output noise
.include benches/harness.spice

vdd vdd 0 {vdd}
xh vdd vdd xd yd outp outn harness
vxd xd 0 1
vyd yd 0 dc 0 ac 1

.control
set num_threads=1

* differential output noise at X = +FS, Y = 0
noise v(outp, outn) vyd dec 20 10 1Meg
setplot noise2
let output_rms_pct = onoise_total * 100
echo "output_rms_pct = $&output_rms_pct"
.endc
.end
