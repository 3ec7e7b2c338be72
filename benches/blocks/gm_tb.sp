* gm block testbench
.include corner.spice
.include drive.spice
.include ../../xschem/gm.spice

* supplies
vdd vdd 0 {vdd}
.csparam vsupply=vdd
.param io='-(i_xgmy_iop + i_xgmy_ion)/2'
.csparam io=io

* bias of the multiplier's operating point; the transconductors take PBZ on their PB port
vpb pb 0 {v_pbz}
vpc pc 0 {v_pc}

* differential input about 1.5 V, 10 kohm per pin
vd vd 0 dc 0 ac 1
ep inps 0 vol='1.5+v(vd)/2'
en inns 0 vol='1.5-v(vd)/2'
rp inps inp 10k
rn inns inn 10k

* diode loads, eight units of L = 2 um a side: four times the Y diode pair's W/L
vmp iop lp 0
vmn ion ln 0
vsrc src 0 {v_sy}
xlp1 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp2 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp3 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp4 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp5 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp6 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp7 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xlp8 lp lp src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln1 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln2 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln3 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln4 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln5 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln6 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln7 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029
xln8 ln ln src 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=2 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 nrd=0.00029 nrs=0.00029

* R_DEG replica across 1 V at the source-node common mode
vra ra 0 {v_xgmy_sp+0.5}
vrb rb 0 {v_xgmy_sp-0.5}
xr1 ra r1 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xr10 r9 rb 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

xgm vdd 0 pb pc inp inn iop ion gm

.control
set num_threads=1
save vd i(vmp) i(vmn) i(vdd) i(vrb) v(xgm.sp) v(xgm.dp) v(xgm.midp)

* take operating point and supply current
echo "gm_tb: operating point at Vin = 0"
op
let rdeg = 1/i(vrb)
let idd = -i(vdd)
print rdeg idd i(vmp) i(vmn) v(xgm.sp) v(xgm.dp)

* sweep Vin over full scale
* The error is referred to the replica string, because R_U at tt sits about 0.5% above 12.5 kohm.
* Headroom is read on the SP side alone, because the cell is symmetric.
echo "gm_tb: dc sweep of Vin from -1 to +1 V"
dc vd -1 1 0.01
let ig = i(vmp) - i(vmn)
let rdeg = 1/i(vrb)[0]
let err = ig*rdeg/(4*v(vd)) - 1
let sumerr = (i(vmp) + i(vmn))/(2*io) - 1
meas dc gm_err_m1 find err at=-1
meas dc gm_err_m05 find err at=-0.5
meas dc gm_err_p05 find err at=0.5
meas dc gm_err_p1 find err at=1
let sum_err_max = vecmax(abs(sumerr))
let vsd_source_min = vsupply - vecmax(v(xgm.sp))
let vsd_upper_min = vsupply - vecmax(v(xgm.midp))
let vsd_cascode_min = vecmin(v(xgm.midp) - v(xgm.sp))
let vsd_follower_min = vecmin(v(xgm.sp) - v(xgm.dp))
print sum_err_max vsd_source_min vsd_upper_min vsd_cascode_min vsd_follower_min

* sweep pins from 0.5 to 2.5 V
echo "gm_tb: dc sweep of Vin from -2 to +2 V"
dc vd -2 2 0.01
let ig = i(vmp) - i(vmn)
meas dc ig_m15 find ig at=-1.5
meas dc ig_p15 find ig at=1.5
meas dc ig_m2 find ig at=-2
meas dc ig_p2 find ig at=2

* check monotonic transfer
let step = ig[1,length(ig)-1] - ig[0,length(ig)-2]
let step_min = vecmin(step)
print step_min
if step_min > 0
  echo "gm_tb: transfer monotonic from -2 to +2 V"
else
  echo "gm_tb: transfer not monotonic"
end

* measure bandwidth into the loads
echo "gm_tb: ac from Vin to I(IOP)-I(ION)"
ac dec 40 1e3 1e9
let gac = mag(i(vmp) - i(vmn))
let g0 = gac[0]
let gnorm = gac/g0
meas ac f3db when gnorm=0.7071 fall=1
print g0

echo "gm_tb: done"
.endc
.end
