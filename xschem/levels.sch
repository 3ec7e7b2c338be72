v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate.py. Edit the generator, not this file.} -400 -660 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=SX}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=SY}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=TAIL}
T {Source levels} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RSX L=294 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=SX}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R_SX, 0.65 V at 19.2 uA} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 320 0 0 {name=RSY L=158 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l4 lab=SY}
C {lab_pin.sym} 0 350 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=VSS}
T {R_SY, 0.35 V at 19.2 uA} 60 330 0 0 0.2 0.2 {}
T {Tail sink, 5 units into 1:2 mirror} 400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPBT1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=PB}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=TM}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
T {unit source, 1.92 uA} 480 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MPCT1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=TM}
C {lab_pin.sym} 380 160 0 0 {name=l12 lab=PC}
C {lab_pin.sym} 420 190 0 1 {name=l13 lab=TG}
C {lab_pin.sym} 420 160 0 1 {name=l14 lab=VDD}
T {unit cascode} 480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPBT2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=PB}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=TM}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VDD}
T {unit source, 1.92 uA} 880 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 160 0 0 {name=MPCT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=TM}
C {lab_pin.sym} 780 160 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 820 190 0 1 {name=l21 lab=TG}
C {lab_pin.sym} 820 160 0 1 {name=l22 lab=VDD}
T {unit cascode} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPBT3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=TM}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDD}
T {unit source, 1.92 uA} 1280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MPCT3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=TM}
C {lab_pin.sym} 1180 160 0 0 {name=l28 lab=PC}
C {lab_pin.sym} 1220 190 0 1 {name=l29 lab=TG}
C {lab_pin.sym} 1220 160 0 1 {name=l30 lab=VDD}
T {unit cascode} 1280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPBT4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 1620 30 0 1 {name=l33 lab=TM}
C {lab_pin.sym} 1620 0 0 1 {name=l34 lab=VDD}
T {unit source, 1.92 uA} 1680 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 160 0 0 {name=MPCT4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 130 0 1 {name=l35 lab=TM}
C {lab_pin.sym} 1580 160 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 1620 190 0 1 {name=l37 lab=TG}
C {lab_pin.sym} 1620 160 0 1 {name=l38 lab=VDD}
T {unit cascode} 1680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPBT5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 2020 30 0 1 {name=l41 lab=TM}
C {lab_pin.sym} 2020 0 0 1 {name=l42 lab=VDD}
T {unit source, 1.92 uA} 2080 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 160 0 0 {name=MPCT5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 1 {name=l43 lab=TM}
C {lab_pin.sym} 1980 160 0 0 {name=l44 lab=PC}
C {lab_pin.sym} 2020 190 0 1 {name=l45 lab=TG}
C {lab_pin.sym} 2020 160 0 1 {name=l46 lab=VDD}
T {unit cascode} 2080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MND W=500 L=20 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 450 0 1 {name=l47 lab=TG}
C {lab_pin.sym} 380 480 0 0 {name=l48 lab=TG}
C {lab_pin.sym} 420 510 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l50 lab=VSS}
T {long L, moderate inversion} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MNS1 W=500 L=20 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 450 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 780 480 0 0 {name=l52 lab=TG}
C {lab_pin.sym} 820 510 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l54 lab=VSS}
T {as MND, half of I_EE} 880 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MNS2 W=500 L=20 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 450 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1180 480 0 0 {name=l56 lab=TG}
C {lab_pin.sym} 1220 510 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l58 lab=VSS}
T {as MND, half of I_EE} 1280 490 0 0 0.2 0.2 {}
