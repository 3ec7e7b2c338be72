* gm follower loop testbench
.include corner.spice

* Make gm_break.spice in the run folder before the run, to keep the probe out of the cell:
*   sed -e 's/^XMNHN SN DN /XMNHN SN GATEN /' -e 's/^\.ends/VPROBE GATEN DN dc 0\nIPROBE 0 DN dc 0\n.ends/' ../../xschem/gm.spice > gm_break.spice
* The loop is broken at the gate of the SN shunt (XMNHN pin G) by a Tian probe (VPROBE, IPROBE).
.include gm_break.spice

* supplies
vdd vdd 0 5
vddb vddb 0 5

* bias stand-in, master of five unit pairs
xmb1 mid1 pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc1 pb pc mid1 vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmb2 mid2 pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc2 pb pc mid2 vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmb3 mid3 pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc3 pb pc mid3 vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmb4 mid4 pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc4 pb pc mid4 vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmb5 mid5 pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmc5 pb pc mid5 vddb sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
iu pb 0 9.6u
epc pc 0 vol='v(pb)-0.30'

* differential input about 1.5 V, 10 kohm per pin
vd vd 0 dc 0
ep inps 0 vol='1.5+v(vd)/2'
en inns 0 vol='1.5-v(vd)/2'
rp inps inp 10k
rn inns inn 10k

* core stand-in loads, eight diodes per side
vmp iop lp 0
vmn ion ln 0
vsrc src 0 0.65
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

xgm vdd 0 pb pc inp inn iop ion gm

.control
set num_threads=1
save v(xgm.dn) v(xgm.gaten) i(v.xgm.vprobe)

* step Vin over both ends and the middle
foreach vin -1 0 1
  echo "gm_fvf: loop gain at Vin = $vin"
  alter vd dc = $vin

  * inject voltage
  alter @v.xgm.vprobe[acmag] = 1
  alter @i.xgm.iprobe[acmag] = 0
  ac dec 40 1e2 1e9
  let tv = -v(xgm.dn)/v(xgm.gaten)
  set voltage_plot = $curplot

  * inject current
  alter @v.xgm.vprobe[acmag] = 0
  alter @i.xgm.iprobe[acmag] = 1
  ac dec 40 1e2 1e9
  let ivp = i(v.xgm.vprobe)
  let ti = (1 + ivp)/(-ivp)

  * combine both injections
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac loop_dc find tmag at=100
  meas ac unity_hz when tmag=1 fall=1
  meas ac phase_deg find tph at=unity_hz
  let phase_margin_deg = phase_deg + 180
  print phase_margin_deg
  setplot const
  destroy all
end

echo "gm_fvf: done"
.endc
.end
