* fold transresistance

vdd vdd 0 {vdd}
.param iu=9.6u
vref_source vref_s 0 1.2
rref vref_s vref 1k
ren vdd en 10k
xbias vdd 0 vref en pb pc nc bias

* quad drain currents I_EE/2 + I_B +- v(d)/2
vd d 0 0
bdp dp 0 i='1.6*iu+v(d)/2'
bdn dn 0 i='1.6*iu-v(d)/2'
xout vdd 0 pb pc nc dp dn outp outn out
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
dc vd -16u 16u 1u
wrdata out v(outp,outn)
.endc
.end
