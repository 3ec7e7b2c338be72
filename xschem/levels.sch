v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad levels} -460 -420 0 0 0.6 0.6 {}
T {Tail sink, 2 units into 1:3.5 mirrors} -60 -160 0 0 0.4 0.4 {}
T {unit source,
1.92 uA} 31.25 26 0 0 0.2 0.2 {}
T {unit cascode} 31.25 186 0 0 0.2 0.2 {}
T {long L,
moderate inversion} 8.75 546 0 1 0.2 0.2 {}
T {3.5 MND,
half of I_EE} 331.25 546 0 0 0.2 0.2 {}
T {3.5 MND,
half of I_EE} 591.25 546 0 0 0.2 0.2 {}
T {Precharge timer, C_T discharged by a copy of the tail reference} 1440 -160 0 0 0.4 0.4 {}
T {resets C_T
while EN is low} 1531.25 66 0 0 0.2 0.2 {}
T {C_T to VDD, follows
the supply ramp, 2 pF} 1755 132 0 0 0.2 0.2 {}
T {half of MND,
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
at 53.8 uA} 3975 466 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 520 0 1 {name=MND W=100 L=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 520 0 0 {name=MNS1 W=350 L=10 nf=7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 520 0 0 {name=MNS2 W=350 L=10 nf=7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 40 0 0 {name=MTR W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 80 2 0 {name=CT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po_2p85.sym} 3960 440 0 0 {name=RSY L=56 model=res_high_po_2p85 spiceprefix=X mult=1}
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
C {iopin.sym} -400 180 0 0 {name=p13 lab=S1}
C {iopin.sym} -400 220 0 0 {name=p14 lab=S2}
N 4100 -80 5900 -80 {}
N 4100 640 5900 640 {}
T {Standing current I_B into S1 and S2} 4340 -160 0 0 0.4 0.4 {}
T {I_B flows through both quad pairs and cancels at the cross-coupled drains.
It keeps the weak quad source fast at Y = +-FS.} 4340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 0 0 0 {name=MPBB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 30 0 1 {name=l37 lab=BM}
C {lab_pin.sym} 4380 0 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 4420 0 0 1 {name=l39 lab=VDD}
T {unit source, 1.92 uA} 4431.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 160 0 0 {name=MPCB1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 130 0 1 {name=l40 lab=BM}
C {lab_pin.sym} 4420 190 0 1 {name=l41 lab=BR}
C {lab_pin.sym} 4380 160 0 0 {name=l42 lab=PC}
C {lab_pin.sym} 4420 160 0 1 {name=l43 lab=VDD}
T {unit cascode} 4431.25 186 0 0 0.2 0.2 {}
C {lab_pin.sym} 4660 30 0 1 {name=l44 lab=BM}
C {lab_pin.sym} 4620 0 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 4660 0 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 4660 130 0 1 {name=l47 lab=BM}
C {lab_pin.sym} 4660 190 0 1 {name=l48 lab=BR}
C {lab_pin.sym} 4620 160 0 0 {name=l49 lab=PC}
C {lab_pin.sym} 4660 160 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 4900 30 0 1 {name=l51 lab=BM}
C {lab_pin.sym} 4860 0 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 4900 0 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 4900 130 0 1 {name=l54 lab=BM}
C {lab_pin.sym} 4900 190 0 1 {name=l55 lab=BR}
C {lab_pin.sym} 4860 160 0 0 {name=l56 lab=PC}
C {lab_pin.sym} 4900 160 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5120 300 0 0 {name=MBD W=50 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5140 270 0 1 {name=l58 lab=BR}
C {lab_pin.sym} 5140 330 0 1 {name=l59 lab=BD}
C {lab_pin.sym} 5100 300 0 0 {name=l60 lab=BR}
C {lab_pin.sym} 5140 300 0 1 {name=l61 lab=VSS}
T {I_B reference, one unit} 5151.25 326 0 0 0.2 0.2 {}
N 5140 330 5140 340 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 5140 370 0 0 {name=RBD1 L=327 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 370 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5140 430 0 0 {name=RBD2 L=327 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 430 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5140 490 0 0 {name=RBD3 L=327 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 490 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5140 550 0 0 {name=RBD4 L=327 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5120 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 5140 340 0 1 {name=l66 lab=BD}
T {degeneration,
12 R_U, 0.28 V} 5170 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 300 0 0 {name=MBS1 W=150 L=10 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5420 270 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 5420 330 0 1 {name=l68 lab=BS1}
C {lab_pin.sym} 5380 300 0 0 {name=l69 lab=BR}
C {lab_pin.sym} 5420 300 0 1 {name=l70 lab=VSS}
T {I_B sink, 3 MBD, 5.76 uA} 5431.25 326 0 0 0.2 0.2 {}
N 5420 330 5420 340 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 5420 370 0 0 {name=RBS11 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 370 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5420 430 0 0 {name=RBS12 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 430 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5420 490 0 0 {name=RBS13 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 490 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5420 550 0 0 {name=RBS14 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 550 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 5420 340 0 1 {name=l75 lab=BS1}
T {degeneration,
4 R_U, 0.28 V} 5450 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5680 300 0 0 {name=MBS2 W=150 L=10 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5700 270 0 1 {name=l76 lab=S2}
C {lab_pin.sym} 5700 330 0 1 {name=l77 lab=BS2}
C {lab_pin.sym} 5660 300 0 0 {name=l78 lab=BR}
C {lab_pin.sym} 5700 300 0 1 {name=l79 lab=VSS}
T {I_B sink, 3 MBD, 5.76 uA} 5711.25 326 0 0 0.2 0.2 {}
N 5700 330 5700 340 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 5700 370 0 0 {name=RBS21 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5680 370 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5700 430 0 0 {name=RBS22 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5680 430 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5700 490 0 0 {name=RBS23 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5680 490 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 5700 550 0 0 {name=RBS24 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5680 550 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 5700 340 0 1 {name=l84 lab=BS2}
T {degeneration,
4 R_U, 0.28 V} 5730 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 5140 400 0 1 {name=l85 lab=BD_1}
C {lab_pin.sym} 5140 460 0 1 {name=l86 lab=BD_2}
C {lab_pin.sym} 5140 520 0 1 {name=l87 lab=BD_3}
C {lab_pin.sym} 5420 400 0 1 {name=l88 lab=BS1_1}
C {lab_pin.sym} 5420 460 0 1 {name=l89 lab=BS1_2}
C {lab_pin.sym} 5420 520 0 1 {name=l90 lab=BS1_3}
C {lab_pin.sym} 5700 400 0 1 {name=l91 lab=BS2_1}
C {lab_pin.sym} 5700 460 0 1 {name=l92 lab=BS2_2}
C {lab_pin.sym} 5700 520 0 1 {name=l93 lab=BS2_3}
C {lab_pin.sym} 4420.0 -30.0 0 0 {name=l1201 lab=VDD}
C {lab_pin.sym} 5140.0 580.0 0 0 {name=l1202 lab=VSS}
C {lab_pin.sym} 5420.0 580.0 0 0 {name=l1203 lab=VSS}
C {lab_pin.sym} 5700.0 580.0 0 0 {name=l1204 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -400 0 0 {name=MPBT2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -400 0 0 {name=l1701 lab=PB}
C {lab_pin.sym} 260 -430 0 0 {name=l1702 lab=VDD}
C {lab_pin.sym} 260 -370 0 0 {name=l1703 lab=TM}
C {lab_pin.sym} 260 -400 0 0 {name=l1704 lab=VDD}
T {unit source, 1.92 uA} 271.25 -374 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -240 0 0 {name=MPCT2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -240 0 0 {name=l1705 lab=PC}
C {lab_pin.sym} 260 -270 0 0 {name=l1706 lab=TM}
C {lab_pin.sym} 260 -210 0 0 {name=l1707 lab=TG}
C {lab_pin.sym} 260 -240 0 0 {name=l1708 lab=VDD}
T {unit cascode: two units
charge TG at start-up} 271.25 -214 0 0 0.2 0.2 {}
C {ipin.sym} -400 260 0 0 {name=p15 lab=PBZ}
T {Level fill: SX and SY keep their levels at every Z} 6040 -160 0 0 0.4 0.4 {}
T {The diode pairs carry I_O, which scales with Z, into R_SX and R_SY. A PBZ unit
is taken from a copy of 0.94 units on Vref, and the rest, u (0.94 - Z / Vref), is mirrored into SX (10 times)
and SY (28 times), the units of 2 I_O there. With Z tied to VREF the fill carries nothing.
During the precharge the X fill goes into the shorted X pair instead, which reaches SX through the
diodes, so the X gates charge on about 2 I_O of Z = Vref at every Z.} 6040 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 0 0 0 {name=MPBF W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 -30 0 1 {name=l1801 lab=VDD}
C {lab_pin.sym} 6120 30 0 1 {name=l1802 lab=FM}
C {lab_pin.sym} 6080 0 0 0 {name=l1803 lab=PBZ}
C {lab_pin.sym} 6120 0 0 1 {name=l1804 lab=VDD}
T {PBZ unit, u Z / Vref} 6131.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 160 0 0 {name=MPCF W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 130 0 1 {name=l1805 lab=FM}
C {lab_pin.sym} 6120 190 0 1 {name=l1806 lab=CF}
C {lab_pin.sym} 6080 160 0 0 {name=l1807 lab=PC}
C {lab_pin.sym} 6120 160 0 1 {name=l1808 lab=VDD}
T {unit cascode, L=4} 6131.25 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6100 520 0 0 {name=MNFS W=47 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 490 0 1 {name=l1809 lab=CF}
C {lab_pin.sym} 6120 550 0 1 {name=l1810 lab=VSS}
C {lab_pin.sym} 6080 520 0 0 {name=l1811 lab=TG}
C {lab_pin.sym} 6120 520 0 1 {name=l1812 lab=VSS}
T {0.94 unit on Vref, so that
the fill is off at Z = Vref} 6131.25 546 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6420 0 0 0 {name=MPFD W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6440 -30 0 1 {name=l1813 lab=VDD}
C {lab_pin.sym} 6440 30 0 1 {name=l1814 lab=CF}
C {lab_pin.sym} 6400 0 0 0 {name=l1815 lab=CF}
C {lab_pin.sym} 6440 0 0 1 {name=l1816 lab=VDD}
T {takes the rest,
up to 2/3 u} 6451.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6740 0 0 0 {name=MPFX W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6760 -30 0 1 {name=l1817 lab=VDD}
C {lab_pin.sym} 6760 30 0 1 {name=l1818 lab=FX}
C {lab_pin.sym} 6720 0 0 0 {name=l1819 lab=CF}
C {lab_pin.sym} 6760 0 0 1 {name=l1820 lab=VDD}
T {10 MPFD: 2 I_O of X
is 10 units} 6771.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6740 340 0 0 {name=MSFA W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6760 310 0 1 {name=l1825 lab=FX}
C {lab_pin.sym} 6760 370 0 1 {name=l1826 lab=AX}
C {lab_pin.sym} 6720 340 0 0 {name=l1827 lab=PRE}
C {lab_pin.sym} 6760 340 0 1 {name=l1828 lab=VSS}
T {X fill into the shorted
X pair during precharge} 6771.25 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6740 520 0 0 {name=MSFS W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6760 490 0 1 {name=l1829 lab=FX}
C {lab_pin.sym} 6760 550 0 1 {name=l1830 lab=SX}
C {lab_pin.sym} 6720 520 0 0 {name=l1831 lab=PRE_1}
C {lab_pin.sym} 6760 520 0 1 {name=l1832 lab=VSS}
T {X fill into SX
after the release} 6771.25 546 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7060 0 0 0 {name=MPFY W=56 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7080 -30 0 1 {name=l1821 lab=VDD}
C {lab_pin.sym} 7080 30 0 1 {name=l1822 lab=SY}
C {lab_pin.sym} 7040 0 0 0 {name=l1823 lab=CF}
C {lab_pin.sym} 7080 0 0 1 {name=l1824 lab=VDD}
T {28 MPFD: 2 I_O of Y
is 28 units} 7091.25 26 0 0 0.2 0.2 {}
C {code_shown.sym} 7380 -400 0 0 {name=wiring only_toplevel=false value="* estimated wiring of the nets inside the cell, 10 fF each
cw_bd BD VSS 10f
cw_bd_1 BD_1 VSS 10f
cw_bd_2 BD_2 VSS 10f
cw_bd_3 BD_3 VSS 10f
cw_bm BM VSS 10f
cw_br BR VSS 10f
cw_bs1 BS1 VSS 10f
cw_bs1_1 BS1_1 VSS 10f
cw_bs1_2 BS1_2 VSS 10f
cw_bs1_3 BS1_3 VSS 10f
cw_bs2 BS2 VSS 10f
cw_bs2_1 BS2_1 VSS 10f
cw_bs2_2 BS2_2 VSS 10f
cw_bs2_3 BS2_3 VSS 10f
cw_cf CF VSS 10f
cw_fm FM VSS 10f
cw_fx FX VSS 10f
cw_pre PRE VSS 10f
cw_pre_1 PRE_1 VSS 10f
cw_tg TG VSS 10f
cw_timer TIMER VSS 10f
cw_tm TM VSS 10f"}
