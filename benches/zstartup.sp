* nowlan_quad divider start-up at Z = 0.4 V
.include benches/harness.spice

* supply ramp of 10 us, EN tied to VDD
vramp vramp 0 pwl(0 0 10u {vdd})
xrampz vramp vramp third third zlow rampzp rampzn harness_z

* EN rising at 10 us with VDD up, 10 ns edge
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10u 0 10.01u {vdd})
xenz vdd ens third third zlow enzp enzn harness_z

* Z at 0.4 V, X = Y = +FS Z / 1.2 V
vzlow zlow 0 0.4
vthird third 0 {0.4 / 1.2}

.control
set num_threads=1
save rampzp rampzn enzp enzn
tran 20n 150u 0 50n

* write OUTP, OUTN and their difference for each case
foreach case rampz enz
  let difference = v({$case}p) - v({$case}n)
  wrdata startup_{$case}.txt v({$case}p) v({$case}n) difference
end
.endc
.end
