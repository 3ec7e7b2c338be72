* nowlan_quad supply current
.include benches/harness.spice

vdd vdd 0 pwl(0 0 10u {vdd})
xh vdd vdd xd yd outp outn harness
vxd xd 0 0
vyd yd 0 0

.control
set num_threads=1
save vdd#branch

* average after power-up, inputs at zero
tran 20n 60u 0 100n
meas tran current avg i(vdd) from=50u to=60u
let supply_ua = -current * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
