v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad core} -460 -620 0 0 0.6 0.6 {}
T {Quad, pair 1 on S1 and pair 2 on S2, each device 4 in parallel} -60 -420 0 0 0.4 0.4 {}
T {1/4 of quad device,
the X diode W/L} 31.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 211.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 391.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 571.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 931.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 1111.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 1291.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 1471.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 1831.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 2011.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 2191.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 2371.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 2731.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 2911.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 3091.25 26 0 0 0.2 0.2 {}
T {1/4 of quad device,
the X diode W/L} 3271.25 26 0 0 0.2 0.2 {}
T {lower pair, half the Y diode:
I_EE = I_O, same density} 751.25 266 0 0 0.2 0.2 {}
T {lower pair, half the Y diode:
I_EE = I_O, same density} 2551.25 266 0 0 0.2 0.2 {}
T {X diode pair, own p-well on SX, each side 4 in parallel} -60 640 0 0 0.4 0.4 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 31.25 906 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 211.25 906 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 391.25 906 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 571.25 906 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 31.25 1206 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 211.25 1206 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 391.25 1206 0 0 0.2 0.2 {}
T {1/4 of X diode,
W/L 2,000 at the quad density} 571.25 1206 0 0 0.2 0.2 {}
T {Y diode pair, own p-well on SY} 1740 640 0 0 0.4 0.4 {}
T {half of Y diode,
8,000 um2 a side} 1831.25 906 0 0 0.2 0.2 {}
T {half of Y diode,
8,000 um2 a side} 2131.25 906 0 0 0.2 0.2 {}
T {P-well to deep n-well junctions are left out: the kit's pw2dn diode pulls its anode to
ground in ngspice. The extraction of the drawn core (layout/core.tcl) carries them as
capacitors from SX, SY, TAIL, S1 and S2 to VDD.} 1740 1160 0 0 0.25 0.25 {}
N 20 -90 20 -30 {}
N 20 30 20 80 {}
N 20 0 20 30 {}
N 200 -90 200 -30 {}
N 200 30 200 80 {}
N 200 0 200 30 {}
N 380 -90 380 -30 {}
N 380 30 380 80 {}
N 380 0 380 30 {}
N 560 -90 560 -30 {}
N 560 30 560 80 {}
N 560 0 560 30 {}
N 20 -90 200 -90 {}
N 200 -90 290 -90 {}
N 290 -90 380 -90 {}
N 380 -90 560 -90 {}
N 290 -260 290 -90 {}
N 920 -90 920 -30 {}
N 920 30 920 80 {}
N 920 0 920 30 {}
N 1100 -90 1100 -30 {}
N 1100 30 1100 80 {}
N 1100 0 1100 30 {}
N 1280 -90 1280 -30 {}
N 1280 30 1280 80 {}
N 1280 0 1280 30 {}
N 1460 -90 1460 -30 {}
N 1460 30 1460 80 {}
N 1460 0 1460 30 {}
N 920 -90 1100 -90 {}
N 1100 -90 1190 -90 {}
N 1190 -90 1280 -90 {}
N 1280 -90 1460 -90 {}
N 1190 -200 1190 -90 {}
N 1820 -90 1820 -30 {}
N 1820 30 1820 80 {}
N 1820 0 1820 30 {}
N 2000 -90 2000 -30 {}
N 2000 30 2000 80 {}
N 2000 0 2000 30 {}
N 2180 -90 2180 -30 {}
N 2180 30 2180 80 {}
N 2180 0 2180 30 {}
N 2360 -90 2360 -30 {}
N 2360 30 2360 80 {}
N 2360 0 2360 30 {}
N 1820 -90 2000 -90 {}
N 2000 -90 2090 -90 {}
N 2090 -90 2180 -90 {}
N 2180 -90 2360 -90 {}
N 2090 -260 2090 -90 {}
N 2720 -90 2720 -30 {}
N 2720 30 2720 80 {}
N 2720 0 2720 30 {}
N 2900 -90 2900 -30 {}
N 2900 30 2900 80 {}
N 2900 0 2900 30 {}
N 3080 -90 3080 -30 {}
N 3080 30 3080 80 {}
N 3080 0 3080 30 {}
N 3260 -90 3260 -30 {}
N 3260 30 3260 80 {}
N 3260 0 3260 30 {}
N 2720 -90 2900 -90 {}
N 2900 -90 2990 -90 {}
N 2990 -90 3080 -90 {}
N 3080 -90 3260 -90 {}
N 2990 -200 2990 -90 {}
N 290 -260 2090 -260 {}
N 1190 -200 2990 -200 {}
N 20 80 200 80 {}
N 200 80 380 80 {}
N 380 80 560 80 {}
N 560 80 740 80 {}
N 740 80 920 80 {}
N 920 80 1100 80 {}
N 1100 80 1280 80 {}
N 1280 80 1460 80 {}
N 740 80 740 210 {}
N 740 240 740 270 {}
N 740 270 740 340 {}
N 1820 80 2000 80 {}
N 2000 80 2180 80 {}
N 2180 80 2360 80 {}
N 2360 80 2540 80 {}
N 2540 80 2720 80 {}
N 2720 80 2900 80 {}
N 2900 80 3080 80 {}
N 3080 80 3260 80 {}
N 2540 80 2540 210 {}
N 2540 240 2540 270 {}
N 2540 270 2540 340 {}
N 740 340 2540 340 {}
N 20 790 20 850 {}
N 20 760 20 790 {}
N 20 790 20 850 {}
N -40 790 20 790 {}
N -40 790 -40 880 {}
N -40 880 -20 880 {}
N 20 880 20 910 {}
N 20 910 20 960 {}
N 200 790 200 850 {}
N 200 760 200 790 {}
N 200 790 200 850 {}
N 140 790 200 790 {}
N 140 790 140 880 {}
N 140 880 160 880 {}
N 200 880 200 910 {}
N 200 910 200 960 {}
N 380 790 380 850 {}
N 380 760 380 790 {}
N 380 790 380 850 {}
N 320 790 380 790 {}
N 320 790 320 880 {}
N 320 880 340 880 {}
N 380 880 380 910 {}
N 380 910 380 960 {}
N 560 790 560 850 {}
N 560 760 560 790 {}
N 560 790 560 850 {}
N 500 790 560 790 {}
N 500 790 500 880 {}
N 500 880 520 880 {}
N 560 880 560 910 {}
N 560 910 560 960 {}
N 740 790 740 850 {}
N 740 760 740 790 {}
N 740 790 740 850 {}
N 680 790 740 790 {}
N 680 790 680 880 {}
N 680 880 700 880 {}
N 740 880 740 910 {}
N 740 910 740 960 {}
N 920 790 920 850 {}
N 920 760 920 790 {}
N 920 790 920 850 {}
N 860 790 920 790 {}
N 860 790 860 880 {}
N 860 880 880 880 {}
N 920 880 920 910 {}
N 920 910 920 960 {}
N 1100 790 1100 850 {}
N 1100 760 1100 790 {}
N 1100 790 1100 850 {}
N 1040 790 1100 790 {}
N 1040 790 1040 880 {}
N 1040 880 1060 880 {}
N 1100 880 1100 910 {}
N 1100 910 1100 960 {}
N 1280 790 1280 850 {}
N 1280 760 1280 790 {}
N 1280 790 1280 850 {}
N 1220 790 1280 790 {}
N 1220 790 1220 880 {}
N 1220 880 1240 880 {}
N 1280 880 1280 910 {}
N 1280 910 1280 960 {}
N 20 760 200 760 {}
N 200 760 380 760 {}
N 380 760 560 760 {}
N 560 760 740 760 {}
N 740 760 920 760 {}
N 920 760 1100 760 {}
N 1100 760 1280 760 {}
N 20 960 200 960 {}
N 200 960 380 960 {}
N 380 960 560 960 {}
N 560 960 740 960 {}
N 740 960 920 960 {}
N 920 960 1100 960 {}
N 1100 960 1280 960 {}
N 20 1090 20 1150 {}
N 20 1060 20 1090 {}
N 20 1090 20 1150 {}
N -40 1090 20 1090 {}
N -40 1090 -40 1180 {}
N -40 1180 -20 1180 {}
N 20 1180 20 1210 {}
N 20 1210 20 1260 {}
N 200 1090 200 1150 {}
N 200 1060 200 1090 {}
N 200 1090 200 1150 {}
N 140 1090 200 1090 {}
N 140 1090 140 1180 {}
N 140 1180 160 1180 {}
N 200 1180 200 1210 {}
N 200 1210 200 1260 {}
N 380 1090 380 1150 {}
N 380 1060 380 1090 {}
N 380 1090 380 1150 {}
N 320 1090 380 1090 {}
N 320 1090 320 1180 {}
N 320 1180 340 1180 {}
N 380 1180 380 1210 {}
N 380 1210 380 1260 {}
N 560 1090 560 1150 {}
N 560 1060 560 1090 {}
N 560 1090 560 1150 {}
N 500 1090 560 1090 {}
N 500 1090 500 1180 {}
N 500 1180 520 1180 {}
N 560 1180 560 1210 {}
N 560 1210 560 1260 {}
N 740 1090 740 1150 {}
N 740 1060 740 1090 {}
N 740 1090 740 1150 {}
N 680 1090 740 1090 {}
N 680 1090 680 1180 {}
N 680 1180 700 1180 {}
N 740 1180 740 1210 {}
N 740 1210 740 1260 {}
N 920 1090 920 1150 {}
N 920 1060 920 1090 {}
N 920 1090 920 1150 {}
N 860 1090 920 1090 {}
N 860 1090 860 1180 {}
N 860 1180 880 1180 {}
N 920 1180 920 1210 {}
N 920 1210 920 1260 {}
N 1100 1090 1100 1150 {}
N 1100 1060 1100 1090 {}
N 1100 1090 1100 1150 {}
N 1040 1090 1100 1090 {}
N 1040 1090 1040 1180 {}
N 1040 1180 1060 1180 {}
N 1100 1180 1100 1210 {}
N 1100 1210 1100 1260 {}
N 1280 1090 1280 1150 {}
N 1280 1060 1280 1090 {}
N 1280 1090 1280 1150 {}
N 1220 1090 1280 1090 {}
N 1220 1090 1220 1180 {}
N 1220 1180 1240 1180 {}
N 1280 1180 1280 1210 {}
N 1280 1210 1280 1260 {}
N 20 1060 200 1060 {}
N 200 1060 380 1060 {}
N 380 1060 560 1060 {}
N 560 1060 740 1060 {}
N 740 1060 920 1060 {}
N 920 1060 1100 1060 {}
N 1100 1060 1280 1060 {}
N 20 1260 200 1260 {}
N 200 1260 380 1260 {}
N 380 1260 560 1260 {}
N 560 1260 740 1260 {}
N 740 1260 920 1260 {}
N 920 1260 1100 1260 {}
N 1100 1260 1280 1260 {}
N 1820 790 1820 850 {}
N 1820 760 1820 790 {}
N 1820 790 1820 850 {}
N 1760 790 1820 790 {}
N 1760 790 1760 880 {}
N 1760 880 1780 880 {}
N 1820 880 1820 910 {}
N 1820 910 1820 960 {}
N 2120 790 2120 850 {}
N 2120 760 2120 790 {}
N 2120 790 2120 850 {}
N 2060 790 2120 790 {}
N 2060 790 2060 880 {}
N 2060 880 2080 880 {}
N 2120 880 2120 910 {}
N 2120 910 2120 960 {}
N 1820 960 2120 960 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=AX}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=BX}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=SX}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=AY}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=BY}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=SY}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=TAIL}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=DP}
C {iopin.sym} -400 -140 0 0 {name=p10 lab=DN}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=S1}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=S2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MQ1A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=MQ1B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=MQ1C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 0 0 0 {name=MQ1D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MQ2A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=MQ2B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MQ2C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=MQ2D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MQ3A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 0 0 0 {name=MQ3B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 0 0 0 {name=MQ3C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 0 0 0 {name=MQ3D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=MQ4A W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 0 0 0 {name=MQ4B W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 0 0 0 {name=MQ4C W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 0 0 0 {name=MQ4D W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 240 0 0 {name=ML1 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 240 0 0 {name=ML2 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MXA1 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 880 0 0 {name=MXA2 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 880 0 0 {name=MXA3 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 880 0 0 {name=MXA4 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1180 0 0 {name=MXB1 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 1180 0 0 {name=MXB2 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1180 0 0 {name=MXB3 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 1180 0 0 {name=MXB4 W=1000 L=2 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 880 0 0 {name=MYA W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 880 0 0 {name=MYB W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=AX}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=AX}
C {lab_pin.sym} 340 0 0 0 {name=l3 lab=AX}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=AX}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=BX}
C {lab_pin.sym} 1060 0 0 0 {name=l6 lab=BX}
C {lab_pin.sym} 1240 0 0 0 {name=l7 lab=BX}
C {lab_pin.sym} 1420 0 0 0 {name=l8 lab=BX}
C {lab_pin.sym} 1780 0 0 0 {name=l9 lab=BX}
C {lab_pin.sym} 1960 0 0 0 {name=l10 lab=BX}
C {lab_pin.sym} 2140 0 0 0 {name=l11 lab=BX}
C {lab_pin.sym} 2320 0 0 0 {name=l12 lab=BX}
C {lab_pin.sym} 2680 0 0 0 {name=l13 lab=AX}
C {lab_pin.sym} 2860 0 0 0 {name=l14 lab=AX}
C {lab_pin.sym} 3040 0 0 0 {name=l15 lab=AX}
C {lab_pin.sym} 3220 0 0 0 {name=l16 lab=AX}
C {lab_pin.sym} 290 -260 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 1190 -200 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 20 80 0 0 {name=l19 lab=S1}
C {lab_pin.sym} 700 240 0 0 {name=l20 lab=AY}
C {lab_pin.sym} 1820 80 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 2500 240 0 0 {name=l22 lab=BY}
C {lab_pin.sym} 2540 340 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1280 760 0 1 {name=l24 lab=AX}
C {lab_pin.sym} 1280 960 0 1 {name=l25 lab=SX}
C {lab_pin.sym} 1280 1060 0 1 {name=l26 lab=BX}
C {lab_pin.sym} 1280 1260 0 1 {name=l27 lab=SX}
C {lab_pin.sym} 1820 760 0 1 {name=l28 lab=AY}
C {lab_pin.sym} 2120 760 0 1 {name=l29 lab=BY}
C {lab_pin.sym} 2120 960 0 1 {name=l30 lab=SY}
C {lab_pin.sym} 920 210 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 920 270 0 1 {name=l32 lab=TAIL}
C {lab_pin.sym} 880 240 0 0 {name=l33 lab=AY}
C {lab_pin.sym} 920 240 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 2720 210 0 1 {name=l35 lab=S2}
C {lab_pin.sym} 2720 270 0 1 {name=l36 lab=TAIL}
C {lab_pin.sym} 2680 240 0 0 {name=l37 lab=BY}
C {lab_pin.sym} 2720 240 0 1 {name=l38 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 880 0 0 {name=MYA2 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 850 0 1 {name=l39 lab=AY}
C {lab_pin.sym} 2420 910 0 1 {name=l40 lab=SY}
C {lab_pin.sym} 2380 880 0 0 {name=l41 lab=AY}
C {lab_pin.sym} 2420 880 0 1 {name=l42 lab=SY}
T {as MYA} 2431.25 906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 880 0 0 {name=MYB2 W=1000 L=4 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 850 0 1 {name=l43 lab=BY}
C {lab_pin.sym} 2720 910 0 1 {name=l44 lab=SY}
C {lab_pin.sym} 2680 880 0 0 {name=l45 lab=BY}
C {lab_pin.sym} 2720 880 0 1 {name=l46 lab=SY}
T {as MYB} 2731.25 906 0 0 0.2 0.2 {}
