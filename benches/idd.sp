* nowlan_quad supply current
.include benches/harness.spice

* enabled, inputs at zero
vdd vdd 0 pwl(0 0 10u {vdd})
xh vdd vdd xd yd outp outn harness

* disabled, EN held low
vddoff vddoff 0 pwl(0 0 10u {vdd})
xhoff vddoff 0 xd yd outpoff outnoff harness

vxd xd 0 0
vyd yd 0 0

.control
set num_threads=1
save vdd#branch vddoff#branch outpoff outnoff

* averages after power-up
tran 20n 60u 0 100n
meas tran current avg i(vdd) from=50u to=60u
meas tran current_off avg i(vddoff) from=50u to=60u
meas tran output_off max v(outpoff) from=50u to=60u
let supply_ua = -current * 1e6
let supply_off_ua = -current_off * 1e6
let output_off_mv = output_off * 1e3
echo "supply_ua = $&supply_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "output_off_mv = $&output_off_mv"
.endc
.end
