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
C {ipin.sym} -400 -440 0 0 {name=p5 lab=NC}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=DP}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=DN}
C {opin.sym} -400 -320 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 -280 0 0 {name=p9 lab=OUTN}
T {P side fold} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RMP1 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=EP1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {degeneration, 0.4 V at I_U} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=RMP2 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=EP2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
T {degeneration, 0.4 V at I_U} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MMP1 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=EP1}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 20 160 0 1 {name=l10 lab=EP1}
T {mirror input, W/L 25 for low VSG} 80 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MMP2 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=EP2}
C {lab_pin.sym} 380 160 0 0 {name=l12 lab=GP}
C {lab_pin.sym} 420 190 0 1 {name=l13 lab=HP}
C {lab_pin.sym} 420 160 0 1 {name=l14 lab=EP2}
T {mirror output, k = 1} 480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MKP1 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=GP}
C {lab_pin.sym} -20 320 0 0 {name=l16 lab=FP}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=FP}
C {lab_pin.sym} 20 320 0 1 {name=l18 lab=GP}
T {stacked diode cascode, body at source} 80 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 320 0 0 {name=MKP2 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 290 0 1 {name=l19 lab=HP}
C {lab_pin.sym} 380 320 0 0 {name=l20 lab=FP}
C {lab_pin.sym} 420 350 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 420 320 0 1 {name=l22 lab=HP}
T {output cascode, body at source} 480 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MCP W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=FP}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=NC}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=VSS}
T {quad drain cascode} 80 490 0 0 0.2 0.2 {}
T {I_CM and R_L on OUTP} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPBP1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=CMP}
C {lab_pin.sym} 20 800 0 1 {name=l30 lab=VDD}
T {unit source, I_CM} 80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MPCP1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l31 lab=CMP}
C {lab_pin.sym} -20 960 0 0 {name=l32 lab=PC}
C {lab_pin.sym} 20 990 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 20 960 0 1 {name=l34 lab=VDD}
T {unit cascode} 80 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPBP2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 420 830 0 1 {name=l37 lab=CMP}
C {lab_pin.sym} 420 800 0 1 {name=l38 lab=VDD}
T {unit source, I_CM} 480 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 960 0 0 {name=MPCP2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 930 0 1 {name=l39 lab=CMP}
C {lab_pin.sym} 380 960 0 0 {name=l40 lab=PC}
C {lab_pin.sym} 420 990 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 420 960 0 1 {name=l42 lab=VDD}
T {unit cascode} 480 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MPBP3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 770 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 820 830 0 1 {name=l45 lab=CMP}
C {lab_pin.sym} 820 800 0 1 {name=l46 lab=VDD}
T {unit source, I_CM} 880 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=MPCP3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 930 0 1 {name=l47 lab=CMP}
C {lab_pin.sym} 780 960 0 0 {name=l48 lab=PC}
C {lab_pin.sym} 820 990 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 820 960 0 1 {name=l50 lab=VDD}
T {unit cascode} 880 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=MPBP4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 1220 830 0 1 {name=l53 lab=CMP}
C {lab_pin.sym} 1220 800 0 1 {name=l54 lab=VDD}
T {unit source, I_CM} 1280 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 960 0 0 {name=MPCP4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=CMP}
C {lab_pin.sym} 1180 960 0 0 {name=l56 lab=PC}
C {lab_pin.sym} 1220 990 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1220 960 0 1 {name=l58 lab=VDD}
T {unit cascode} 1280 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MPBP5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 770 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 1620 830 0 1 {name=l61 lab=CMP}
C {lab_pin.sym} 1620 800 0 1 {name=l62 lab=VDD}
T {unit source, I_CM} 1680 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MPCP5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 930 0 1 {name=l63 lab=CMP}
C {lab_pin.sym} 1580 960 0 0 {name=l64 lab=PC}
C {lab_pin.sym} 1620 990 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 1620 960 0 1 {name=l66 lab=VDD}
T {unit cascode} 1680 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1280 0 0 {name=RLP1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 0 1310 0 1 {name=l68 lab=LP1}
C {lab_pin.sym} -20 1280 0 0 {name=l69 lab=VSS}
T {R_U, 1/6 of R_L} 60 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 1280 0 0 {name=RLP2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1250 0 1 {name=l70 lab=LP1}
C {lab_pin.sym} 400 1310 0 1 {name=l71 lab=LP2}
C {lab_pin.sym} 380 1280 0 0 {name=l72 lab=VSS}
T {R_U, 1/6 of R_L} 460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 1280 0 0 {name=RLP3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1250 0 1 {name=l73 lab=LP2}
C {lab_pin.sym} 800 1310 0 1 {name=l74 lab=LP3}
C {lab_pin.sym} 780 1280 0 0 {name=l75 lab=VSS}
T {R_U, 1/6 of R_L} 860 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 1280 0 0 {name=RLP4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1250 0 1 {name=l76 lab=LP3}
C {lab_pin.sym} 1200 1310 0 1 {name=l77 lab=LP4}
C {lab_pin.sym} 1180 1280 0 0 {name=l78 lab=VSS}
T {R_U, 1/6 of R_L} 1260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1280 0 0 {name=RLP5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1250 0 1 {name=l79 lab=LP4}
C {lab_pin.sym} 1600 1310 0 1 {name=l80 lab=LP5}
C {lab_pin.sym} 1580 1280 0 0 {name=l81 lab=VSS}
T {R_U, 1/6 of R_L} 1660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 1280 0 0 {name=RLP6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1250 0 1 {name=l82 lab=LP5}
C {lab_pin.sym} 2000 1310 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1980 1280 0 0 {name=l84 lab=VSS}
T {R_U, 1/6 of R_L} 2060 1290 0 0 0.2 0.2 {}
T {N side fold} 3200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3200 0 0 0 {name=RMN1 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3200 30 0 1 {name=l86 lab=EN1}
C {lab_pin.sym} 3180 0 0 0 {name=l87 lab=VSS}
T {degeneration, 0.4 V at I_U} 3260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3600 0 0 0 {name=RMN2 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 3600 30 0 1 {name=l89 lab=EN2}
C {lab_pin.sym} 3580 0 0 0 {name=l90 lab=VSS}
T {degeneration, 0.4 V at I_U} 3660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 160 0 0 {name=MMN1 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 130 0 1 {name=l91 lab=EN1}
C {lab_pin.sym} 3180 160 0 0 {name=l92 lab=GN}
C {lab_pin.sym} 3220 190 0 1 {name=l93 lab=GN}
C {lab_pin.sym} 3220 160 0 1 {name=l94 lab=EN1}
T {mirror input, W/L 25 for low VSG} 3280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 160 0 0 {name=MMN2 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 130 0 1 {name=l95 lab=EN2}
C {lab_pin.sym} 3580 160 0 0 {name=l96 lab=GN}
C {lab_pin.sym} 3620 190 0 1 {name=l97 lab=HN}
C {lab_pin.sym} 3620 160 0 1 {name=l98 lab=EN2}
T {mirror output, k = 1} 3680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 320 0 0 {name=MKN1 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 290 0 1 {name=l99 lab=GN}
C {lab_pin.sym} 3180 320 0 0 {name=l100 lab=FN}
C {lab_pin.sym} 3220 350 0 1 {name=l101 lab=FN}
C {lab_pin.sym} 3220 320 0 1 {name=l102 lab=GN}
T {stacked diode cascode, body at source} 3280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 320 0 0 {name=MKN2 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 290 0 1 {name=l103 lab=HN}
C {lab_pin.sym} 3580 320 0 0 {name=l104 lab=FN}
C {lab_pin.sym} 3620 350 0 1 {name=l105 lab=OUTN}
C {lab_pin.sym} 3620 320 0 1 {name=l106 lab=HN}
T {output cascode, body at source} 3680 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 480 0 0 {name=MCN W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 450 0 1 {name=l107 lab=FN}
C {lab_pin.sym} 3180 480 0 0 {name=l108 lab=NC}
C {lab_pin.sym} 3220 510 0 1 {name=l109 lab=DN}
C {lab_pin.sym} 3220 480 0 1 {name=l110 lab=VSS}
T {quad drain cascode} 3280 490 0 0 0.2 0.2 {}
T {I_CM and R_L on OUTN} 3200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 800 0 0 {name=MPBN1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 770 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 3180 800 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 3220 830 0 1 {name=l113 lab=CMN}
C {lab_pin.sym} 3220 800 0 1 {name=l114 lab=VDD}
T {unit source, I_CM} 3280 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 960 0 0 {name=MPCN1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 930 0 1 {name=l115 lab=CMN}
C {lab_pin.sym} 3180 960 0 0 {name=l116 lab=PC}
C {lab_pin.sym} 3220 990 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 3220 960 0 1 {name=l118 lab=VDD}
T {unit cascode} 3280 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 800 0 0 {name=MPBN2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 770 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3580 800 0 0 {name=l120 lab=PB}
C {lab_pin.sym} 3620 830 0 1 {name=l121 lab=CMN}
C {lab_pin.sym} 3620 800 0 1 {name=l122 lab=VDD}
T {unit source, I_CM} 3680 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 960 0 0 {name=MPCN2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 930 0 1 {name=l123 lab=CMN}
C {lab_pin.sym} 3580 960 0 0 {name=l124 lab=PC}
C {lab_pin.sym} 3620 990 0 1 {name=l125 lab=OUTN}
C {lab_pin.sym} 3620 960 0 1 {name=l126 lab=VDD}
T {unit cascode} 3680 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 800 0 0 {name=MPBN3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 770 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3980 800 0 0 {name=l128 lab=PB}
C {lab_pin.sym} 4020 830 0 1 {name=l129 lab=CMN}
C {lab_pin.sym} 4020 800 0 1 {name=l130 lab=VDD}
T {unit source, I_CM} 4080 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 960 0 0 {name=MPCN3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 930 0 1 {name=l131 lab=CMN}
C {lab_pin.sym} 3980 960 0 0 {name=l132 lab=PC}
C {lab_pin.sym} 4020 990 0 1 {name=l133 lab=OUTN}
C {lab_pin.sym} 4020 960 0 1 {name=l134 lab=VDD}
T {unit cascode} 4080 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 800 0 0 {name=MPBN4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 770 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4380 800 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 4420 830 0 1 {name=l137 lab=CMN}
C {lab_pin.sym} 4420 800 0 1 {name=l138 lab=VDD}
T {unit source, I_CM} 4480 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 960 0 0 {name=MPCN4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 930 0 1 {name=l139 lab=CMN}
C {lab_pin.sym} 4380 960 0 0 {name=l140 lab=PC}
C {lab_pin.sym} 4420 990 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 4420 960 0 1 {name=l142 lab=VDD}
T {unit cascode} 4480 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 800 0 0 {name=MPBN5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 770 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 4780 800 0 0 {name=l144 lab=PB}
C {lab_pin.sym} 4820 830 0 1 {name=l145 lab=CMN}
C {lab_pin.sym} 4820 800 0 1 {name=l146 lab=VDD}
T {unit source, I_CM} 4880 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 960 0 0 {name=MPCN5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 930 0 1 {name=l147 lab=CMN}
C {lab_pin.sym} 4780 960 0 0 {name=l148 lab=PC}
C {lab_pin.sym} 4820 990 0 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 4820 960 0 1 {name=l150 lab=VDD}
T {unit cascode} 4880 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3200 1280 0 0 {name=RLN1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1250 0 1 {name=l151 lab=OUTN}
C {lab_pin.sym} 3200 1310 0 1 {name=l152 lab=LN1}
C {lab_pin.sym} 3180 1280 0 0 {name=l153 lab=VSS}
T {R_U, 1/6 of R_L} 3260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3600 1280 0 0 {name=RLN2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1250 0 1 {name=l154 lab=LN1}
C {lab_pin.sym} 3600 1310 0 1 {name=l155 lab=LN2}
C {lab_pin.sym} 3580 1280 0 0 {name=l156 lab=VSS}
T {R_U, 1/6 of R_L} 3660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 4000 1280 0 0 {name=RLN3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1250 0 1 {name=l157 lab=LN2}
C {lab_pin.sym} 4000 1310 0 1 {name=l158 lab=LN3}
C {lab_pin.sym} 3980 1280 0 0 {name=l159 lab=VSS}
T {R_U, 1/6 of R_L} 4060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 4400 1280 0 0 {name=RLN4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 1250 0 1 {name=l160 lab=LN3}
C {lab_pin.sym} 4400 1310 0 1 {name=l161 lab=LN4}
C {lab_pin.sym} 4380 1280 0 0 {name=l162 lab=VSS}
T {R_U, 1/6 of R_L} 4460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 4800 1280 0 0 {name=RLN5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 1250 0 1 {name=l163 lab=LN4}
C {lab_pin.sym} 4800 1310 0 1 {name=l164 lab=LN5}
C {lab_pin.sym} 4780 1280 0 0 {name=l165 lab=VSS}
T {R_U, 1/6 of R_L} 4860 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 5200 1280 0 0 {name=RLN6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5200 1250 0 1 {name=l166 lab=LN5}
C {lab_pin.sym} 5200 1310 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 5180 1280 0 0 {name=l168 lab=VSS}
T {R_U, 1/6 of R_L} 5260 1290 0 0 0.2 0.2 {}
