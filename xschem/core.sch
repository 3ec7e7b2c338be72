v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate.py. Edit the generator, not this file.} -400 -660 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=AX}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=BX}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=SX}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=AY}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=BY}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=SY}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=TAIL}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=DP}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=DN}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=S1}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=S2}
T {X diode pair, own p-well on SX} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MXA1 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AX}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SX}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MXA2 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=AX}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=AX}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=SX}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MXA3 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=AX}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=AX}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=SX}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MXA4 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=AX}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=AX}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=SX}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MXA5 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=AX}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=AX}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=SX}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MXA6 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=AX}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=AX}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=SX}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MXA7 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=AX}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=AX}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=SX}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1120 0 0 {name=MXA8 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=AX}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=AX}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=SX}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=SX}
T {1/8 of X diode, 16,000 um2} 80 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MXB1 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=BX}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=BX}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=SX}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MXB2 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l37 lab=BX}
C {lab_pin.sym} 380 160 0 0 {name=l38 lab=BX}
C {lab_pin.sym} 420 190 0 1 {name=l39 lab=SX}
C {lab_pin.sym} 420 160 0 1 {name=l40 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MXB3 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 290 0 1 {name=l41 lab=BX}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=BX}
C {lab_pin.sym} 420 350 0 1 {name=l43 lab=SX}
C {lab_pin.sym} 420 320 0 1 {name=l44 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MXB4 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 450 0 1 {name=l45 lab=BX}
C {lab_pin.sym} 380 480 0 0 {name=l46 lab=BX}
C {lab_pin.sym} 420 510 0 1 {name=l47 lab=SX}
C {lab_pin.sym} 420 480 0 1 {name=l48 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MXB5 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 610 0 1 {name=l49 lab=BX}
C {lab_pin.sym} 380 640 0 0 {name=l50 lab=BX}
C {lab_pin.sym} 420 670 0 1 {name=l51 lab=SX}
C {lab_pin.sym} 420 640 0 1 {name=l52 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MXB6 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l53 lab=BX}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=BX}
C {lab_pin.sym} 420 830 0 1 {name=l55 lab=SX}
C {lab_pin.sym} 420 800 0 1 {name=l56 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 960 0 0 {name=MXB7 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 930 0 1 {name=l57 lab=BX}
C {lab_pin.sym} 380 960 0 0 {name=l58 lab=BX}
C {lab_pin.sym} 420 990 0 1 {name=l59 lab=SX}
C {lab_pin.sym} 420 960 0 1 {name=l60 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1120 0 0 {name=MXB8 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1090 0 1 {name=l61 lab=BX}
C {lab_pin.sym} 380 1120 0 0 {name=l62 lab=BX}
C {lab_pin.sym} 420 1150 0 1 {name=l63 lab=SX}
C {lab_pin.sym} 420 1120 0 1 {name=l64 lab=SX}
T {1/8 of X diode, 16,000 um2} 480 1130 0 0 0.2 0.2 {}
T {Y diode pair and lower pair} 800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MYA W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l65 lab=AY}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=AY}
C {lab_pin.sym} 820 30 0 1 {name=l67 lab=SY}
C {lab_pin.sym} 820 0 0 1 {name=l68 lab=SY}
T {Y diode, 4,000 um2} 880 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 160 0 0 {name=MYB W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l69 lab=BY}
C {lab_pin.sym} 780 160 0 0 {name=l70 lab=BY}
C {lab_pin.sym} 820 190 0 1 {name=l71 lab=SY}
C {lab_pin.sym} 820 160 0 1 {name=l72 lab=SY}
T {Y diode, 4,000 um2} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=ML1 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 450 0 1 {name=l73 lab=S1}
C {lab_pin.sym} 780 480 0 0 {name=l74 lab=AY}
C {lab_pin.sym} 820 510 0 1 {name=l75 lab=TAIL}
C {lab_pin.sym} 820 480 0 1 {name=l76 lab=TAIL}
T {as Y diode, same density} 880 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 640 0 0 {name=ML2 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 610 0 1 {name=l77 lab=S2}
C {lab_pin.sym} 780 640 0 0 {name=l78 lab=BY}
C {lab_pin.sym} 820 670 0 1 {name=l79 lab=TAIL}
C {lab_pin.sym} 820 640 0 1 {name=l80 lab=TAIL}
T {as Y diode, same density} 880 650 0 0 0.2 0.2 {}
T {Quad, pair 1 on S1 and pair 2 on S2} 1200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MQ1A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 lab=DP}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=AX}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=S1}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=S1}
T {1/4 of quad device, half X diode W/L} 1280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=MQ1B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 130 0 1 {name=l85 lab=DP}
C {lab_pin.sym} 1180 160 0 0 {name=l86 lab=AX}
C {lab_pin.sym} 1220 190 0 1 {name=l87 lab=S1}
C {lab_pin.sym} 1220 160 0 1 {name=l88 lab=S1}
T {1/4 of quad device, half X diode W/L} 1280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MQ1C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 290 0 1 {name=l89 lab=DP}
C {lab_pin.sym} 1180 320 0 0 {name=l90 lab=AX}
C {lab_pin.sym} 1220 350 0 1 {name=l91 lab=S1}
C {lab_pin.sym} 1220 320 0 1 {name=l92 lab=S1}
T {1/4 of quad device, half X diode W/L} 1280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MQ1D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 450 0 1 {name=l93 lab=DP}
C {lab_pin.sym} 1180 480 0 0 {name=l94 lab=AX}
C {lab_pin.sym} 1220 510 0 1 {name=l95 lab=S1}
C {lab_pin.sym} 1220 480 0 1 {name=l96 lab=S1}
T {1/4 of quad device, half X diode W/L} 1280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MQ2A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 lab=DN}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=BX}
C {lab_pin.sym} 1620 30 0 1 {name=l99 lab=S1}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=S1}
T {1/4 of quad device, half X diode W/L} 1680 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=MQ2B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 130 0 1 {name=l101 lab=DN}
C {lab_pin.sym} 1580 160 0 0 {name=l102 lab=BX}
C {lab_pin.sym} 1620 190 0 1 {name=l103 lab=S1}
C {lab_pin.sym} 1620 160 0 1 {name=l104 lab=S1}
T {1/4 of quad device, half X diode W/L} 1680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 320 0 0 {name=MQ2C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 290 0 1 {name=l105 lab=DN}
C {lab_pin.sym} 1580 320 0 0 {name=l106 lab=BX}
C {lab_pin.sym} 1620 350 0 1 {name=l107 lab=S1}
C {lab_pin.sym} 1620 320 0 1 {name=l108 lab=S1}
T {1/4 of quad device, half X diode W/L} 1680 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 480 0 0 {name=MQ2D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 450 0 1 {name=l109 lab=DN}
C {lab_pin.sym} 1580 480 0 0 {name=l110 lab=BX}
C {lab_pin.sym} 1620 510 0 1 {name=l111 lab=S1}
C {lab_pin.sym} 1620 480 0 1 {name=l112 lab=S1}
T {1/4 of quad device, half X diode W/L} 1680 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MQ3A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l113 lab=DP}
C {lab_pin.sym} 1980 0 0 0 {name=l114 lab=BX}
C {lab_pin.sym} 2020 30 0 1 {name=l115 lab=S2}
C {lab_pin.sym} 2020 0 0 1 {name=l116 lab=S2}
T {1/4 of quad device, half X diode W/L} 2080 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 160 0 0 {name=MQ3B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 130 0 1 {name=l117 lab=DP}
C {lab_pin.sym} 1980 160 0 0 {name=l118 lab=BX}
C {lab_pin.sym} 2020 190 0 1 {name=l119 lab=S2}
C {lab_pin.sym} 2020 160 0 1 {name=l120 lab=S2}
T {1/4 of quad device, half X diode W/L} 2080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 320 0 0 {name=MQ3C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 290 0 1 {name=l121 lab=DP}
C {lab_pin.sym} 1980 320 0 0 {name=l122 lab=BX}
C {lab_pin.sym} 2020 350 0 1 {name=l123 lab=S2}
C {lab_pin.sym} 2020 320 0 1 {name=l124 lab=S2}
T {1/4 of quad device, half X diode W/L} 2080 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 480 0 0 {name=MQ3D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 450 0 1 {name=l125 lab=DP}
C {lab_pin.sym} 1980 480 0 0 {name=l126 lab=BX}
C {lab_pin.sym} 2020 510 0 1 {name=l127 lab=S2}
C {lab_pin.sym} 2020 480 0 1 {name=l128 lab=S2}
T {1/4 of quad device, half X diode W/L} 2080 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MQ4A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l129 lab=DN}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=AX}
C {lab_pin.sym} 2420 30 0 1 {name=l131 lab=S2}
C {lab_pin.sym} 2420 0 0 1 {name=l132 lab=S2}
T {1/4 of quad device, half X diode W/L} 2480 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 160 0 0 {name=MQ4B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 130 0 1 {name=l133 lab=DN}
C {lab_pin.sym} 2380 160 0 0 {name=l134 lab=AX}
C {lab_pin.sym} 2420 190 0 1 {name=l135 lab=S2}
C {lab_pin.sym} 2420 160 0 1 {name=l136 lab=S2}
T {1/4 of quad device, half X diode W/L} 2480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 320 0 0 {name=MQ4C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 290 0 1 {name=l137 lab=DN}
C {lab_pin.sym} 2380 320 0 0 {name=l138 lab=AX}
C {lab_pin.sym} 2420 350 0 1 {name=l139 lab=S2}
C {lab_pin.sym} 2420 320 0 1 {name=l140 lab=S2}
T {1/4 of quad device, half X diode W/L} 2480 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 480 0 0 {name=MQ4D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 450 0 1 {name=l141 lab=DN}
C {lab_pin.sym} 2380 480 0 0 {name=l142 lab=AX}
C {lab_pin.sym} 2420 510 0 1 {name=l143 lab=S2}
C {lab_pin.sym} 2420 480 0 1 {name=l144 lab=S2}
T {1/4 of quad device, half X diode W/L} 2480 490 0 0 0.2 0.2 {}
T {P-well to deep n-well junctions are left out. The PDK pw2dn diode pulls its anode to ground in ngspice, so the top netlist adds their estimated capacitance on SX, SY, TAIL, S1 and S2.} 0 -300 0 0 0.2 0.2 {}
