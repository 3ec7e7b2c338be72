v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad bias} -400 -900 0 0 0.6 0.6 {}
T {The start-up sources sit on the middle tap of R_B (0.6 V), which doubles the start-up current.
In operation their gate-source voltage is 0.6 V, well below threshold.} 2540 300 0 0 0.25 0.25 {}
T {The PC stack uses the unit size of MPB so that PC tracks PB.
PC sits about 0.81 V below PB, which leaves MPB 0.35 V above its saturation voltage at tt.} 1540 780 0 0 0.25 0.25 {}
T {Typed out by xschem/generate.py. Edit the generator, not this file.} -400 -860 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -640 0 0 {name=p5 lab=PB}
C {opin.sym} -400 -600 0 0 {name=p6 lab=PC}
C {opin.sym} -400 -560 0 0 {name=p7 lab=NC}
T {PB master, 5 unit pairs} -60 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MMB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MASTER_MID1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {unit, 128 um2 for matching} -60 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 170 0 0 {name=MMC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=MASTER_MID1}
C {lab_pin.sym} -20 170 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=VDD}
T {unit cascode, L=4 against impact ionization} -60 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MMB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=MASTER_MID2}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
T {unit, 128 um2 for matching} 240 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 170 0 0 {name=MMC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 140 0 1 {name=l13 lab=MASTER_MID2}
C {lab_pin.sym} 280 170 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 320 170 0 1 {name=l16 lab=VDD}
T {unit cascode, L=4 against impact ionization} 240 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MMB3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=MASTER_MID3}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {unit, 128 um2 for matching} 540 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 170 0 0 {name=MMC3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 140 0 1 {name=l21 lab=MASTER_MID3}
C {lab_pin.sym} 580 170 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=VDD}
T {unit cascode, L=4 against impact ionization} 540 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MMB4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=MASTER_MID4}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VDD}
T {unit, 128 um2 for matching} 840 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 170 0 0 {name=MMC4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 140 0 1 {name=l29 lab=MASTER_MID4}
C {lab_pin.sym} 880 170 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 920 170 0 1 {name=l32 lab=VDD}
T {unit cascode, L=4 against impact ionization} 840 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MMB5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=MASTER_MID5}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VDD}
T {unit, 128 um2 for matching} 1140 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 170 0 0 {name=MMC5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 140 0 1 {name=l37 lab=MASTER_MID5}
C {lab_pin.sym} 1180 170 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 1220 200 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 1220 170 0 1 {name=l40 lab=VDD}
T {unit cascode, L=4 against impact ionization} 1140 218 0 0 0.2 0.2 {}
T {PC diode} 1540 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPD1 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=PC}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=PC_S1}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
T {unit size, 6 in series} 1540 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 170 0 0 {name=MPD2 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 140 0 1 {name=l45 lab=PC_S1}
C {lab_pin.sym} 1580 170 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 1620 200 0 1 {name=l47 lab=PC_S2}
C {lab_pin.sym} 1620 170 0 1 {name=l48 lab=VDD}
T {unit size, 6 in series} 1540 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 340 0 0 {name=MPD3 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 310 0 1 {name=l49 lab=PC_S2}
C {lab_pin.sym} 1580 340 0 0 {name=l50 lab=PC}
C {lab_pin.sym} 1620 370 0 1 {name=l51 lab=PC_S3}
C {lab_pin.sym} 1620 340 0 1 {name=l52 lab=VDD}
T {unit size, 6 in series} 1540 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 510 0 0 {name=MPD4 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 480 0 1 {name=l53 lab=PC_S3}
C {lab_pin.sym} 1580 510 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 1620 540 0 1 {name=l55 lab=PC_S4}
C {lab_pin.sym} 1620 510 0 1 {name=l56 lab=VDD}
T {unit size, 6 in series} 1540 558 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 680 0 0 {name=MPD5 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 650 0 1 {name=l57 lab=PC_S4}
C {lab_pin.sym} 1580 680 0 0 {name=l58 lab=PC}
C {lab_pin.sym} 1620 710 0 1 {name=l59 lab=PC_S5}
C {lab_pin.sym} 1620 680 0 1 {name=l60 lab=VDD}
T {unit size, 6 in series} 1540 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 850 0 0 {name=MPD6 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 820 0 1 {name=l61 lab=PC_S5}
C {lab_pin.sym} 1580 850 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 1620 880 0 1 {name=l63 lab=PC}
C {lab_pin.sym} 1620 850 0 1 {name=l64 lab=VDD}
T {unit size, 6 in series} 1540 898 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1020 0 0 {name=MPS W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 990 0 1 {name=l65 lab=PC}
C {lab_pin.sym} 1880 1020 0 0 {name=l66 lab=MIRROR}
C {lab_pin.sym} 1920 1050 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1920 1020 0 1 {name=l68 lab=VSS}
T {load copy, 1.92 uA} 1840 1068 0 0 0.2 0.2 {}
T {follower and R_B} -60 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MF W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=PB}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=DRIVE}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=RTOP}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VSS}
T {follower, 9.6 uA} -60 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 600 0 0 {name=RB1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 1 {name=l73 lab=RTOP}
C {lab_pin.sym} 300 630 0 1 {name=l74 lab=RB1}
C {lab_pin.sym} 280 600 0 0 {name=l75 lab=VSS}
T {R_U} 360 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 600 0 0 {name=RB2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 1 {name=l76 lab=RB1}
C {lab_pin.sym} 500 630 0 1 {name=l77 lab=RB2}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=VSS}
T {R_U} 560 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 600 0 0 {name=RB3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 1 {name=l79 lab=RB2}
C {lab_pin.sym} 700 630 0 1 {name=l80 lab=RB3}
C {lab_pin.sym} 680 600 0 0 {name=l81 lab=VSS}
T {R_U} 760 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 600 0 0 {name=RB4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 1 {name=l82 lab=RB3}
C {lab_pin.sym} 900 630 0 1 {name=l83 lab=RB4}
C {lab_pin.sym} 880 600 0 0 {name=l84 lab=VSS}
T {R_U} 960 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 600 0 0 {name=RB5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 570 0 1 {name=l85 lab=RB4}
C {lab_pin.sym} 1100 630 0 1 {name=l86 lab=RB5}
C {lab_pin.sym} 1080 600 0 0 {name=l87 lab=VSS}
T {R_U} 1160 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 740 0 0 {name=RB6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 710 0 1 {name=l88 lab=RB5}
C {lab_pin.sym} 300 770 0 1 {name=l89 lab=RB6}
C {lab_pin.sym} 280 740 0 0 {name=l90 lab=VSS}
T {R_U} 360 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 740 0 0 {name=RB7 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 500 710 0 1 {name=l91 lab=RB6}
C {lab_pin.sym} 500 770 0 1 {name=l92 lab=RB7}
C {lab_pin.sym} 480 740 0 0 {name=l93 lab=VSS}
T {R_U} 560 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 740 0 0 {name=RB8 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 700 710 0 1 {name=l94 lab=RB7}
C {lab_pin.sym} 700 770 0 1 {name=l95 lab=RB8}
C {lab_pin.sym} 680 740 0 0 {name=l96 lab=VSS}
T {R_U} 760 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 740 0 0 {name=RB9 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 710 0 1 {name=l97 lab=RB8}
C {lab_pin.sym} 900 770 0 1 {name=l98 lab=RB9}
C {lab_pin.sym} 880 740 0 0 {name=l99 lab=VSS}
T {R_U} 960 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 740 0 0 {name=RB10 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 710 0 1 {name=l100 lab=RB9}
C {lab_pin.sym} 1100 770 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1080 740 0 0 {name=l102 lab=VSS}
T {R_U} 1160 735 0 0 0.2 0.2 {}
T {OTA current sources} -60 990 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MTB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l104 lab=PB}
C {lab_pin.sym} 20 1130 0 1 {name=l105 lab=TAIL_MID1}
C {lab_pin.sym} 20 1100 0 1 {name=l106 lab=VDD}
T {tail, 1.92 uA} -60 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1270 0 0 {name=MTC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1240 0 1 {name=l107 lab=TAIL_MID1}
C {lab_pin.sym} -20 1270 0 0 {name=l108 lab=PC}
C {lab_pin.sym} 20 1300 0 1 {name=l109 lab=TAIL}
C {lab_pin.sym} 20 1270 0 1 {name=l110 lab=VDD}
T {unit cascode, L=4 against impact ionization} -60 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1100 0 0 {name=MTB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1070 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 320 1130 0 1 {name=l113 lab=TAIL_MID2}
C {lab_pin.sym} 320 1100 0 1 {name=l114 lab=VDD}
T {tail, 1.92 uA} 240 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1270 0 0 {name=MTC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1240 0 1 {name=l115 lab=TAIL_MID2}
C {lab_pin.sym} 280 1270 0 0 {name=l116 lab=PC}
C {lab_pin.sym} 320 1300 0 1 {name=l117 lab=TAIL}
C {lab_pin.sym} 320 1270 0 1 {name=l118 lab=VDD}
T {unit cascode, L=4 against impact ionization} 240 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1100 0 0 {name=MSB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1070 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l120 lab=PB}
C {lab_pin.sym} 620 1130 0 1 {name=l121 lab=STAGE2_MID1}
C {lab_pin.sym} 620 1100 0 1 {name=l122 lab=VDD}
T {stage 2, 1.92 uA} 540 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1270 0 0 {name=MSC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1240 0 1 {name=l123 lab=STAGE2_MID1}
C {lab_pin.sym} 580 1270 0 0 {name=l124 lab=PC}
C {lab_pin.sym} 620 1300 0 1 {name=l125 lab=DRIVE}
C {lab_pin.sym} 620 1270 0 1 {name=l126 lab=VDD}
T {unit cascode, L=4 against impact ionization} 540 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1100 0 0 {name=MSB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1070 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 880 1100 0 0 {name=l128 lab=PB}
C {lab_pin.sym} 920 1130 0 1 {name=l129 lab=STAGE2_MID2}
C {lab_pin.sym} 920 1100 0 1 {name=l130 lab=VDD}
T {stage 2, 1.92 uA} 840 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1270 0 0 {name=MSC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1240 0 1 {name=l131 lab=STAGE2_MID2}
C {lab_pin.sym} 880 1270 0 0 {name=l132 lab=PC}
C {lab_pin.sym} 920 1300 0 1 {name=l133 lab=DRIVE}
C {lab_pin.sym} 920 1270 0 1 {name=l134 lab=VDD}
T {unit cascode, L=4 against impact ionization} 840 1318 0 0 0.2 0.2 {}
T {OTA} 1340 990 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1100 0 0 {name=MIN1 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1070 0 1 {name=l135 lab=TAIL}
C {lab_pin.sym} 1380 1100 0 0 {name=l136 lab=VREF}
C {lab_pin.sym} 1420 1130 0 1 {name=l137 lab=STAGE1}
C {lab_pin.sym} 1420 1100 0 1 {name=l138 lab=TAIL}
T {input, 64 um2 for offset} 1340 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1100 0 0 {name=MIN2 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1070 0 1 {name=l139 lab=TAIL}
C {lab_pin.sym} 1680 1100 0 0 {name=l140 lab=RTOP}
C {lab_pin.sym} 1720 1130 0 1 {name=l141 lab=MIRROR}
C {lab_pin.sym} 1720 1100 0 1 {name=l142 lab=TAIL}
T {input, 64 um2 for offset} 1640 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1270 0 0 {name=MLO W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1240 0 1 {name=l143 lab=STAGE1}
C {lab_pin.sym} 1380 1270 0 0 {name=l144 lab=MIRROR}
C {lab_pin.sym} 1420 1300 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1420 1270 0 1 {name=l146 lab=VSS}
T {load, as stage 2} 1340 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1270 0 0 {name=MLD W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1240 0 1 {name=l147 lab=MIRROR}
C {lab_pin.sym} 1680 1270 0 0 {name=l148 lab=MIRROR}
C {lab_pin.sym} 1720 1300 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1720 1270 0 1 {name=l150 lab=VSS}
T {load, as stage 2} 1640 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1270 0 0 {name=M2A W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1240 0 1 {name=l151 lab=DRIVE}
C {lab_pin.sym} 1980 1270 0 0 {name=l152 lab=STAGE1}
C {lab_pin.sym} 2020 1300 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2020 1270 0 1 {name=l154 lab=VSS}
T {stage 2, 2 load units} 1940 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1270 0 0 {name=M2B W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1240 0 1 {name=l155 lab=DRIVE}
C {lab_pin.sym} 2280 1270 0 0 {name=l156 lab=STAGE1}
C {lab_pin.sym} 2320 1300 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2320 1270 0 1 {name=l158 lab=VSS}
T {stage 2, 2 load units} 2240 1318 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 900 0 0 {name=RZ L=436 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l159 lab=DRIVE}
C {lab_pin.sym} 2000 930 0 1 {name=l160 lab=COMP}
C {lab_pin.sym} 1980 900 0 0 {name=l161 lab=VSS}
T {4 R_U, about 50 kohm} 2060 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 870 0 1 {name=l162 lab=COMP}
C {lab_pin.sym} 2300 930 0 1 {name=l163 lab=STAGE1}
T {about 1.2 pF} 2360 895 0 0 0.2 0.2 {}
T {NC replica} -60 1590 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1700 0 0 {name=MNB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1670 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l165 lab=PB}
C {lab_pin.sym} 20 1730 0 1 {name=l166 lab=REPLICA_MID1}
C {lab_pin.sym} 20 1700 0 1 {name=l167 lab=VDD}
T {unit, 1.92 uA} -60 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1870 0 0 {name=MNC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1840 0 1 {name=l168 lab=REPLICA_MID1}
C {lab_pin.sym} -20 1870 0 0 {name=l169 lab=PC}
C {lab_pin.sym} 20 1900 0 1 {name=l170 lab=NC}
C {lab_pin.sym} 20 1870 0 1 {name=l171 lab=VDD}
T {unit cascode, L=4 against impact ionization} -60 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1700 0 0 {name=MNB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1670 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 280 1700 0 0 {name=l173 lab=PB}
C {lab_pin.sym} 320 1730 0 1 {name=l174 lab=REPLICA_MID2}
C {lab_pin.sym} 320 1700 0 1 {name=l175 lab=VDD}
T {unit, 1.92 uA} 240 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1870 0 0 {name=MNC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1840 0 1 {name=l176 lab=REPLICA_MID2}
C {lab_pin.sym} 280 1870 0 0 {name=l177 lab=PC}
C {lab_pin.sym} 320 1900 0 1 {name=l178 lab=NC}
C {lab_pin.sym} 320 1870 0 1 {name=l179 lab=VDD}
T {unit cascode, L=4 against impact ionization} 240 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1700 0 0 {name=MNB3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1670 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 580 1700 0 0 {name=l181 lab=PB}
C {lab_pin.sym} 620 1730 0 1 {name=l182 lab=REPLICA_MID3}
C {lab_pin.sym} 620 1700 0 1 {name=l183 lab=VDD}
T {unit, 1.92 uA} 540 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1870 0 0 {name=MNC3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1840 0 1 {name=l184 lab=REPLICA_MID3}
C {lab_pin.sym} 580 1870 0 0 {name=l185 lab=PC}
C {lab_pin.sym} 620 1900 0 1 {name=l186 lab=NC}
C {lab_pin.sym} 620 1870 0 1 {name=l187 lab=VDD}
T {unit cascode, L=4 against impact ionization} 540 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1700 0 0 {name=MNB4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1670 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 880 1700 0 0 {name=l189 lab=PB}
C {lab_pin.sym} 920 1730 0 1 {name=l190 lab=REPLICA_MID4}
C {lab_pin.sym} 920 1700 0 1 {name=l191 lab=VDD}
T {unit, 1.92 uA} 840 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1870 0 0 {name=MNC4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1840 0 1 {name=l192 lab=REPLICA_MID4}
C {lab_pin.sym} 880 1870 0 0 {name=l193 lab=PC}
C {lab_pin.sym} 920 1900 0 1 {name=l194 lab=NC}
C {lab_pin.sym} 920 1870 0 1 {name=l195 lab=VDD}
T {unit cascode, L=4 against impact ionization} 840 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1700 0 0 {name=MNB5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1670 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1180 1700 0 0 {name=l197 lab=PB}
C {lab_pin.sym} 1220 1730 0 1 {name=l198 lab=REPLICA_MID5}
C {lab_pin.sym} 1220 1700 0 1 {name=l199 lab=VDD}
T {unit, 1.92 uA} 1140 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1870 0 0 {name=MNC5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1840 0 1 {name=l200 lab=REPLICA_MID5}
C {lab_pin.sym} 1180 1870 0 0 {name=l201 lab=PC}
C {lab_pin.sym} 1220 1900 0 1 {name=l202 lab=NC}
C {lab_pin.sym} 1220 1870 0 1 {name=l203 lab=VDD}
T {unit cascode, L=4 against impact ionization} 1140 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1700 0 0 {name=MNR W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1670 0 1 {name=l204 lab=NC}
C {lab_pin.sym} 1580 1700 0 0 {name=l205 lab=NC}
C {lab_pin.sym} 1620 1730 0 1 {name=l206 lab=NC_SRC}
C {lab_pin.sym} 1620 1700 0 1 {name=l207 lab=VSS}
T {out cascode replica} 1540 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 1700 0 0 {name=RN1 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1670 0 1 {name=l208 lab=NC_SRC}
C {lab_pin.sym} 1900 1730 0 1 {name=l209 lab=RN1}
C {lab_pin.sym} 1880 1700 0 0 {name=l210 lab=VSS}
T {8 x 13.7 kohm} 1960 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 1700 0 0 {name=RN2 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1670 0 1 {name=l211 lab=RN1}
C {lab_pin.sym} 2100 1730 0 1 {name=l212 lab=RN2}
C {lab_pin.sym} 2080 1700 0 0 {name=l213 lab=VSS}
T {8 x 13.7 kohm} 2160 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 1700 0 0 {name=RN3 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1670 0 1 {name=l214 lab=RN2}
C {lab_pin.sym} 2300 1730 0 1 {name=l215 lab=RN3}
C {lab_pin.sym} 2280 1700 0 0 {name=l216 lab=VSS}
T {8 x 13.7 kohm} 2360 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 1700 0 0 {name=RN4 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1670 0 1 {name=l217 lab=RN3}
C {lab_pin.sym} 2500 1730 0 1 {name=l218 lab=RN4}
C {lab_pin.sym} 2480 1700 0 0 {name=l219 lab=VSS}
T {8 x 13.7 kohm} 2560 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 1840 0 0 {name=RN5 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1810 0 1 {name=l220 lab=RN4}
C {lab_pin.sym} 1900 1870 0 1 {name=l221 lab=RN5}
C {lab_pin.sym} 1880 1840 0 0 {name=l222 lab=VSS}
T {8 x 13.7 kohm} 1960 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 1840 0 0 {name=RN6 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1810 0 1 {name=l223 lab=RN5}
C {lab_pin.sym} 2100 1870 0 1 {name=l224 lab=RN6}
C {lab_pin.sym} 2080 1840 0 0 {name=l225 lab=VSS}
T {8 x 13.7 kohm} 2160 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 1840 0 0 {name=RN7 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1810 0 1 {name=l226 lab=RN6}
C {lab_pin.sym} 2300 1870 0 1 {name=l227 lab=RN7}
C {lab_pin.sym} 2280 1840 0 0 {name=l228 lab=VSS}
T {8 x 13.7 kohm} 2360 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 1840 0 0 {name=RN8 L=119.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1810 0 1 {name=l229 lab=RN7}
C {lab_pin.sym} 2500 1870 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2480 1840 0 0 {name=l231 lab=VSS}
T {8 x 13.7 kohm} 2560 1835 0 0 0.2 0.2 {}
T {enable and start-up} 2540 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MEP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -30 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l233 lab=EN}
C {lab_pin.sym} 2620 30 0 1 {name=l234 lab=EN_N}
C {lab_pin.sym} 2620 0 0 1 {name=l235 lab=VDD}
T {minimum inverter} 2540 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 170 0 0 {name=MEN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 140 0 1 {name=l236 lab=EN_N}
C {lab_pin.sym} 2580 170 0 0 {name=l237 lab=EN}
C {lab_pin.sym} 2620 200 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 2620 170 0 1 {name=l239 lab=VSS}
T {minimum inverter} 2540 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 0 0 0 {name=MEP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -30 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 2880 0 0 0 {name=l241 lab=EN_N}
C {lab_pin.sym} 2920 30 0 1 {name=l242 lab=EN_BUF}
C {lab_pin.sym} 2920 0 0 1 {name=l243 lab=VDD}
T {minimum inverter} 2840 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 170 0 0 {name=MEN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 140 0 1 {name=l244 lab=EN_BUF}
C {lab_pin.sym} 2880 170 0 0 {name=l245 lab=EN_N}
C {lab_pin.sym} 2920 200 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 2920 170 0 1 {name=l247 lab=VSS}
T {minimum inverter} 2840 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MOFFB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l249 lab=EN_BUF}
C {lab_pin.sym} 3220 30 0 1 {name=l250 lab=PB}
C {lab_pin.sym} 3220 0 0 1 {name=l251 lab=VDD}
T {minimum switch} 3140 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 0 0 0 {name=MOFFC W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=l252 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l253 lab=EN_BUF}
C {lab_pin.sym} 3520 30 0 1 {name=l254 lab=PC}
C {lab_pin.sym} 3520 0 0 1 {name=l255 lab=VDD}
T {minimum switch} 3440 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 170 0 0 {name=MOFFD W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 140 0 1 {name=l256 lab=DRIVE}
C {lab_pin.sym} 3180 170 0 0 {name=l257 lab=EN_N}
C {lab_pin.sym} 3220 200 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 3220 170 0 1 {name=l259 lab=VSS}
T {minimum switch} 3140 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 170 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 140 0 1 {name=l260 lab=NC}
C {lab_pin.sym} 3480 170 0 0 {name=l261 lab=EN_N}
C {lab_pin.sym} 3520 200 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 3520 170 0 1 {name=l263 lab=VSS}
T {minimum switch} 3440 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 0 0 0 {name=MKP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 -30 0 1 {name=l264 lab=VREF}
C {lab_pin.sym} 3780 0 0 0 {name=l265 lab=EN_BUF}
C {lab_pin.sym} 3820 30 0 1 {name=l266 lab=KICK}
C {lab_pin.sym} 3820 0 0 1 {name=l267 lab=VSS}
T {minimum pass switch} 3740 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 170 0 0 {name=MKD W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 140 0 1 {name=l268 lab=KICK}
C {lab_pin.sym} 3780 170 0 0 {name=l269 lab=EN_N}
C {lab_pin.sym} 3820 200 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 3820 170 0 1 {name=l271 lab=VSS}
T {minimum switch} 3740 218 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 0 0 0 {name=MSUB W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 -30 0 1 {name=l272 lab=PB}
C {lab_pin.sym} 4080 0 0 0 {name=l273 lab=KICK}
C {lab_pin.sym} 4120 30 0 1 {name=l274 lab=RB5}
C {lab_pin.sym} 4120 0 0 1 {name=l275 lab=VSS}
T {start-up, L=2 for leakage} 4040 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 170 0 0 {name=MSUC W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 140 0 1 {name=l276 lab=PC}
C {lab_pin.sym} 4080 170 0 0 {name=l277 lab=KICK}
C {lab_pin.sym} 4120 200 0 1 {name=l278 lab=RB5}
C {lab_pin.sym} 4120 170 0 1 {name=l279 lab=VSS}
T {start-up, L=2 for leakage} 4040 218 0 0 0.2 0.2 {}
