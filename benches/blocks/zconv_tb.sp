* zconv block bench
.include corner.spice
.include ../../xschem/bias.spice
.include ../../xschem/zconv.spice

.param vsup={vdd}

.subckt unit vddl pb pc d
xb mid pb vddl vddl sky130_fd_pr__pfet_g5v0d10v5 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xc d pc mid vddl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* supplies, VREF, EN and Z through 10 kohm
vdd vdd 0 {vsup}
vddl vddl 0 {vsup}
vref vrefs 0 1.2
rref vrefs vref 1k
ren vdd en 10k
vz zs 0 1.2
rz zs z 10k

xbias vdd 0 vref en pb pc nc bias
xzconv vdd 0 z en pb pc pbz zconv

* test units on PBZ and on PB at one drain level, so that their ratio carries no drain effect
vzu zu 0 1.0
vpu pu 0 1.0
xzu vddl pbz pc zu unit
xpu vddl pb pc pu unit

.control
set num_threads=1

* unit currents at Z = Vref and at the low end of the Z range; values cross analyses as set variables
echo "zconv_tb: operating points"
op
let current = i(vpu)
set unit_pb = "$&current"
let current = i(vzu)
set unit_z12 = "$&current"
alter vz dc = 0.8
op
let current = i(vzu)
set unit_z08 = "$&current"
alter vz dc = 0.4
op
let current = i(vzu)
set unit_z04 = "$&current"

* compare each PBZ unit with Z / Vref times a PB unit
let unit_pb_ua = $unit_pb * 1e6
let match_z12_pct = ($unit_z12 / $unit_pb - 1) * 100
let track_z08_pct = ($unit_z08 / ($unit_pb * 0.8 / 1.2) - 1) * 100
let track_z04_pct = ($unit_z04 / ($unit_pb * 0.4 / 1.2) - 1) * 100
echo "unit_pb_ua = $&unit_pb_ua"
echo "match_z12_pct = $&match_z12_pct"
echo "track_z08_pct = $&track_z08_pct"
echo "track_z04_pct = $&track_z04_pct"
.endc
.end
