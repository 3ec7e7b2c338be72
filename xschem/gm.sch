v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad gm} -460 -420 0 0 0.6 0.6 {}
T {Source I_1, SP side, 8 unit pairs} -60 -160 0 0 0.4 0.4 {}
T {unit, 128 um2
for matching} 31.25 26 0 0 0.2 0.2 {}
T {unit cascode} 31.25 186 0 0 0.2 0.2 {}
T {unit} 271.25 26 0 0 0.2 0.2 {}
T {cascode} 271.25 186 0 0 0.2 0.2 {}
T {unit} 511.25 26 0 0 0.2 0.2 {}
T {cascode} 511.25 186 0 0 0.2 0.2 {}
T {unit} 751.25 26 0 0 0.2 0.2 {}
T {cascode} 751.25 186 0 0 0.2 0.2 {}
T {unit} 991.25 26 0 0 0.2 0.2 {}
T {cascode} 991.25 186 0 0 0.2 0.2 {}
T {unit} 1231.25 26 0 0 0.2 0.2 {}
T {cascode} 1231.25 186 0 0 0.2 0.2 {}
T {Follower, sink, shunt and well of the SP side} -60 290 0 0 0.3 0.3 {}
T {320 um2, its VT
error is the input
offset; L=8 so VSG
ignores VSD} 31.25 426 0 0 0.2 0.2 {}
T {I_2 sink,
matches MNR} 31.25 666 0 0 0.2 0.2 {}
T {loop compensation,
0.8 pF} 275 672 0 0 0.2 0.2 {}
T {shunt, 2 to 18 uA,
W/L 1.5 for matching} 531.25 666 0 0 0.2 0.2 {}
T {Mirror 1:2 to ION} 1440 -160 0 0 0.4 0.4 {}
T {600 um2
for match} 1608.75 26 0 1 0.2 0.2 {}
T {cascode diode, W/L 150, own n-well:
low VSG, so MNC* keeps
its drain at +-FS, ss, -40 C} 1608.75 186 0 1 0.2 0.2 {}
T {matches MPMP} 1931.25 26 0 0 0.2 0.2 {}
T {matches MPKP} 1931.25 186 0 0 0.2 0.2 {}
T {copy of MNHP} 1631.25 666 0 0 0.2 0.2 {}
T {Source I_1, SN side, 8 unit pairs} -60 1040 0 0 0.4 0.4 {}
T {unit, 128 um2
for matching} 31.25 1226 0 0 0.2 0.2 {}
T {unit cascode} 31.25 1386 0 0 0.2 0.2 {}
T {unit} 271.25 1226 0 0 0.2 0.2 {}
T {cascode} 271.25 1386 0 0 0.2 0.2 {}
T {unit} 511.25 1226 0 0 0.2 0.2 {}
T {cascode} 511.25 1386 0 0 0.2 0.2 {}
T {unit} 751.25 1226 0 0 0.2 0.2 {}
T {cascode} 751.25 1386 0 0 0.2 0.2 {}
T {unit} 991.25 1226 0 0 0.2 0.2 {}
T {cascode} 991.25 1386 0 0 0.2 0.2 {}
T {unit} 1231.25 1226 0 0 0.2 0.2 {}
T {cascode} 1231.25 1386 0 0 0.2 0.2 {}
T {Follower, sink, shunt and well of the SN side} -60 1490 0 0 0.3 0.3 {}
T {320 um2, its VT
error is the input
offset; L=8 so VSG
ignores VSD} 31.25 1626 0 0 0.2 0.2 {}
T {I_2 sink,
matches MNR} 31.25 1866 0 0 0.2 0.2 {}
T {loop compensation,
0.8 pF} 275 1872 0 0 0.2 0.2 {}
T {shunt, 2 to 18 uA,
W/L 1.5 for matching} 531.25 1866 0 0 0.2 0.2 {}
T {Mirror 1:2 to IOP} 1440 1040 0 0 0.4 0.4 {}
T {600 um2
for match} 1608.75 1226 0 1 0.2 0.2 {}
T {cascode diode, W/L 150, own n-well:
low VSG, so MNC* keeps
its drain at +-FS, ss, -40 C} 1608.75 1386 0 1 0.2 0.2 {}
T {matches MPMN} 1931.25 1226 0 0 0.2 0.2 {}
T {matches MPKN} 1931.25 1386 0 0 0.2 0.2 {}
T {copy of MNHN} 1631.25 1866 0 0 0.2 0.2 {}
T {Sink reference} 2340 -160 0 0 0.4 0.4 {}
T {unit, 1.92 uA} 2431.25 26 0 0 0.2 0.2 {}
T {unit cascode} 2431.25 186 0 0 0.2 0.2 {}
T {lifts MPC13 drain
near SP and SN} 2431.25 446 0 0 0.2 0.2 {}
T {sink diode, 800 um2
for matching} 2431.25 646 0 0 0.2 0.2 {}
T {R_DEG, 10 R_U} 2740 0 0 0 0.4 0.4 {}
T {R_U} 2815 226 0 0 0.2 0.2 {}
T {R_U} 2815 326 0 0 0.2 0.2 {}
T {R_U} 2815 426 0 0 0.2 0.2 {}
T {R_U} 2815 526 0 0 0.2 0.2 {}
T {R_U} 2815 626 0 0 0.2 0.2 {}
T {R_U} 2815 726 0 0 0.2 0.2 {}
T {R_U} 2815 826 0 0 0.2 0.2 {}
T {R_U} 2815 926 0 0 0.2 0.2 {}
T {R_U} 2815 1026 0 0 0.2 0.2 {}
T {R_U} 2815 1126 0 0 0.2 0.2 {}
N -60 -80 20 -80 {}
N 20 -80 260 -80 {}
N 260 -80 500 -80 {}
N 500 -80 740 -80 {}
N 740 -80 980 -80 {}
N 980 -80 1220 -80 {}
N 1220 -80 1620 -80 {}
N 1620 -80 1920 -80 {}
N 1920 -80 2100 -80 {}
N -60 760 20 760 {}
N 20 760 260 760 {}
N 260 760 520 760 {}
N 520 760 840 760 {}
N 840 760 1620 760 {}
N 1620 760 2100 760 {}
N 20 -80 20 -30 {}
N 20 -30 20 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 20 160 130 160 {}
N 20 190 20 240 {}
N 260 -80 260 -30 {}
N 260 -30 260 0 {}
N 260 30 260 80 {}
N 260 80 260 130 {}
N 260 160 370 160 {}
N 260 190 260 240 {}
N 500 -80 500 -30 {}
N 500 -30 500 0 {}
N 500 30 500 80 {}
N 500 80 500 130 {}
N 500 160 610 160 {}
N 500 190 500 240 {}
N 740 -80 740 -30 {}
N 740 -30 740 0 {}
N 740 30 740 80 {}
N 740 80 740 130 {}
N 740 160 850 160 {}
N 740 190 740 240 {}
N 980 -80 980 -30 {}
N 980 -30 980 0 {}
N 980 30 980 80 {}
N 980 80 980 130 {}
N 980 160 1090 160 {}
N 980 190 980 240 {}
N 1220 -80 1220 -30 {}
N 1220 -30 1220 0 {}
N 1220 30 1220 80 {}
N 1220 80 1220 130 {}
N 1220 160 1330 160 {}
N 1220 190 1220 240 {}
N 20 80 260 80 {}
N 260 80 500 80 {}
N 500 80 740 80 {}
N 740 80 980 80 {}
N 980 80 1220 80 {}
N 20 240 260 240 {}
N 260 240 500 240 {}
N 500 240 520 240 {}
N 520 240 740 240 {}
N 740 240 840 240 {}
N 840 240 980 240 {}
N 980 240 1220 240 {}
N 1220 240 1280 240 {}
N 20 240 20 370 {}
N 20 370 20 400 {}
N 20 430 20 520 {}
N 20 520 20 560 {}
N 20 560 20 610 {}
N 20 640 20 670 {}
N 20 670 20 760 {}
N 20 520 260 520 {}
N 260 520 260 610 {}
N 260 670 260 760 {}
N 260 520 440 520 {}
N 440 520 440 640 {}
N 440 640 480 640 {}
N 520 240 520 610 {}
N 520 640 520 670 {}
N 520 670 520 760 {}
N 1510 160 1620 160 {}
N 1920 160 2030 160 {}
N 1660 0 1680 0 {}
N 1680 0 1880 0 {}
N 1660 160 1680 160 {}
N 1680 160 1880 160 {}
N 1620 30 1620 90 {}
N 1620 90 1680 90 {}
N 1680 0 1680 90 {}
N 1660 0 1680 0 {}
N 1620 30 1620 90 {}
N 1620 90 1620 110 {}
N 1620 110 1620 130 {}
N 1620 190 1620 250 {}
N 1620 250 1680 250 {}
N 1680 160 1680 250 {}
N 1660 160 1680 160 {}
N 1920 30 1920 80 {}
N 1920 80 1920 130 {}
N 1920 190 1920 260 {}
N 1620 250 1620 420 {}
N 1620 420 1620 610 {}
N 1620 640 1620 670 {}
N 1620 670 1620 760 {}
N -60 1120 20 1120 {}
N 20 1120 260 1120 {}
N 260 1120 500 1120 {}
N 500 1120 740 1120 {}
N 740 1120 980 1120 {}
N 980 1120 1220 1120 {}
N 1220 1120 1620 1120 {}
N 1620 1120 1920 1120 {}
N 1920 1120 2100 1120 {}
N -60 1960 20 1960 {}
N 20 1960 260 1960 {}
N 260 1960 520 1960 {}
N 520 1960 840 1960 {}
N 840 1960 1620 1960 {}
N 1620 1960 2100 1960 {}
N 20 1120 20 1170 {}
N 20 1170 20 1200 {}
N 20 1230 20 1280 {}
N 20 1280 20 1330 {}
N 20 1360 130 1360 {}
N 20 1390 20 1440 {}
N 260 1120 260 1170 {}
N 260 1170 260 1200 {}
N 260 1230 260 1280 {}
N 260 1280 260 1330 {}
N 260 1360 370 1360 {}
N 260 1390 260 1440 {}
N 500 1120 500 1170 {}
N 500 1170 500 1200 {}
N 500 1230 500 1280 {}
N 500 1280 500 1330 {}
N 500 1360 610 1360 {}
N 500 1390 500 1440 {}
N 740 1120 740 1170 {}
N 740 1170 740 1200 {}
N 740 1230 740 1280 {}
N 740 1280 740 1330 {}
N 740 1360 850 1360 {}
N 740 1390 740 1440 {}
N 980 1120 980 1170 {}
N 980 1170 980 1200 {}
N 980 1230 980 1280 {}
N 980 1280 980 1330 {}
N 980 1360 1090 1360 {}
N 980 1390 980 1440 {}
N 1220 1120 1220 1170 {}
N 1220 1170 1220 1200 {}
N 1220 1230 1220 1280 {}
N 1220 1280 1220 1330 {}
N 1220 1360 1330 1360 {}
N 1220 1390 1220 1440 {}
N 20 1280 260 1280 {}
N 260 1280 500 1280 {}
N 500 1280 740 1280 {}
N 740 1280 980 1280 {}
N 980 1280 1220 1280 {}
N 20 1440 260 1440 {}
N 260 1440 500 1440 {}
N 500 1440 520 1440 {}
N 520 1440 740 1440 {}
N 740 1440 840 1440 {}
N 840 1440 980 1440 {}
N 980 1440 1220 1440 {}
N 1220 1440 1280 1440 {}
N 20 1440 20 1570 {}
N 20 1570 20 1600 {}
N 20 1630 20 1720 {}
N 20 1720 20 1760 {}
N 20 1760 20 1810 {}
N 20 1840 20 1870 {}
N 20 1870 20 1960 {}
N 20 1720 260 1720 {}
N 260 1720 260 1810 {}
N 260 1870 260 1960 {}
N 260 1720 440 1720 {}
N 440 1720 440 1840 {}
N 440 1840 480 1840 {}
N 520 1440 520 1810 {}
N 520 1840 520 1870 {}
N 520 1870 520 1960 {}
N 1510 1360 1620 1360 {}
N 1920 1360 2030 1360 {}
N 1660 1200 1680 1200 {}
N 1680 1200 1880 1200 {}
N 1660 1360 1680 1360 {}
N 1680 1360 1880 1360 {}
N 1620 1230 1620 1290 {}
N 1620 1290 1680 1290 {}
N 1680 1200 1680 1290 {}
N 1660 1200 1680 1200 {}
N 1620 1230 1620 1290 {}
N 1620 1290 1620 1310 {}
N 1620 1310 1620 1330 {}
N 1620 1390 1620 1450 {}
N 1620 1450 1680 1450 {}
N 1680 1360 1680 1450 {}
N 1660 1360 1680 1360 {}
N 1920 1230 1920 1280 {}
N 1920 1280 1920 1330 {}
N 1920 1390 1920 1460 {}
N 1620 1450 1620 1620 {}
N 1620 1620 1620 1810 {}
N 1620 1840 1620 1870 {}
N 1620 1870 1620 1960 {}
N 2100 -80 2420 -80 {}
N 2420 -80 2600 -80 {}
N 2420 -80 2420 -30 {}
N 2420 -30 2420 0 {}
N 2420 30 2420 80 {}
N 2420 80 2420 130 {}
N 2420 160 2530 160 {}
N 2420 190 2420 270 {}
N 2420 270 2420 330 {}
N 2420 330 2420 390 {}
N 2420 330 2420 390 {}
N 2360 330 2420 330 {}
N 2360 330 2360 420 {}
N 2360 420 2380 420 {}
N 2420 420 2530 420 {}
N 2420 450 2420 490 {}
N 2420 490 2420 530 {}
N 2420 530 2420 590 {}
N 2420 530 2420 590 {}
N 2360 530 2420 530 {}
N 2360 530 2360 620 {}
N 2360 620 2380 620 {}
N 2420 620 2420 650 {}
N 2420 650 2420 760 {}
N 2100 760 2420 760 {}
N 2420 760 2600 760 {}
N 2800 120 2800 170 {}
N 2800 230 2800 250 {}
N 2800 250 2800 270 {}
N 2800 330 2800 350 {}
N 2800 350 2800 370 {}
N 2800 430 2800 450 {}
N 2800 450 2800 470 {}
N 2800 530 2800 550 {}
N 2800 550 2800 570 {}
N 2800 630 2800 650 {}
N 2800 650 2800 670 {}
N 2800 730 2800 750 {}
N 2800 750 2800 770 {}
N 2800 830 2800 850 {}
N 2800 850 2800 870 {}
N 2800 930 2800 950 {}
N 2800 950 2800 970 {}
N 2800 1030 2800 1050 {}
N 2800 1050 2800 1070 {}
N 2800 1130 2800 1180 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=PC}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -60 0 0 {name=p7 lab=IOP}
C {opin.sym} -400 -20 0 0 {name=p8 lab=ION}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 0 {name=MPB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 160 0 0 {name=MPC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MPB3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 160 0 0 {name=MPC3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MPB4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 160 0 0 {name=MPC4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MPB5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 160 0 0 {name=MPC5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPB6 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MPC6 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPFP W=40 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MNSP W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 640 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 640 0 0 {name=MNHP W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 0 0 1 {name=MPMP W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 160 0 1 {name=MPKP W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=MPOP W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 160 0 0 {name=MPLP W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 640 0 0 {name=MNCP W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPB7 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1360 0 0 {name=MPC7 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 1200 0 0 {name=MPB8 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 1360 0 0 {name=MPC8 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1200 0 0 {name=MPB9 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1360 0 0 {name=MPC9 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1200 0 0 {name=MPB10 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1360 0 0 {name=MPC10 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1200 0 0 {name=MPB11 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1360 0 0 {name=MPC11 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MPB12 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1360 0 0 {name=MPC12 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MPFN W=40 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1840 0 0 {name=MNSN W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1840 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1840 0 0 {name=MNHN W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 1200 0 1 {name=MPMN W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 1360 0 1 {name=MPKN W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1200 0 0 {name=MPON W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1360 0 0 {name=MPLN W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1840 0 0 {name=MNCN W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MPB13 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 160 0 0 {name=MPC13 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 420 0 0 {name=MNL W=8 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 620 0 0 {name=MNR W=40 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 200 0 0 {name=RD1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 300 0 0 {name=RD2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 400 0 0 {name=RD3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 500 0 0 {name=RD4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 600 0 0 {name=RD5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 700 0 0 {name=RD6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 800 0 0 {name=RD7 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 900 0 0 {name=RD8 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 1000 0 0 {name=RD9 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 1100 0 0 {name=RD10 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 760 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=PC}
C {lab_pin.sym} 130 160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 160 0 0 {name=l7 lab=PC}
C {lab_pin.sym} 370 160 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 460 160 0 0 {name=l10 lab=PC}
C {lab_pin.sym} 610 160 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 700 160 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 850 160 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 940 160 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 1090 160 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1180 160 0 0 {name=l19 lab=PC}
C {lab_pin.sym} 1330 160 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l21 lab=MIDP}
C {lab_pin.sym} 1280 240 0 1 {name=l22 lab=SP}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 20 560 0 0 {name=l24 lab=DP}
C {lab_pin.sym} -20 640 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 1510 160 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 2030 160 0 1 {name=l27 lab=OP}
C {lab_pin.sym} 1620 110 0 0 {name=l28 lab=GP}
C {lab_pin.sym} 1920 80 0 1 {name=l29 lab=OP}
C {lab_pin.sym} 1920 260 0 1 {name=l30 lab=ION}
C {lab_pin.sym} 1620 420 0 1 {name=l31 lab=CP}
C {lab_pin.sym} 1580 640 0 0 {name=l32 lab=DP}
C {lab_pin.sym} -60 1120 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -60 1960 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=PB}
C {lab_pin.sym} -20 1360 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 130 1360 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 220 1360 0 0 {name=l39 lab=PC}
C {lab_pin.sym} 370 1360 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 460 1200 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 460 1360 0 0 {name=l42 lab=PC}
C {lab_pin.sym} 610 1360 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 700 1200 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 700 1360 0 0 {name=l45 lab=PC}
C {lab_pin.sym} 850 1360 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 940 1200 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 940 1360 0 0 {name=l48 lab=PC}
C {lab_pin.sym} 1090 1360 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1180 1360 0 0 {name=l51 lab=PC}
C {lab_pin.sym} 1330 1360 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l53 lab=MIDN}
C {lab_pin.sym} 1280 1440 0 1 {name=l54 lab=SN}
C {lab_pin.sym} -20 1600 0 0 {name=l55 lab=INN}
C {lab_pin.sym} 20 1760 0 0 {name=l56 lab=DN}
C {lab_pin.sym} -20 1840 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 1510 1360 0 0 {name=l58 lab=GN}
C {lab_pin.sym} 2030 1360 0 1 {name=l59 lab=ON}
C {lab_pin.sym} 1620 1310 0 0 {name=l60 lab=GN}
C {lab_pin.sym} 1920 1280 0 1 {name=l61 lab=ON}
C {lab_pin.sym} 1920 1460 0 1 {name=l62 lab=IOP}
C {lab_pin.sym} 1620 1620 0 1 {name=l63 lab=CN}
C {lab_pin.sym} 1580 1840 0 0 {name=l64 lab=DN}
C {lab_pin.sym} 2600 -80 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2420 80 0 1 {name=l66 lab=MIDR}
C {lab_pin.sym} 2380 0 0 0 {name=l67 lab=PB}
C {lab_pin.sym} 2380 160 0 0 {name=l68 lab=PC}
C {lab_pin.sym} 2530 160 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2420 270 0 1 {name=l70 lab=LIFT}
C {lab_pin.sym} 2530 420 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 490 0 1 {name=l72 lab=NB}
C {lab_pin.sym} 2600 760 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2780 200 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2800 120 0 1 {name=l75 lab=SP}
C {lab_pin.sym} 2780 300 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2800 250 0 1 {name=l77 lab=DEG1}
C {lab_pin.sym} 2780 400 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2800 350 0 1 {name=l79 lab=DEG2}
C {lab_pin.sym} 2780 500 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2800 450 0 1 {name=l81 lab=DEG3}
C {lab_pin.sym} 2780 600 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2800 550 0 1 {name=l83 lab=DEG4}
C {lab_pin.sym} 2780 700 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2800 650 0 1 {name=l85 lab=DEG5}
C {lab_pin.sym} 2780 800 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2800 750 0 1 {name=l87 lab=DEG6}
C {lab_pin.sym} 2780 900 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2800 850 0 1 {name=l89 lab=DEG7}
C {lab_pin.sym} 2780 1000 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2800 950 0 1 {name=l91 lab=DEG8}
C {lab_pin.sym} 2780 1100 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2800 1050 0 1 {name=l93 lab=DEG9}
C {lab_pin.sym} 2800 1180 0 1 {name=l94 lab=SN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 0 0 0 {name=MPOP2 W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 30 0 1 {name=l95 lab=OP2}
C {lab_pin.sym} 2140 0 0 0 {name=l96 lab=GP}
C {lab_pin.sym} 2180 0 0 1 {name=l97 lab=VDD}
T {second output, I_O = 2 I_M} 2191.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 160 0 0 {name=MPLP2 W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 130 0 1 {name=l98 lab=OP2}
C {lab_pin.sym} 2180 190 0 1 {name=l99 lab=ION}
C {lab_pin.sym} 2140 160 0 0 {name=l100 lab=CP}
C {lab_pin.sym} 2180 160 0 1 {name=l101 lab=OP2}
T {matches MPKP} 2191.25 186 0 0 0.2 0.2 {}
N 2100 1120 2180 1120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 1200 0 0 {name=MPON2 W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1230 0 1 {name=l102 lab=ON2}
C {lab_pin.sym} 2140 1200 0 0 {name=l103 lab=GN}
C {lab_pin.sym} 2180 1200 0 1 {name=l104 lab=VDD}
T {second output, I_O = 2 I_M} 2191.25 1226 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 1360 0 0 {name=MPLN2 W=150 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1330 0 1 {name=l105 lab=ON2}
C {lab_pin.sym} 2180 1390 0 1 {name=l106 lab=IOP}
C {lab_pin.sym} 2140 1360 0 0 {name=l107 lab=CN}
C {lab_pin.sym} 2180 1360 0 1 {name=l108 lab=ON2}
T {matches MPKN} 2191.25 1386 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l201 lab=EMP}
C {lab_pin.sym} 1620 0 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1920 -30 0 1 {name=l203 lab=EOP}
C {lab_pin.sym} 1920 0 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2180 -30 0 1 {name=l205 lab=EOP2}
T {Degeneration of the P mirror, 2 R_U a device} 2980 -190 0 0 0.3 0.3 {}
C {lab_pin.sym} 3000 -90 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 -60 0 0 {name=RGMP1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 -60 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 20 0 0 {name=RGMP2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 20 0 0 {name=l208 lab=VSS}
N 3000 -30 3000 -10 {}
C {lab_pin.sym} 3000 50 0 1 {name=l209 lab=EMP}
T {R_U} 3015 -86 0 0 0.2 0.2 {}
T {R_U} 3015 -6 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 -90 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3160 -60 0 0 {name=RGOP1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3140 -60 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3160 20 0 0 {name=RGOP2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3140 20 0 0 {name=l212 lab=VSS}
N 3160 -30 3160 -10 {}
C {lab_pin.sym} 3160 50 0 1 {name=l213 lab=EOP}
T {R_U} 3175 -86 0 0 0.2 0.2 {}
T {R_U} 3175 -6 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -90 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3320 -60 0 0 {name=RGOP21 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -60 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3320 20 0 0 {name=RGOP22 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 20 0 0 {name=l216 lab=VSS}
N 3320 -30 3320 -10 {}
C {lab_pin.sym} 3320 50 0 1 {name=l217 lab=EOP2}
T {R_U} 3335 -86 0 0 0.2 0.2 {}
T {R_U} 3335 -6 0 0 0.2 0.2 {}
T {sources of MPMP, MPOP, MPOP2: 2 R_U each,
gm R near 2 cuts each mirror's VT error by 3} 2980 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l218 lab=EMN}
C {lab_pin.sym} 1620 1200 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1920 1170 0 1 {name=l220 lab=EON}
C {lab_pin.sym} 1920 1200 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2180 1170 0 1 {name=l222 lab=EON2}
T {Degeneration of the N mirror, 2 R_U a device} 2980 1010 0 0 0.3 0.3 {}
C {lab_pin.sym} 3000 1110 0 1 {name=l223 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 1140 0 0 {name=RGMN1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 1140 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3000 1220 0 0 {name=RGMN2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2980 1220 0 0 {name=l225 lab=VSS}
N 3000 1170 3000 1190 {}
C {lab_pin.sym} 3000 1250 0 1 {name=l226 lab=EMN}
T {R_U} 3015 1114 0 0 0.2 0.2 {}
T {R_U} 3015 1194 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 1110 0 1 {name=l227 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3160 1140 0 0 {name=RGON1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3140 1140 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3160 1220 0 0 {name=RGON2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3140 1220 0 0 {name=l229 lab=VSS}
N 3160 1170 3160 1190 {}
C {lab_pin.sym} 3160 1250 0 1 {name=l230 lab=EON}
T {R_U} 3175 1114 0 0 0.2 0.2 {}
T {R_U} 3175 1194 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 1110 0 1 {name=l231 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 3320 1140 0 0 {name=RGON21 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1140 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3320 1220 0 0 {name=RGON22 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1220 0 0 {name=l233 lab=VSS}
N 3320 1170 3320 1190 {}
C {lab_pin.sym} 3320 1250 0 1 {name=l234 lab=EON2}
T {R_U} 3335 1114 0 0 0.2 0.2 {}
T {R_U} 3335 1194 0 0 0.2 0.2 {}
T {sources of MPMN, MPON, MPON2: 2 R_U each,
gm R near 2 cuts each mirror's VT error by 3} 2980 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -30 0 1 {name=l301 lab=EMPH}
C {lab_pin.sym} 3160 -30 0 1 {name=l302 lab=EOPH}
C {lab_pin.sym} 3320 -30 0 1 {name=l303 lab=EOP2H}
C {lab_pin.sym} 3000 1170 0 1 {name=l304 lab=EMNH}
C {lab_pin.sym} 3160 1170 0 1 {name=l305 lab=EONH}
C {lab_pin.sym} 3320 1170 0 1 {name=l306 lab=EON2H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MPB14 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -700 0 0 {name=l1001 lab=PB}
C {lab_pin.sym} 20 -730 0 0 {name=l1002 lab=VDD}
C {lab_pin.sym} 20 -670 0 0 {name=l1003 lab=MIDP}
C {lab_pin.sym} 20 -700 0 0 {name=l1004 lab=VDD}
T {unit} 31.25 -674 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -540 0 0 {name=MPC14 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -540 0 0 {name=l1005 lab=PC}
C {lab_pin.sym} 20 -570 0 0 {name=l1006 lab=MIDP}
C {lab_pin.sym} 20 -510 0 0 {name=l1007 lab=SP}
C {lab_pin.sym} 20 -540 0 0 {name=l1008 lab=VDD}
T {cascode} 31.25 -514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -700 0 0 {name=MPB15 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -700 0 0 {name=l1009 lab=PB}
C {lab_pin.sym} 260 -730 0 0 {name=l1010 lab=VDD}
C {lab_pin.sym} 260 -670 0 0 {name=l1011 lab=MIDP}
C {lab_pin.sym} 260 -700 0 0 {name=l1012 lab=VDD}
T {unit} 271.25 -674 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -540 0 0 {name=MPC15 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -540 0 0 {name=l1013 lab=PC}
C {lab_pin.sym} 260 -570 0 0 {name=l1014 lab=MIDP}
C {lab_pin.sym} 260 -510 0 0 {name=l1015 lab=SP}
C {lab_pin.sym} 260 -540 0 0 {name=l1016 lab=VDD}
T {cascode} 271.25 -514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -700 0 0 {name=MPB16 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -700 0 0 {name=l1017 lab=PB}
C {lab_pin.sym} 500 -730 0 0 {name=l1018 lab=VDD}
C {lab_pin.sym} 500 -670 0 0 {name=l1019 lab=MIDN}
C {lab_pin.sym} 500 -700 0 0 {name=l1020 lab=VDD}
T {unit} 511.25 -674 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -540 0 0 {name=MPC16 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -540 0 0 {name=l1021 lab=PC}
C {lab_pin.sym} 500 -570 0 0 {name=l1022 lab=MIDN}
C {lab_pin.sym} 500 -510 0 0 {name=l1023 lab=SN}
C {lab_pin.sym} 500 -540 0 0 {name=l1024 lab=VDD}
T {cascode} 511.25 -514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -700 0 0 {name=MPB17 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -700 0 0 {name=l1025 lab=PB}
C {lab_pin.sym} 740 -730 0 0 {name=l1026 lab=VDD}
C {lab_pin.sym} 740 -670 0 0 {name=l1027 lab=MIDN}
C {lab_pin.sym} 740 -700 0 0 {name=l1028 lab=VDD}
T {unit} 751.25 -674 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -540 0 0 {name=MPC17 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -540 0 0 {name=l1029 lab=PC}
C {lab_pin.sym} 740 -570 0 0 {name=l1030 lab=MIDN}
C {lab_pin.sym} 740 -510 0 0 {name=l1031 lab=SN}
C {lab_pin.sym} 740 -540 0 0 {name=l1032 lab=VDD}
T {cascode} 751.25 -514 0 0 0.2 0.2 {}
T {Units 7 and 8 of I_1 on SP (MPB14, MPB15) and on SN (MPB16, MPB17)} -60 -800 0 0 0.2 0.2 {}
