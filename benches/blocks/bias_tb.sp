* bias block bench
.include corner.spice
.include ../../xschem/bias.spice

.param vsup={vdd} tramp=10u toff=60u ton=80u

.subckt unit vddl pb pc d
xb mid pb vddl vddl sky130_fd_pr__pfet_g5v0d10v5 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xc d pc mid vddl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* drive supplies, VREF and EN
vdd vdd 0 pwl(0 0 {tramp} {vsup})
vddl vddl 0 pwl(0 0 {tramp} {vsup})
vref vrefs 0 1.2
rref vrefs vref 1k
ven ens 0 pwl(0 0 {tramp} {vsup} {toff} {vsup} {toff+10n} 0 {ton} 0 {ton+10n} {vsup})
ren ens en 10k

xbias vdd 0 vref en pb pc nc bias

* load PB and PC like the rest of the chip
vload load 0 pwl(0 0 {tramp} {vsup/2})
xpb1 vddl pb pc load unit
xpb2 vddl pb pc load unit
xpb3 vddl pb pc load unit
xpb4 vddl pb pc load unit
xpb5 vddl pb pc load unit
xpb6 vddl pb pc load unit
xpb7 vddl pb pc load unit
xpb8 vddl pb pc load unit
xpb9 vddl pb pc load unit
xpb10 vddl pb pc load unit
xpb11 vddl pb pc load unit
xpb12 vddl pb pc load unit
xpb13 vddl pb pc load unit
xpb14 vddl pb pc load unit
xpb15 vddl pb pc load unit
xpb16 vddl pb pc load unit
xpb17 vddl pb pc load unit
xpb18 vddl pb pc load unit
xpb19 vddl pb pc load unit
xpb20 vddl pb pc load unit
xpb21 vddl pb pc load unit
xpb22 vddl pb pc load unit
xpb23 vddl pb pc load unit
xpb24 vddl pb pc load unit
xpb25 vddl pb pc load unit
xpb26 vddl pb pc load unit
xpb27 vddl pb pc load unit
xpb28 vddl pb pc load unit
xpb29 vddl pb pc load unit
xpb30 vddl pb pc load unit
xpb31 vddl pb pc load unit
xpb32 vddl pb pc load unit
xpb33 vddl pb pc load unit
xpb34 vddl pb pc load unit
xpb35 vddl pb pc load unit
xpb36 vddl pb pc load unit
xpb37 vddl pb pc load unit
xpb38 vddl pb pc load unit
xpb39 vddl pb pc load unit
xpb40 vddl pb pc load unit

* test unit pairs at both ends of the output range
vhigh high vddl -0.8
vlow low 0 1.0
xhigh vddl pb pc high unit
xlow vddl pb pc low unit

* measure R_B on a replica string
vrep rep 0 1.0
xrep1 rep r1 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
xrep10 r9 0 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

.control
set num_threads=1
save v(pb) v(pc) v(nc) i(vdd) i(vhigh) i(vlow) i(vrep) v(xbias.rtop) v(xbias.nc_src) v(xbias.drive) @m.xbias.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias.xmsub.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias.xmsuc.msky130_fd_pr__nfet_g5v0d10v5[id]

* ramp VDD, take EN low at 60 us and high at 80 us
echo "bias_tb: transient"
tran 20n 100u 0 20n

* read the enabled state at 58 us
meas tran vtop find v(xbias.rtop) at=58u
meas tran ifollow find @m.xbias.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] at=58u
meas tran isub find @m.xbias.xmsub.msky130_fd_pr__nfet_g5v0d10v5[id] at=58u
meas tran isuc find @m.xbias.xmsuc.msky130_fd_pr__nfet_g5v0d10v5[id] at=58u
meas tran ihigh find i(vhigh) at=58u
meas tran ilow find i(vlow) at=58u
meas tran pb_on find v(pb) at=58u
meas tran pc_on find v(pc) at=58u
meas tran nc_on find v(nc) at=58u
meas tran ncsrc_on find v(xbias.nc_src) at=58u
meas tran idd_on avg i(vdd) from=50u to=58u

* compare with Vref/R_B
let rb = -1.0/i(vrep)[0]
let iu_ideal = 1.2/rb
let iu = ifollow + isub
let iu_err = (iu/iu_ideal - 1)*100
let offset_mv = (vtop - 1.2)*1000
let high_err = (ihigh/(iu_ideal/5) - 1)*100
let low_err = (ilow/(iu_ideal/5) - 1)*100
let startup_na = (isub + isuc)*1e9
let idd_ua = -idd_on*1e6
echo "R_B = $&rb ohm, Vref/R_B = $&iu_ideal A"
echo "I_U = $&iu A, error $&iu_err %"
echo "V(RTOP) - VREF = $&offset_mv mV"
echo "unit pair at VDD-0.8 V: $&ihigh A, error $&high_err %"
echo "unit pair at 1.0 V: $&ilow A, error $&low_err %"
echo "PB = $&pb_on V, PC = $&pc_on V, NC = $&nc_on V, NC source = $&ncsrc_on V"
echo "start-up device current = $&startup_na nA"
echo "VDD current = $&idd_ua uA"

* time PB settling after the ramp and after EN
let tol = 0.01*pb_on
let err = abs(v(pb) - pb_on)
meas tran t_ramp when err=tol fall=last from=0 to=58u
meas tran t_en when err=tol fall=last from=80u to=100u
let settle_ramp = (t_ramp - 9u)*1e6
let settle_en = (t_en - 80u)*1e6
echo "PB within 1% $&settle_ramp us after VDD crosses 90%"
echo "PB within 1% $&settle_en us after EN rises"

* read the disabled state
meas tran idd_off avg i(vdd) from=70u to=79u
meas tran pb_off find v(pb) at=79u
meas tran pc_off find v(pc) at=79u
meas tran nc_off find v(nc) at=79u
let idd_off_na = -idd_off*1e9
echo "EN low: PB = $&pb_off V, PC = $&pc_off V, NC = $&nc_off V, VDD current = $&idd_off_na nA"
.endc
.end
