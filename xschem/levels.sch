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
C {ipin.sym} -400 -320 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=AX}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=BX}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=AY}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=BY}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MND W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 450 0 1 {name=l47 lab=TG}
C {lab_pin.sym} 380 480 0 0 {name=l48 lab=TG}
C {lab_pin.sym} 420 510 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l50 lab=VSS}
T {long L, moderate inversion} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MNS1 W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 450 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 780 480 0 0 {name=l52 lab=TG}
C {lab_pin.sym} 820 510 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l54 lab=VSS}
T {as MND, half of I_EE} 880 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MNS2 W=250 L=10 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 450 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1180 480 0 0 {name=l56 lab=TG}
C {lab_pin.sym} 1220 510 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l58 lab=VSS}
T {as MND, half of I_EE} 1280 490 0 0 0.2 0.2 {}
T {Precharge timer, C_T discharged by a copy of the tail reference} 2800 -200 0 0 0.2 0.2 {}
T {The diode pairs are shorted until C_T falls to the inverter threshold. The discharge starts only when the tail sink is on, so both gates charge on 2 I_U and start from x = y = 0.} 2800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 480 0 0 {name=CT model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 1 {name=l59 lab=TIMER}
C {lab_pin.sym} 2800 510 0 1 {name=l60 lab=VDD}
T {C_T to VDD, follows the supply ramp} 2860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MTR W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 3220 30 0 1 {name=l63 lab=TIMER}
C {lab_pin.sym} 3220 0 0 1 {name=l64 lab=VDD}
T {resets C_T while EN is low} 3280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 480 0 0 {name=MTD W=50 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 450 0 1 {name=l65 lab=TIMER}
C {lab_pin.sym} 3180 480 0 0 {name=l66 lab=TG}
C {lab_pin.sym} 3220 510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3220 480 0 1 {name=l68 lab=VSS}
T {one finger of MND, about 1.9 uA} 3280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=MIP1 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l70 lab=TIMER}
C {lab_pin.sym} 3620 30 0 1 {name=l71 lab=PRE_1}
C {lab_pin.sym} 3620 0 0 1 {name=l72 lab=VDD}
T {long L against crowbar current} 3680 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 160 0 0 {name=MIN1 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 130 0 1 {name=l73 lab=PRE_1}
C {lab_pin.sym} 3580 160 0 0 {name=l74 lab=TIMER}
C {lab_pin.sym} 3620 190 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3620 160 0 1 {name=l76 lab=VSS}
T {long L against crowbar current} 3680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MIP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l78 lab=PRE_1}
C {lab_pin.sym} 4020 30 0 1 {name=l79 lab=PRE}
C {lab_pin.sym} 4020 0 0 1 {name=l80 lab=VDD}
T {inverter} 4080 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 160 0 0 {name=MIN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 130 0 1 {name=l81 lab=PRE}
C {lab_pin.sym} 3980 160 0 0 {name=l82 lab=PRE_1}
C {lab_pin.sym} 4020 190 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4020 160 0 1 {name=l84 lab=VSS}
T {inverter} 4080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 0 0 0 {name=MSX W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 -30 0 1 {name=l85 lab=AX}
C {lab_pin.sym} 4380 0 0 0 {name=l86 lab=PRE}
C {lab_pin.sym} 4420 30 0 1 {name=l87 lab=BX}
C {lab_pin.sym} 4420 0 0 1 {name=l88 lab=VSS}
T {shorts the X diodes} 4480 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 160 0 0 {name=MSY W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 130 0 1 {name=l89 lab=AY}
C {lab_pin.sym} 4380 160 0 0 {name=l90 lab=PRE}
C {lab_pin.sym} 4420 190 0 1 {name=l91 lab=BY}
C {lab_pin.sym} 4420 160 0 1 {name=l92 lab=VSS}
T {shorts the Y diodes} 4480 170 0 0 0.2 0.2 {}
