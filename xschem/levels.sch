v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad levels} -460 -420 0 0 0.6 0.6 {}
T {Tail sink, 5 units into 1:2 mirror} -60 -160 0 0 0.4 0.4 {}
T {unit source,
1.92 uA} 31.25 26 0 0 0.2 0.2 {}
T {unit cascode} 31.25 186 0 0 0.2 0.2 {}
T {unit source,
1.92 uA} 271.25 26 0 0 0.2 0.2 {}
T {unit cascode} 271.25 186 0 0 0.2 0.2 {}
T {unit source,
1.92 uA} 511.25 26 0 0 0.2 0.2 {}
T {unit cascode} 511.25 186 0 0 0.2 0.2 {}
T {unit source,
1.92 uA} 751.25 26 0 0 0.2 0.2 {}
T {unit cascode} 751.25 186 0 0 0.2 0.2 {}
T {unit source,
1.92 uA} 991.25 26 0 0 0.2 0.2 {}
T {unit cascode} 991.25 186 0 0 0.2 0.2 {}
T {long L,
moderate inversion} 8.75 546 0 1 0.2 0.2 {}
T {as MND,
half of I_EE} 331.25 546 0 0 0.2 0.2 {}
T {as MND,
half of I_EE} 591.25 546 0 0 0.2 0.2 {}
T {Precharge timer, C_T discharged by a copy of the tail reference} 1440 -160 0 0 0.4 0.4 {}
T {resets C_T
while EN is low} 1531.25 66 0 0 0.2 0.2 {}
T {C_T to VDD, follows
the supply ramp} 1755 132 0 0 0.2 0.2 {}
T {one finger of MND,
about 1.9 uA} 1531.25 546 0 0 0.2 0.2 {}
T {long L against
crowbar current} 2071.25 66 0 0 0.2 0.2 {}
T {long L against
crowbar current} 2071.25 546 0 0 0.2 0.2 {}
T {inverter} 2391.25 66 0 0 0.2 0.2 {}
T {inverter} 2391.25 546 0 0 0.2 0.2 {}
T {Diode shorts during precharge} 2800 -160 0 0 0.4 0.4 {}
T {shorts the X diodes} 2931.25 306 0 0 0.2 0.2 {}
T {shorts the Y diodes} 3251.25 306 0 0 0.2 0.2 {}
T {Source levels} 3640 -160 0 0 0.4 0.4 {}
T {R_SX, 0.65 V
at 19.2 uA} 3715 466 0 0 0.2 0.2 {}
T {R_SY, 0.35 V
at 19.2 uA} 3975 466 0 0 0.2 0.2 {}
T {The diode pairs are shorted until C_T falls to the inverter threshold. The discharge starts only
when the tail sink is on, so both gates charge on 2 I_U and start from x = y = 0.} 1440 720 0 0 0.25 0.25 {}
N -60 -80 20 -80 {}
N 20 -80 260 -80 {}
N 260 -80 500 -80 {}
N 500 -80 740 -80 {}
N 740 -80 980 -80 {}
N 980 -80 1520 -80 {}
N 1520 -80 1740 -80 {}
N 1740 -80 2060 -80 {}
N 2060 -80 2380 -80 {}
N 2380 -80 4100 -80 {}
N -60 640 20 640 {}
N 20 640 320 640 {}
N 320 640 580 640 {}
N 580 640 1520 640 {}
N 1520 640 2060 640 {}
N 2060 640 2380 640 {}
N 2380 640 3700 640 {}
N 3700 640 3960 640 {}
N 3960 640 4100 640 {}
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
N 20 80 260 80 {}
N 260 80 500 80 {}
N 500 80 740 80 {}
N 740 80 980 80 {}
N 20 240 260 240 {}
N 260 240 500 240 {}
N 500 240 740 240 {}
N 740 240 980 240 {}
N 980 240 1040 240 {}
N 20 240 20 410 {}
N 20 410 20 490 {}
N 20 410 20 490 {}
N 20 410 80 410 {}
N 80 410 80 520 {}
N 60 520 80 520 {}
N 20 520 20 550 {}
N 20 550 20 640 {}
N 320 400 320 490 {}
N 320 520 320 550 {}
N 320 550 320 640 {}
N 580 400 580 490 {}
N 580 520 580 550 {}
N 580 550 580 640 {}
N 60 520 80 520 {}
N 80 520 280 520 {}
N 320 400 580 400 {}
N 580 400 640 400 {}
N 1520 -80 1520 10 {}
N 1520 10 1520 40 {}
N 1740 -80 1740 50 {}
N 1520 520 1520 550 {}
N 1520 550 1520 640 {}
N 1520 70 1520 280 {}
N 1520 280 1520 490 {}
N 1740 110 1740 280 {}
N 2060 -80 2060 10 {}
N 2060 550 2060 640 {}
N 2060 10 2060 40 {}
N 2060 520 2060 550 {}
N 2060 70 2060 280 {}
N 2060 280 2060 380 {}
N 2060 380 2060 490 {}
N 2000 40 2020 40 {}
N 2000 40 2000 280 {}
N 2000 280 2000 520 {}
N 2000 520 2020 520 {}
N 1520 280 1740 280 {}
N 1740 280 2000 280 {}
N 2380 -80 2380 10 {}
N 2380 550 2380 640 {}
N 2380 10 2380 40 {}
N 2380 520 2380 550 {}
N 2380 70 2380 280 {}
N 2380 280 2380 380 {}
N 2380 380 2380 490 {}
N 2320 40 2340 40 {}
N 2320 40 2320 280 {}
N 2320 280 2320 520 {}
N 2320 520 2340 520 {}
N 2060 280 2320 280 {}
N 2920 200 2920 250 {}
N 2920 310 2920 360 {}
N 2920 280 3030 280 {}
N 3240 200 3240 250 {}
N 3240 310 3240 360 {}
N 3240 280 3350 280 {}
N 2860 280 2860 440 {}
N 2860 440 3160 440 {}
N 3160 280 3160 440 {}
N 3160 280 3200 280 {}
N 2380 280 2860 280 {}
N 2860 280 2880 280 {}
N 3700 320 3700 410 {}
N 3700 470 3700 640 {}
N 3960 320 3960 410 {}
N 3960 470 3960 640 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=SX}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=SY}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=TAIL}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 20 0 0 {name=p9 lab=AX}
C {iopin.sym} -400 60 0 0 {name=p10 lab=BX}
C {iopin.sym} -400 100 0 0 {name=p11 lab=AY}
C {iopin.sym} -400 140 0 0 {name=p12 lab=BY}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPBT1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPCT1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 0 {name=MPBT2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 160 0 0 {name=MPCT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MPBT3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 160 0 0 {name=MPCT3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MPBT4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 160 0 0 {name=MPCT4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MPBT5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 160 0 0 {name=MPCT5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 520 0 1 {name=MND W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 520 0 0 {name=MNS1 W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 520 0 0 {name=MNS2 W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 40 0 0 {name=MTR W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 80 2 0 {name=CT model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 520 0 0 {name=MTD W=50 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 40 0 0 {name=MIP1 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 520 0 0 {name=MIN1 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2360 40 0 0 {name=MIP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 520 0 0 {name=MIN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 280 0 0 {name=MSX W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3220 280 0 0 {name=MSY W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 3700 440 0 0 {name=RSX L=294 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3960 440 0 0 {name=RSY L=158 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 640 0 0 {name=l2 lab=VSS}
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
C {lab_pin.sym} 20 80 0 0 {name=l18 lab=TM}
C {lab_pin.sym} 1040 240 0 1 {name=l19 lab=TG}
C {lab_pin.sym} 540 520 0 0 {name=l20 lab=TG}
C {lab_pin.sym} 640 400 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 1480 40 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1480 520 0 0 {name=l23 lab=TG}
C {lab_pin.sym} 1520 280 0 0 {name=l24 lab=TIMER}
C {lab_pin.sym} 2060 380 0 1 {name=l25 lab=PRE_1}
C {lab_pin.sym} 2380 380 0 1 {name=l26 lab=PRE}
C {lab_pin.sym} 2920 200 0 1 {name=l27 lab=AX}
C {lab_pin.sym} 2920 360 0 1 {name=l28 lab=BX}
C {lab_pin.sym} 3030 280 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3240 200 0 1 {name=l30 lab=AY}
C {lab_pin.sym} 3240 360 0 1 {name=l31 lab=BY}
C {lab_pin.sym} 3350 280 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 3700 320 0 1 {name=l33 lab=SX}
C {lab_pin.sym} 3680 440 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 3960 320 0 1 {name=l35 lab=SY}
C {lab_pin.sym} 3940 440 0 0 {name=l36 lab=VSS}
