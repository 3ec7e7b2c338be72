* fold transresistance
.include drive.spice

vdd vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* quad drain currents of the multiplier's operating point, +- v(d)/2
vd d 0 0
bdp dp 0 i='i_xcore_dp+v(d)/2'
bdn dn 0 i='i_xcore_dn-v(d)/2'
xout vdd 0 pb pc nc dp dn outp outn out
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
dc vd -16u 16u 1u
wrdata out v(outp,outn)
.endc
.end
