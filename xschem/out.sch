v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad out} -460 -420 0 0 0.6 0.6 {}
T {P side fold, mirror and cascode} -160 -160 0 0 0.4 0.4 {}
T {degeneration, with
its parallel twin 3.3 R_U} 35 26 0 0 0.2 0.2 {}
T {degeneration, with
its parallel twin 3.3 R_U} 435 26 0 0 0.2 0.2 {}
T {mirror input, W/L 25,
gate on F: one VSG
under the cascode} 8.75 186 0 1 0.2 0.2 {}
T {mirror output, k = 1} 431.25 186 0 0 0.2 0.2 {}
T {cascode, gate on PK,
body at source} 8.75 386 0 1 0.2 0.2 {}
T {output cascode,
body at source} 431.25 386 0 0 0.2 0.2 {}
T {quad drain cascode} 31.25 586 0 0 0.2 0.2 {}
T {R_L on OUTP} 640 -160 0 0 0.4 0.4 {}
T {R_U, 1/6 of R_L} 435 586 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 686 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 786 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 886 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 986 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 1086 0 0 0.2 0.2 {}
T {N side fold, mirror and cascode} 2140 -160 0 0 0.4 0.4 {}
T {degeneration, with
its parallel twin 3.3 R_U} 2335 26 0 0 0.2 0.2 {}
T {degeneration, with
its parallel twin 3.3 R_U} 2735 26 0 0 0.2 0.2 {}
T {mirror input, W/L 25,
gate on F: one VSG
under the cascode} 2308.75 186 0 1 0.2 0.2 {}
T {mirror output, k = 1} 2731.25 186 0 0 0.2 0.2 {}
T {cascode, gate on PK,
body at source} 2308.75 386 0 1 0.2 0.2 {}
T {output cascode,
body at source} 2731.25 386 0 0 0.2 0.2 {}
T {quad drain cascode} 2331.25 586 0 0 0.2 0.2 {}
T {R_L on OUTN} 2940 -160 0 0 0.4 0.4 {}
T {R_U, 1/6 of R_L} 2735 586 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 686 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 786 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 886 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 986 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 1086 0 0 0.2 0.2 {}
N -160 -80 20 -80 {}
N 20 -80 420 -80 {}
N 420 -80 720 -80 {}
N 1200 -80 1440 -80 {}
N 1440 -80 1680 -80 {}
N 1680 -80 2320 -80 {}
N 2320 -80 2720 -80 {}
N 2720 -80 3020 -80 {}
N 260 1160 420 1160 {}
N 420 1160 2720 1160 {}
N 2720 1160 4300 1160 {}
N 20 -80 20 -30 {}
N 420 -80 420 -30 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 420 30 420 80 {}
N 420 80 420 130 {}
N 60 160 80 160 {}
N 80 160 380 160 {}
N 20 190 20 250 {}
N 60 160 80 160 {}
N 20 190 20 250 {}
N 20 250 20 290 {}
N 20 290 20 330 {}
N 420 190 420 260 {}
N 420 260 420 330 {}
N 60 360 80 360 {}
N 80 360 380 360 {}
N 20 390 20 450 {}
N 60 360 80 360 {}
N 20 130 20 160 {}
N 420 130 420 160 {}
N 20 330 20 360 {}
N 420 330 420 360 {}
N 20 390 20 450 {}
N 20 450 20 490 {}
N 20 490 20 530 {}
N 20 560 130 560 {}
N 20 590 20 650 {}
N 420 390 420 460 {}
N 420 460 420 530 {}
N 420 590 420 610 {}
N 420 610 420 630 {}
N 420 690 420 710 {}
N 420 710 420 730 {}
N 420 790 420 810 {}
N 420 810 420 830 {}
N 420 890 420 910 {}
N 420 910 420 930 {}
N 420 990 420 1010 {}
N 420 1010 420 1030 {}
N 420 1090 420 1160 {}
N 2320 -80 2320 -30 {}
N 2720 -80 2720 -30 {}
N 2320 30 2320 80 {}
N 2320 80 2320 130 {}
N 2720 30 2720 80 {}
N 2720 80 2720 130 {}
N 2360 160 2380 160 {}
N 2380 160 2680 160 {}
N 2320 190 2320 250 {}
N 2360 160 2380 160 {}
N 2320 190 2320 250 {}
N 2320 250 2320 290 {}
N 2320 290 2320 330 {}
N 2720 190 2720 260 {}
N 2720 260 2720 330 {}
N 2360 360 2380 360 {}
N 2380 360 2680 360 {}
N 2320 390 2320 450 {}
N 2360 360 2380 360 {}
N 2320 130 2320 160 {}
N 2720 130 2720 160 {}
N 2320 330 2320 360 {}
N 2720 330 2720 360 {}
N 2320 390 2320 450 {}
N 2320 450 2320 490 {}
N 2320 490 2320 530 {}
N 2320 560 2430 560 {}
N 2320 590 2320 650 {}
N 2720 390 2720 460 {}
N 2720 460 2720 530 {}
N 2720 590 2720 610 {}
N 2720 610 2720 630 {}
N 2720 690 2720 710 {}
N 2720 710 2720 730 {}
N 2720 790 2720 810 {}
N 2720 810 2720 830 {}
N 2720 890 2720 910 {}
N 2720 910 2720 930 {}
N 2720 990 2720 1010 {}
N 2720 1010 2720 1030 {}
N 2720 1090 2720 1160 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=PC}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=NC}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=DP}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=DN}
C {opin.sym} -400 -20 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 20 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 0 0 0 {name=RMP1 L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 0 0 0 {name=RMP2 L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 160 0 1 {name=MMP1 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MMP2 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 360 0 1 {name=MKP1 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 360 0 0 {name=MKP2 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=MCP W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 560 0 0 {name=RLP1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 660 0 0 {name=RLP2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 760 0 0 {name=RLP3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 860 0 0 {name=RLP4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 960 0 0 {name=RLP5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 1060 0 0 {name=RLP6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2320 0 0 0 {name=RMN1 L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 0 0 0 {name=RMN2 L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 160 0 1 {name=MMN1 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 160 0 0 {name=MMN2 W=100 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 360 0 1 {name=MKN1 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 360 0 0 {name=MKN2 W=100 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 560 0 0 {name=MCN W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 560 0 0 {name=RLN1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 660 0 0 {name=RLN2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 760 0 0 {name=RLN3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 860 0 0 {name=RLN4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 960 0 0 {name=RLN5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 1060 0 0 {name=RLN6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -160 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 260 1160 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 0 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=EP1}
C {lab_pin.sym} 420 80 0 1 {name=l6 lab=EP2}
C {lab_pin.sym} 20 290 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 420 260 0 1 {name=l8 lab=HP}
C {lab_pin.sym} 20 490 0 0 {name=l9 lab=FP}
C {lab_pin.sym} -20 560 0 0 {name=l10 lab=NC}
C {lab_pin.sym} 130 560 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 650 0 0 {name=l12 lab=DP}
C {lab_pin.sym} 400 560 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 400 660 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 610 0 1 {name=l32 lab=LP1}
C {lab_pin.sym} 400 760 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 420 710 0 1 {name=l34 lab=LP2}
C {lab_pin.sym} 400 860 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 810 0 1 {name=l36 lab=LP3}
C {lab_pin.sym} 400 960 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 910 0 1 {name=l38 lab=LP4}
C {lab_pin.sym} 400 1060 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 1010 0 1 {name=l40 lab=LP5}
C {lab_pin.sym} 2300 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2700 0 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 2320 80 0 0 {name=l43 lab=EN1}
C {lab_pin.sym} 2720 80 0 1 {name=l44 lab=EN2}
C {lab_pin.sym} 2320 290 0 0 {name=l45 lab=GN}
C {lab_pin.sym} 2720 260 0 1 {name=l46 lab=HN}
C {lab_pin.sym} 2320 490 0 0 {name=l47 lab=FN}
C {lab_pin.sym} 2280 560 0 0 {name=l48 lab=NC}
C {lab_pin.sym} 2430 560 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2320 650 0 0 {name=l50 lab=DN}
C {lab_pin.sym} 2700 560 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2700 660 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2720 610 0 1 {name=l70 lab=LN1}
C {lab_pin.sym} 2700 760 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2720 710 0 1 {name=l72 lab=LN2}
C {lab_pin.sym} 2700 860 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2720 810 0 1 {name=l74 lab=LN3}
C {lab_pin.sym} 2700 960 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2720 910 0 1 {name=l76 lab=LN4}
C {lab_pin.sym} 2700 1060 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2720 1010 0 1 {name=l78 lab=LN5}
T {The standing current I_B of the levels cell sets the output common mode through the fold.} 640 -120 0 0 0.2 0.2 {}
T {The standing current I_B of the levels cell sets the output common mode through the fold.} 2940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 160 0 0 {name=l1001 lab=FP}
C {lab_pin.sym} 80 360 0 0 {name=l1002 lab=PK}
C {lab_pin.sym} 420 460 0 0 {name=l1003 lab=OUTP}
C {lab_pin.sym} 2380 160 0 0 {name=l1004 lab=FN}
C {lab_pin.sym} 2380 360 0 0 {name=l1005 lab=PK}
C {lab_pin.sym} 2720 460 0 0 {name=l1006 lab=OUTN}
T {Cascode bias PK} 1240 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MPBK W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 0 0 0 {name=l1007 lab=PB}
C {lab_pin.sym} 1320 -30 0 0 {name=l1008 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l1009 lab=KUM}
C {lab_pin.sym} 1320 0 0 0 {name=l1010 lab=VDD}
T {unit source} 1331.25 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 160 0 0 {name=MPCK W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 160 0 0 {name=l1011 lab=PC}
C {lab_pin.sym} 1320 130 0 0 {name=l1012 lab=KUM}
C {lab_pin.sym} 1320 190 0 0 {name=l1013 lab=KD}
C {lab_pin.sym} 1320 160 0 0 {name=l1014 lab=VDD}
T {unit cascode} 1331.25 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=MNKD W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 400 0 0 {name=l1015 lab=KD}
C {lab_pin.sym} 1320 370 0 0 {name=l1016 lab=KD}
C {lab_pin.sym} 1320 430 0 0 {name=l1017 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l1018 lab=VSS}
T {sink reference} 1331.25 426 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MNKS W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 400 0 0 {name=l1019 lab=KD}
C {lab_pin.sym} 1620 370 0 0 {name=l1020 lab=PK}
C {lab_pin.sym} 1620 430 0 0 {name=l1021 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l1022 lab=VSS}
T {sink, one unit
from PK} 1631.25 426 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 0 0 0 {name=RKB1 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l1023 lab=VDD}
C {lab_pin.sym} 1900 30 0 0 {name=l1024 lab=KR1}
C {lab_pin.sym} 1880 0 0 0 {name=l1025 lab=VSS}
T {four RMP lengths at I_U / 10:
0.4 of the fold's drop} 1915 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 100 0 0 {name=RKB2 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 70 0 0 {name=l1026 lab=KR1}
C {lab_pin.sym} 1900 130 0 0 {name=l1027 lab=KR2}
C {lab_pin.sym} 1880 100 0 0 {name=l1028 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 200 0 0 {name=RKB3 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l1029 lab=KR2}
C {lab_pin.sym} 1900 230 0 0 {name=l1030 lab=KR3}
C {lab_pin.sym} 1880 200 0 0 {name=l1031 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 300 0 0 {name=RKB4 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 0 {name=l1032 lab=KR3}
C {lab_pin.sym} 1900 330 0 0 {name=l1033 lab=EK}
C {lab_pin.sym} 1880 300 0 0 {name=l1034 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 560 0 0 {name=MPKM W=10 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 560 0 0 {name=l1035 lab=KM}
C {lab_pin.sym} 1920 530 0 0 {name=l1036 lab=EK}
C {lab_pin.sym} 1920 590 0 0 {name=l1037 lab=KM}
C {lab_pin.sym} 1920 560 0 0 {name=l1038 lab=EK}
T {MMP1 at I_U / 10:
its VSG} 1931.25 586 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 760 0 0 {name=MPKK W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 760 0 0 {name=l1039 lab=PK}
C {lab_pin.sym} 1920 730 0 0 {name=l1040 lab=KM}
C {lab_pin.sym} 1920 790 0 0 {name=l1041 lab=PK}
C {lab_pin.sym} 1920 760 0 0 {name=l1042 lab=KM}
T {MKP1 at I_U / 10:
its VSG, so the
cascode keeps
0.6 of the drop} 1931.25 786 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -80 0 0 {name=l1101 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 140.0 0.0 0 0 {name=RMP1B L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 140.0 -30.0 0 0 {name=l1501 lab=VDD}
C {lab_pin.sym} 140.0 30.0 0 0 {name=l1502 lab=EP1}
C {lab_pin.sym} 120.0 0.0 0 0 {name=l1503 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540.0 0.0 0 0 {name=RMP2B L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540.0 -30.0 0 0 {name=l1504 lab=VDD}
C {lab_pin.sym} 540.0 30.0 0 0 {name=l1505 lab=EP2}
C {lab_pin.sym} 520.0 0.0 0 0 {name=l1506 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2440.0 0.0 0 0 {name=RMN1B L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2440.0 -30.0 0 0 {name=l1507 lab=VDD}
C {lab_pin.sym} 2440.0 30.0 0 0 {name=l1508 lab=EN1}
C {lab_pin.sym} 2420.0 0.0 0 0 {name=l1509 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2840.0 0.0 0 0 {name=RMN2B L=724 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2840.0 -30.0 0 0 {name=l1510 lab=VDD}
C {lab_pin.sym} 2840.0 30.0 0 0 {name=l1511 lab=EN2}
C {lab_pin.sym} 2820.0 0.0 0 0 {name=l1512 lab=VSS}
C {lab_pin.sym} 540 530 0 0 {name=l1513 lab=OUTP}
C {lab_pin.sym} 520 560 0 0 {name=l1515 lab=VSS}
C {lab_pin.sym} 520 660 0 0 {name=l1518 lab=VSS}
C {lab_pin.sym} 520 760 0 0 {name=l1521 lab=VSS}
C {lab_pin.sym} 520 860 0 0 {name=l1524 lab=VSS}
C {lab_pin.sym} 520 960 0 0 {name=l1527 lab=VSS}
C {lab_pin.sym} 540 1090 0 0 {name=l1529 lab=VSS}
C {lab_pin.sym} 520 1060 0 0 {name=l1530 lab=VSS}
C {lab_pin.sym} 2840 530 0 0 {name=l1531 lab=OUTN}
C {lab_pin.sym} 2820 560 0 0 {name=l1533 lab=VSS}
C {lab_pin.sym} 2820 660 0 0 {name=l1536 lab=VSS}
C {lab_pin.sym} 2820 760 0 0 {name=l1539 lab=VSS}
C {lab_pin.sym} 2820 860 0 0 {name=l1542 lab=VSS}
C {lab_pin.sym} 2820 960 0 0 {name=l1545 lab=VSS}
C {lab_pin.sym} 2840 1090 0 0 {name=l1547 lab=VSS}
C {lab_pin.sym} 2820 1060 0 0 {name=l1548 lab=VSS}
