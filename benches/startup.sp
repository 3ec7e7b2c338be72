* nowlan_quad start-up from supply and from enable
.include benches/harness.spice

* supply ramp of 10 us, EN tied to VDD, inputs at zero and at X = Y = +FS
vramp vramp 0 pwl(0 0 10u {vdd})
xramp0 vramp vramp zero zero ramp0p ramp0n harness
xramp1 vramp vramp full full ramp1p ramp1n harness

* EN rising at 10 us with VDD up, 10 ns edge
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10u 0 10.01u {vdd})
xen0 vdd ens zero zero en0p en0n harness
xen1 vdd ens full full en1p en1n harness

vzero zero 0 0
vfull full 0 1

.control
set num_threads=1
save ramp0p ramp0n ramp1p ramp1n en0p en0n en1p en1n
tran 20n 100u 0 50n

* write OUTP, OUTN and their difference for each case
foreach case ramp0 ramp1 en0 en1
  let difference = v({$case}p) - v({$case}n)
  wrdata startup_{$case}.txt v({$case}p) v({$case}n) difference
end
.endc
.end
