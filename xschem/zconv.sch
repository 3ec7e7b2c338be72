v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad zconv} -460 -420 0 0 0.6 0.6 {}
T {PBZ master, follower and R_BZ} -60 -160 0 0 0.4 0.4 {}
T {unit, 128 um2,
I_Z / 2} 31.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4} 31.25 186 0 0 0.2 0.2 {}
T {unit, 128 um2,
I_Z / 2} 351.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4} 351.25 186 0 0 0.2 0.2 {}
T {off while
EN is low} 671.25 26 0 0 0.2 0.2 {}
T {follower, as in bias,
3.84 uA at Z = 1.2 V} 671.25 366 0 0 0.2 0.2 {}
T {R_BZ = 25 R_U, R_B's width,
so that I_Z = Z / (25 R_U) is two units at Z = Vref} 900 -120 0 0 0.2 0.2 {}
T {OTA, Miller compensated} 1380 -160 0 0 0.4 0.4 {}
T {tail, one unit} 1471.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4} 1471.25 186 0 0 0.2 0.2 {}
T {input, 64 um2,
as in bias} 1471.25 366 0 0 0.2 0.2 {}
T {input, 64 um2} 1791.25 366 0 0 0.2 0.2 {}
T {load, long L} 1471.25 546 0 0 0.2 0.2 {}
T {load, long L} 1791.25 546 0 0 0.2 0.2 {}
T {second stage,
one unit} 2111.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4} 2111.25 186 0 0 0.2 0.2 {}
T {two loads' size,
one unit} 2111.25 546 0 0 0.2 0.2 {}
T {two loads' size,
one unit} 2431.25 546 0 0 0.2 0.2 {}
T {nulling, 4 R_U} 2431.25 186 0 0 0.2 0.2 {}
T {Miller, 1.2 pF} 2431.25 326 0 0 0.2 0.2 {}
T {Enable} 2720 -160 0 0 0.4 0.4 {}
T {inverter} 2851.25 26 0 0 0.2 0.2 {}
T {inverter} 2851.25 186 0 0 0.2 0.2 {}
T {holds DRIVE low
while EN is low} 2851.25 346 0 0 0.2 0.2 {}
T {The OTA forces Z across R_BZ, and the follower's drain current I_Z runs through the
cascoded PBZ master. Every unit on PBZ copies I_Z / 2, so the transconductors' I_1, I_2 and
I_M scale with Z. The tail and the second stage run on PB from the bias cell.} 1380 760 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=Z}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=PB}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=PC}
C {opin.sym} -400 -60 0 0 {name=p7 lab=PBZ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MMB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=MID1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PBZ}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MMC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=MID1}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=PBZ}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=PC}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MMB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l10 lab=MID2}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=PBZ}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 160 0 0 {name=MMC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 130 0 1 {name=l13 lab=MID2}
C {lab_pin.sym} 340 190 0 1 {name=l14 lab=PBZ}
C {lab_pin.sym} 300 160 0 0 {name=l15 lab=PC}
C {lab_pin.sym} 340 160 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MOFFZ W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l18 lab=PBZ}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 340 0 0 {name=MF W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 310 0 1 {name=l21 lab=PBZ}
C {lab_pin.sym} 620 340 0 0 {name=l22 lab=DRIVE}
C {lab_pin.sym} 660 370 0 1 {name=l23 lab=RTOP}
C {lab_pin.sym} 660 340 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 0 0 0 {name=RB1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l25 lab=RTOP}
C {lab_pin.sym} 960 30 0 1 {name=l26 lab=RB1}
C {lab_pin.sym} 940 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 100 0 0 {name=RB2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 70 0 1 {name=l28 lab=RB1}
C {lab_pin.sym} 960 130 0 1 {name=l29 lab=RB2}
C {lab_pin.sym} 940 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 200 0 0 {name=RB3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 170 0 1 {name=l31 lab=RB2}
C {lab_pin.sym} 960 230 0 1 {name=l32 lab=RB3}
C {lab_pin.sym} 940 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 300 0 0 {name=RB4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 270 0 1 {name=l34 lab=RB3}
C {lab_pin.sym} 960 330 0 1 {name=l35 lab=RB4}
C {lab_pin.sym} 940 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 400 0 0 {name=RB5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 370 0 1 {name=l37 lab=RB4}
C {lab_pin.sym} 960 430 0 1 {name=l38 lab=RB5}
C {lab_pin.sym} 940 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 500 0 0 {name=RB6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 470 0 1 {name=l40 lab=RB5}
C {lab_pin.sym} 960 530 0 1 {name=l41 lab=RB6}
C {lab_pin.sym} 940 500 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 600 0 0 {name=RB7 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 1 {name=l43 lab=RB6}
C {lab_pin.sym} 960 630 0 1 {name=l44 lab=RB7}
C {lab_pin.sym} 940 600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 700 0 0 {name=RB8 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 670 0 1 {name=l46 lab=RB7}
C {lab_pin.sym} 960 730 0 1 {name=l47 lab=RB8}
C {lab_pin.sym} 940 700 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 800 0 0 {name=RB9 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 770 0 1 {name=l49 lab=RB8}
C {lab_pin.sym} 960 830 0 1 {name=l50 lab=RB9}
C {lab_pin.sym} 940 800 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 900 0 0 {name=RB10 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 870 0 1 {name=l52 lab=RB9}
C {lab_pin.sym} 960 930 0 1 {name=l53 lab=RB10}
C {lab_pin.sym} 940 900 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 1000 0 0 {name=RB11 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 970 0 1 {name=l55 lab=RB10}
C {lab_pin.sym} 960 1030 0 1 {name=l56 lab=RB11}
C {lab_pin.sym} 940 1000 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 1100 0 0 {name=RB12 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1070 0 1 {name=l58 lab=RB11}
C {lab_pin.sym} 960 1130 0 1 {name=l59 lab=RB12}
C {lab_pin.sym} 940 1100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 1200 0 0 {name=RB13 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1170 0 1 {name=l61 lab=RB12}
C {lab_pin.sym} 960 1230 0 1 {name=l62 lab=RB13}
C {lab_pin.sym} 940 1200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 0 0 0 {name=RB14 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l64 lab=RB13}
C {lab_pin.sym} 1120 30 0 1 {name=l65 lab=RB14}
C {lab_pin.sym} 1100 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 100 0 0 {name=RB15 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l67 lab=RB14}
C {lab_pin.sym} 1120 130 0 1 {name=l68 lab=RB15}
C {lab_pin.sym} 1100 100 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 200 0 0 {name=RB16 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 170 0 1 {name=l70 lab=RB15}
C {lab_pin.sym} 1120 230 0 1 {name=l71 lab=RB16}
C {lab_pin.sym} 1100 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 300 0 0 {name=RB17 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 270 0 1 {name=l73 lab=RB16}
C {lab_pin.sym} 1120 330 0 1 {name=l74 lab=RB17}
C {lab_pin.sym} 1100 300 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 400 0 0 {name=RB18 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 370 0 1 {name=l76 lab=RB17}
C {lab_pin.sym} 1120 430 0 1 {name=l77 lab=RB18}
C {lab_pin.sym} 1100 400 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 500 0 0 {name=RB19 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 470 0 1 {name=l79 lab=RB18}
C {lab_pin.sym} 1120 530 0 1 {name=l80 lab=RB19}
C {lab_pin.sym} 1100 500 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 600 0 0 {name=RB20 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 570 0 1 {name=l82 lab=RB19}
C {lab_pin.sym} 1120 630 0 1 {name=l83 lab=RB20}
C {lab_pin.sym} 1100 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 700 0 0 {name=RB21 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 670 0 1 {name=l85 lab=RB20}
C {lab_pin.sym} 1120 730 0 1 {name=l86 lab=RB21}
C {lab_pin.sym} 1100 700 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 800 0 0 {name=RB22 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 770 0 1 {name=l88 lab=RB21}
C {lab_pin.sym} 1120 830 0 1 {name=l89 lab=RB22}
C {lab_pin.sym} 1100 800 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 900 0 0 {name=RB23 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 870 0 1 {name=l91 lab=RB22}
C {lab_pin.sym} 1120 930 0 1 {name=l92 lab=RB23}
C {lab_pin.sym} 1100 900 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 1000 0 0 {name=RB24 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 970 0 1 {name=l94 lab=RB23}
C {lab_pin.sym} 1120 1030 0 1 {name=l95 lab=RB24}
C {lab_pin.sym} 1100 1000 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 1100 0 0 {name=RB25 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1070 0 1 {name=l97 lab=RB24}
C {lab_pin.sym} 1120 1130 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1100 1100 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=MTB W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1460 30 0 1 {name=l101 lab=TAIL_MID}
C {lab_pin.sym} 1420 0 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 1460 0 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 160 0 0 {name=MTC W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 130 0 1 {name=l104 lab=TAIL_MID}
C {lab_pin.sym} 1460 190 0 1 {name=l105 lab=TAIL}
C {lab_pin.sym} 1420 160 0 0 {name=l106 lab=PC}
C {lab_pin.sym} 1460 160 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 340 0 0 {name=MIN1 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 310 0 1 {name=l108 lab=TAIL}
C {lab_pin.sym} 1460 370 0 1 {name=l109 lab=STAGE1}
C {lab_pin.sym} 1420 340 0 0 {name=l110 lab=Z}
C {lab_pin.sym} 1460 340 0 1 {name=l111 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 340 0 0 {name=MIN2 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 310 0 1 {name=l112 lab=TAIL}
C {lab_pin.sym} 1780 370 0 1 {name=l113 lab=MIRROR}
C {lab_pin.sym} 1740 340 0 0 {name=l114 lab=RTOP}
C {lab_pin.sym} 1780 340 0 1 {name=l115 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 520 0 0 {name=MLO W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 490 0 1 {name=l116 lab=STAGE1}
C {lab_pin.sym} 1460 550 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l118 lab=MIRROR}
C {lab_pin.sym} 1460 520 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 520 0 0 {name=MLD W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 490 0 1 {name=l120 lab=MIRROR}
C {lab_pin.sym} 1780 550 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1740 520 0 0 {name=l122 lab=MIRROR}
C {lab_pin.sym} 1780 520 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=MSB W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -30 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=l125 lab=STAGE2_MID}
C {lab_pin.sym} 2060 0 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 2100 0 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 160 0 0 {name=MSC W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 130 0 1 {name=l128 lab=STAGE2_MID}
C {lab_pin.sym} 2100 190 0 1 {name=l129 lab=DRIVE}
C {lab_pin.sym} 2060 160 0 0 {name=l130 lab=PC}
C {lab_pin.sym} 2100 160 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 520 0 0 {name=M2A W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 490 0 1 {name=l132 lab=DRIVE}
C {lab_pin.sym} 2100 550 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2060 520 0 0 {name=l134 lab=STAGE1}
C {lab_pin.sym} 2100 520 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 520 0 0 {name=M2B W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 490 0 1 {name=l136 lab=DRIVE}
C {lab_pin.sym} 2420 550 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2380 520 0 0 {name=l138 lab=STAGE1}
C {lab_pin.sym} 2420 520 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 160 0 0 {name=RZ L=436 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 130 0 1 {name=l140 lab=COMP}
C {lab_pin.sym} 2400 190 0 1 {name=l141 lab=DRIVE}
C {lab_pin.sym} 2380 160 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l143 lab=COMP}
C {lab_pin.sym} 2400 330 0 1 {name=l144 lab=STAGE1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 0 0 0 {name=MEP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 -30 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2840 30 0 1 {name=l146 lab=EN_N}
C {lab_pin.sym} 2800 0 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 2840 0 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 160 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 130 0 1 {name=l149 lab=EN_N}
C {lab_pin.sym} 2840 190 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2800 160 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 2840 160 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 340 0 0 {name=MOFFD W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 310 0 1 {name=l153 lab=DRIVE}
C {lab_pin.sym} 2840 370 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2800 340 0 0 {name=l155 lab=EN_N}
C {lab_pin.sym} 2840 340 0 1 {name=l156 lab=VSS}
C {code_shown.sym} 3140 -400 0 0 {name=wiring only_toplevel=false value="* estimated wiring of the nets inside the cell, 10 fF each
cw_comp COMP VSS 10f
cw_drive DRIVE VSS 10f
cw_en_n EN_N VSS 10f
cw_mid1 MID1 VSS 10f
cw_mid2 MID2 VSS 10f
cw_mirror MIRROR VSS 10f
cw_rb1 RB1 VSS 10f
cw_rb10 RB10 VSS 10f
cw_rb11 RB11 VSS 10f
cw_rb12 RB12 VSS 10f
cw_rb13 RB13 VSS 10f
cw_rb14 RB14 VSS 10f
cw_rb15 RB15 VSS 10f
cw_rb16 RB16 VSS 10f
cw_rb17 RB17 VSS 10f
cw_rb18 RB18 VSS 10f
cw_rb19 RB19 VSS 10f
cw_rb2 RB2 VSS 10f
cw_rb20 RB20 VSS 10f
cw_rb21 RB21 VSS 10f
cw_rb22 RB22 VSS 10f
cw_rb23 RB23 VSS 10f
cw_rb24 RB24 VSS 10f
cw_rb3 RB3 VSS 10f
cw_rb4 RB4 VSS 10f
cw_rb5 RB5 VSS 10f
cw_rb6 RB6 VSS 10f
cw_rb7 RB7 VSS 10f
cw_rb8 RB8 VSS 10f
cw_rb9 RB9 VSS 10f
cw_rtop RTOP VSS 10f
cw_stage1 STAGE1 VSS 10f
cw_stage2_mid STAGE2_MID VSS 10f
cw_tail TAIL VSS 10f
cw_tail_mid TAIL_MID VSS 10f"}
