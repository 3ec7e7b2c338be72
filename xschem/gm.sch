v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate.py. Edit the generator, not this file.} -400 -1060 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=PC}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -560 0 0 {name=p7 lab=IOP}
C {opin.sym} -400 -520 0 0 {name=p8 lab=ION}
T {source I_1, SP side} 0 -1000 0 0 0.3 0.3 {}
T {source I_1, SN side} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -900 0 0 {name=MPB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=MIDP}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
T {unit, 128 um2 for matching} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -780 0 0 {name=MPC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -810 0 1 {name=l5 lab=MIDP}
C {lab_pin.sym} -20 -780 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 -750 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 20 -780 0 1 {name=l8 lab=VDD}
T {unit cascode} 60 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -900 0 0 {name=MPB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -930 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -900 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 220 -870 0 1 {name=l11 lab=MIDP}
C {lab_pin.sym} 220 -900 0 1 {name=l12 lab=VDD}
T {unit} 260 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -780 0 0 {name=MPC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -810 0 1 {name=l13 lab=MIDP}
C {lab_pin.sym} 180 -780 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 220 -750 0 1 {name=l15 lab=SP}
C {lab_pin.sym} 220 -780 0 1 {name=l16 lab=VDD}
T {cascode} 260 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -900 0 0 {name=MPB3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -930 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -900 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 420 -870 0 1 {name=l19 lab=MIDP}
C {lab_pin.sym} 420 -900 0 1 {name=l20 lab=VDD}
T {unit} 460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -780 0 0 {name=MPC3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -810 0 1 {name=l21 lab=MIDP}
C {lab_pin.sym} 380 -780 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 420 -750 0 1 {name=l23 lab=SP}
C {lab_pin.sym} 420 -780 0 1 {name=l24 lab=VDD}
T {cascode} 460 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -900 0 0 {name=MPB4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -930 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -900 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 620 -870 0 1 {name=l27 lab=MIDP}
C {lab_pin.sym} 620 -900 0 1 {name=l28 lab=VDD}
T {unit} 660 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -780 0 0 {name=MPC4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -810 0 1 {name=l29 lab=MIDP}
C {lab_pin.sym} 580 -780 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 620 -750 0 1 {name=l31 lab=SP}
C {lab_pin.sym} 620 -780 0 1 {name=l32 lab=VDD}
T {cascode} 660 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -900 0 0 {name=MPB5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -930 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -900 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 820 -870 0 1 {name=l35 lab=MIDP}
C {lab_pin.sym} 820 -900 0 1 {name=l36 lab=VDD}
T {unit} 860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -780 0 0 {name=MPC5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -810 0 1 {name=l37 lab=MIDP}
C {lab_pin.sym} 780 -780 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 820 -750 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 820 -780 0 1 {name=l40 lab=VDD}
T {cascode} 860 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -900 0 0 {name=MPB6 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -930 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -900 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1020 -870 0 1 {name=l43 lab=MIDP}
C {lab_pin.sym} 1020 -900 0 1 {name=l44 lab=VDD}
T {unit} 1060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -780 0 0 {name=MPC6 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -810 0 1 {name=l45 lab=MIDP}
C {lab_pin.sym} 980 -780 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 1020 -750 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 1020 -780 0 1 {name=l48 lab=VDD}
T {cascode} 1060 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=MPB7 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 -460 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l51 lab=MIDN}
C {lab_pin.sym} 20 -460 0 1 {name=l52 lab=VDD}
T {unit, 128 um2 for matching} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -340 0 0 {name=MPC7 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l53 lab=MIDN}
C {lab_pin.sym} -20 -340 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 20 -310 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 20 -340 0 1 {name=l56 lab=VDD}
T {unit cascode} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -460 0 0 {name=MPB8 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 180 -460 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 220 -430 0 1 {name=l59 lab=MIDN}
C {lab_pin.sym} 220 -460 0 1 {name=l60 lab=VDD}
T {unit} 260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -340 0 0 {name=MPC8 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -370 0 1 {name=l61 lab=MIDN}
C {lab_pin.sym} 180 -340 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 220 -310 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 220 -340 0 1 {name=l64 lab=VDD}
T {cascode} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -460 0 0 {name=MPB9 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 -460 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 420 -430 0 1 {name=l67 lab=MIDN}
C {lab_pin.sym} 420 -460 0 1 {name=l68 lab=VDD}
T {unit} 460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -340 0 0 {name=MPC9 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -370 0 1 {name=l69 lab=MIDN}
C {lab_pin.sym} 380 -340 0 0 {name=l70 lab=PC}
C {lab_pin.sym} 420 -310 0 1 {name=l71 lab=SN}
C {lab_pin.sym} 420 -340 0 1 {name=l72 lab=VDD}
T {cascode} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -460 0 0 {name=MPB10 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -490 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 580 -460 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 620 -430 0 1 {name=l75 lab=MIDN}
C {lab_pin.sym} 620 -460 0 1 {name=l76 lab=VDD}
T {unit} 660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -340 0 0 {name=MPC10 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -370 0 1 {name=l77 lab=MIDN}
C {lab_pin.sym} 580 -340 0 0 {name=l78 lab=PC}
C {lab_pin.sym} 620 -310 0 1 {name=l79 lab=SN}
C {lab_pin.sym} 620 -340 0 1 {name=l80 lab=VDD}
T {cascode} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -460 0 0 {name=MPB11 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -490 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 -460 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 820 -430 0 1 {name=l83 lab=MIDN}
C {lab_pin.sym} 820 -460 0 1 {name=l84 lab=VDD}
T {unit} 860 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -340 0 0 {name=MPC11 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 1 {name=l85 lab=MIDN}
C {lab_pin.sym} 780 -340 0 0 {name=l86 lab=PC}
C {lab_pin.sym} 820 -310 0 1 {name=l87 lab=SN}
C {lab_pin.sym} 820 -340 0 1 {name=l88 lab=VDD}
T {cascode} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -460 0 0 {name=MPB12 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -490 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 980 -460 0 0 {name=l90 lab=PB}
C {lab_pin.sym} 1020 -430 0 1 {name=l91 lab=MIDN}
C {lab_pin.sym} 1020 -460 0 1 {name=l92 lab=VDD}
T {unit} 1060 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -340 0 0 {name=MPC12 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -370 0 1 {name=l93 lab=MIDN}
C {lab_pin.sym} 980 -340 0 0 {name=l94 lab=PC}
C {lab_pin.sym} 1020 -310 0 1 {name=l95 lab=SN}
C {lab_pin.sym} 1020 -340 0 1 {name=l96 lab=VDD}
T {cascode} 1060 -360 0 0 0.2 0.2 {}
T {sink reference} 1400 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -900 0 0 {name=MPB13 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -930 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 -900 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 1420 -870 0 1 {name=l99 lab=MIDR}
C {lab_pin.sym} 1420 -900 0 1 {name=l100 lab=VDD}
T {unit, 1.92 uA} 1460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -780 0 0 {name=MPC13 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -810 0 1 {name=l101 lab=MIDR}
C {lab_pin.sym} 1380 -780 0 0 {name=l102 lab=PC}
C {lab_pin.sym} 1420 -750 0 1 {name=l103 lab=LIFT}
C {lab_pin.sym} 1420 -780 0 1 {name=l104 lab=VDD}
T {unit cascode} 1460 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -620 0 0 {name=MNL W=8 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -650 0 1 {name=l105 lab=LIFT}
C {lab_pin.sym} 1380 -620 0 0 {name=l106 lab=LIFT}
C {lab_pin.sym} 1420 -590 0 1 {name=l107 lab=NB}
C {lab_pin.sym} 1420 -620 0 1 {name=l108 lab=VSS}
T {lifts MPC13 drain near SP and SN} 1460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -500 0 0 {name=MNR W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -530 0 1 {name=l109 lab=NB}
C {lab_pin.sym} 1380 -500 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 1420 -470 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 -500 0 1 {name=l112 lab=VSS}
T {sink diode, 400 um2 for matching} 1460 -520 0 0 0.2 0.2 {}
T {followers} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPFP W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l113 lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l114 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l115 lab=DP}
C {lab_pin.sym} 20 0 0 1 {name=l116 lab=SP}
T {L=4 so VSG ignores VSD} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPFN W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l117 lab=SN}
C {lab_pin.sym} 280 0 0 0 {name=l118 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l119 lab=DN}
C {lab_pin.sym} 320 0 0 1 {name=l120 lab=SN}
T {L=4 so VSG ignores VSD} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=DWP model=model__parasitic__diode_ps2dn area=240 perim=68 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l121 lab=SP}
C {lab_pin.sym} 0 230 0 1 {name=l122 lab=VSS}
T {n-well of MPFP, estimated area} 30 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 200 0 0 {name=DWN model=model__parasitic__diode_ps2dn area=240 perim=68 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l123 lab=SN}
C {lab_pin.sym} 300 230 0 1 {name=l124 lab=VSS}
T {n-well of MPFN, estimated area} 330 180 0 0 0.2 0.2 {}
T {R_DEG, 10 R_U} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 0 0 0 {name=RD1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l125 lab=SP}
C {lab_pin.sym} 700 30 0 1 {name=l126 lab=DEG1}
C {lab_pin.sym} 680 0 0 0 {name=l127 lab=VSS}
T {R_U} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 820 0 0 0 {name=RD2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l128 lab=DEG1}
C {lab_pin.sym} 820 30 0 1 {name=l129 lab=DEG2}
C {lab_pin.sym} 800 0 0 0 {name=l130 lab=VSS}
T {R_U} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 940 0 0 0 {name=RD3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -30 0 1 {name=l131 lab=DEG2}
C {lab_pin.sym} 940 30 0 1 {name=l132 lab=DEG3}
C {lab_pin.sym} 920 0 0 0 {name=l133 lab=VSS}
T {R_U} 970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 0 0 0 {name=RD4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l134 lab=DEG3}
C {lab_pin.sym} 1060 30 0 1 {name=l135 lab=DEG4}
C {lab_pin.sym} 1040 0 0 0 {name=l136 lab=VSS}
T {R_U} 1090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1180 0 0 0 {name=RD5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -30 0 1 {name=l137 lab=DEG4}
C {lab_pin.sym} 1180 30 0 1 {name=l138 lab=DEG5}
C {lab_pin.sym} 1160 0 0 0 {name=l139 lab=VSS}
T {R_U} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 0 0 0 {name=RD6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l140 lab=DEG5}
C {lab_pin.sym} 1300 30 0 1 {name=l141 lab=DEG6}
C {lab_pin.sym} 1280 0 0 0 {name=l142 lab=VSS}
T {R_U} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1420 0 0 0 {name=RD7 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l143 lab=DEG6}
C {lab_pin.sym} 1420 30 0 1 {name=l144 lab=DEG7}
C {lab_pin.sym} 1400 0 0 0 {name=l145 lab=VSS}
T {R_U} 1450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 0 0 0 {name=RD8 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -30 0 1 {name=l146 lab=DEG7}
C {lab_pin.sym} 1540 30 0 1 {name=l147 lab=DEG8}
C {lab_pin.sym} 1520 0 0 0 {name=l148 lab=VSS}
T {R_U} 1570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1660 0 0 0 {name=RD9 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -30 0 1 {name=l149 lab=DEG8}
C {lab_pin.sym} 1660 30 0 1 {name=l150 lab=DEG9}
C {lab_pin.sym} 1640 0 0 0 {name=l151 lab=VSS}
T {R_U} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1780 0 0 0 {name=RD10 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l152 lab=DEG9}
C {lab_pin.sym} 1780 30 0 1 {name=l153 lab=SN}
C {lab_pin.sym} 1760 0 0 0 {name=l154 lab=VSS}
T {R_U} 1810 -20 0 0 0.2 0.2 {}
T {sinks, shunts and copies} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MNSP W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l155 lab=DP}
C {lab_pin.sym} -20 500 0 0 {name=l156 lab=NB}
C {lab_pin.sym} 20 530 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l158 lab=VSS}
T {I_2 sink, matches MNR} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MNSN W=20 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l159 lab=DN}
C {lab_pin.sym} 280 500 0 0 {name=l160 lab=NB}
C {lab_pin.sym} 320 530 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l162 lab=VSS}
T {I_2 sink, matches MNR} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MNHP W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l163 lab=SP}
C {lab_pin.sym} 580 500 0 0 {name=l164 lab=DP}
C {lab_pin.sym} 620 530 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l166 lab=VSS}
T {shunt, 2 to 18 uA, W/L 1.5 for matching} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MNHN W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 1 {name=l167 lab=SN}
C {lab_pin.sym} 880 500 0 0 {name=l168 lab=DN}
C {lab_pin.sym} 920 530 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l170 lab=VSS}
T {shunt, 2 to 18 uA, W/L 1.5 for matching} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MNCP W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l171 lab=CP}
C {lab_pin.sym} 1180 500 0 0 {name=l172 lab=DP}
C {lab_pin.sym} 1220 530 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l174 lab=VSS}
T {copy of MNHP} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MNCN W=30 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l175 lab=CN}
C {lab_pin.sym} 1480 500 0 0 {name=l176 lab=DN}
C {lab_pin.sym} 1520 530 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l178 lab=VSS}
T {copy of MNHN} 1560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CCP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l179 lab=DP}
C {lab_pin.sym} 1800 530 0 1 {name=l180 lab=VSS}
T {loop compensation, 1.3 pF} 1830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CCN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l181 lab=DN}
C {lab_pin.sym} 2000 530 0 1 {name=l182 lab=VSS}
T {loop compensation, 1.3 pF} 2030 480 0 0 0.2 0.2 {}
T {mirror to ION} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPMP W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l184 lab=GP}
C {lab_pin.sym} 20 830 0 1 {name=l185 lab=GP}
C {lab_pin.sym} 20 800 0 1 {name=l186 lab=VDD}
T {600 um2 for match} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 920 0 0 {name=MPKP W=50 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 890 0 1 {name=l187 lab=GP}
C {lab_pin.sym} -20 920 0 0 {name=l188 lab=CP}
C {lab_pin.sym} 20 950 0 1 {name=l189 lab=CP}
C {lab_pin.sym} 20 920 0 1 {name=l190 lab=VDD}
T {cascode diode, L=4 avoids isub} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MPOP W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l192 lab=GP}
C {lab_pin.sym} 320 830 0 1 {name=l193 lab=OP}
C {lab_pin.sym} 320 800 0 1 {name=l194 lab=VDD}
T {matches MPMP} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 920 0 0 {name=MPLP W=50 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 890 0 1 {name=l195 lab=OP}
C {lab_pin.sym} 280 920 0 0 {name=l196 lab=CP}
C {lab_pin.sym} 320 950 0 1 {name=l197 lab=ION}
C {lab_pin.sym} 320 920 0 1 {name=l198 lab=VDD}
T {matches MPKP} 360 900 0 0 0.2 0.2 {}
T {mirror to IOP} 700 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 800 0 0 {name=MPMN W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l200 lab=GN}
C {lab_pin.sym} 720 830 0 1 {name=l201 lab=GN}
C {lab_pin.sym} 720 800 0 1 {name=l202 lab=VDD}
T {600 um2 for match} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 920 0 0 {name=MPKN W=50 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 890 0 1 {name=l203 lab=GN}
C {lab_pin.sym} 680 920 0 0 {name=l204 lab=CN}
C {lab_pin.sym} 720 950 0 1 {name=l205 lab=CN}
C {lab_pin.sym} 720 920 0 1 {name=l206 lab=VDD}
T {cascode diode, L=4 avoids isub} 760 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=MPON W=50 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l208 lab=GN}
C {lab_pin.sym} 1020 830 0 1 {name=l209 lab=ON}
C {lab_pin.sym} 1020 800 0 1 {name=l210 lab=VDD}
T {matches MPMN} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 920 0 0 {name=MPLN W=50 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 890 0 1 {name=l211 lab=ON}
C {lab_pin.sym} 980 920 0 0 {name=l212 lab=CN}
C {lab_pin.sym} 1020 950 0 1 {name=l213 lab=IOP}
C {lab_pin.sym} 1020 920 0 1 {name=l214 lab=VDD}
T {matches MPKN} 1060 900 0 0 0.2 0.2 {}
