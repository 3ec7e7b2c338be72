* nowlan_quad testbench harness

.include netlist/nowlan_quad.spice

* ens drives EN through 10 kohm; xd and yd carry the differential input values
* Z is tied to VREF, so the IP is the multiplier
.subckt harness vdd ens xd yd outp outn

* reference through 1 kohm
vref_source vref_s 0 1.2
rref vref_s vref 1k

* enable
ren ens en 10k

* inputs at 1.5 V common mode, each pin through 10 kohm
vcm cm 0 1.5
exp xp_s cm xd 0 0.5
exn xn_s cm xd 0 -0.5
eyp yp_s cm yd 0 0.5
eyn yn_s cm yd 0 -0.5
rxp xp_s xp 10k
rxn xn_s xn 10k
ryp yp_s yp 10k
ryn yn_s yn 10k

* comparator-side load
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 vref vref en xp xn yp yn outp outn nowlan_quad

.ends harness

* the divider: zs drives the Z pin through 10 kohm
.subckt harness_z vdd ens xd yd zs outp outn

* reference through 1 kohm
vref_source vref_s 0 1.2
rref vref_s vref 1k

* enable
ren ens en 10k

* inputs at 1.5 V common mode, each pin through 10 kohm
vcm cm 0 1.5
exp xp_s cm xd 0 0.5
exn xn_s cm xd 0 -0.5
eyp yp_s cm yd 0 0.5
eyn yn_s cm yd 0 -0.5
rxp xp_s xp 10k
rxn xn_s xn 10k
ryp yp_s yp 10k
ryn yn_s yn 10k
rz zs z 10k

* comparator-side load
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 vref z en xp xn yp yn outp outn nowlan_quad

.ends harness_z
