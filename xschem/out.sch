v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad out} -460 -420 0 0 0.6 0.6 {}
T {P side fold, mirror and cascode} -160 -160 0 0 0.4 0.4 {}
T {degeneration,
0.4 V at I_U} 35 26 0 0 0.2 0.2 {}
T {degeneration,
0.4 V at I_U} 435 26 0 0 0.2 0.2 {}
T {mirror input, W/L 25
for low VSG} 8.75 186 0 1 0.2 0.2 {}
T {mirror output, k = 1} 431.25 186 0 0 0.2 0.2 {}
T {stacked diode cascode,
body at source} 8.75 386 0 1 0.2 0.2 {}
T {output cascode,
body at source} 431.25 386 0 0 0.2 0.2 {}
T {quad drain cascode} 31.25 586 0 0 0.2 0.2 {}
T {I_CM and R_L on OUTP} 640 -160 0 0 0.4 0.4 {}
T {unit source,
I_CM} 731.25 26 0 0 0.2 0.2 {}
T {unit cascode} 731.25 186 0 0 0.2 0.2 {}
T {unit source,
I_CM} 971.25 26 0 0 0.2 0.2 {}
T {unit cascode} 971.25 186 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 586 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 686 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 786 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 886 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 986 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 435 1086 0 0 0.2 0.2 {}
T {N side fold, mirror and cascode} 2140 -160 0 0 0.4 0.4 {}
T {degeneration,
0.4 V at I_U} 2335 26 0 0 0.2 0.2 {}
T {degeneration,
0.4 V at I_U} 2735 26 0 0 0.2 0.2 {}
T {mirror input, W/L 25
for low VSG} 2308.75 186 0 1 0.2 0.2 {}
T {mirror output, k = 1} 2731.25 186 0 0 0.2 0.2 {}
T {stacked diode cascode,
body at source} 2308.75 386 0 1 0.2 0.2 {}
T {output cascode,
body at source} 2731.25 386 0 0 0.2 0.2 {}
T {quad drain cascode} 2331.25 586 0 0 0.2 0.2 {}
T {I_CM and R_L on OUTN} 2940 -160 0 0 0.4 0.4 {}
T {unit source,
I_CM} 3031.25 26 0 0 0.2 0.2 {}
T {unit cascode} 3031.25 186 0 0 0.2 0.2 {}
T {unit source,
I_CM} 3271.25 26 0 0 0.2 0.2 {}
T {unit cascode} 3271.25 186 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 586 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 686 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 786 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 886 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 986 0 0 0.2 0.2 {}
T {R_U, 1/6 of R_L} 2735 1086 0 0 0.2 0.2 {}
N -160 -80 20 -80 {}
N 20 -80 420 -80 {}
N 420 -80 720 -80 {}
N 720 -80 960 -80 {}
N 960 -80 1200 -80 {}
N 1200 -80 1440 -80 {}
N 1440 -80 1680 -80 {}
N 1680 -80 2320 -80 {}
N 2320 -80 2720 -80 {}
N 2720 -80 3020 -80 {}
N 3020 -80 3260 -80 {}
N 3260 -80 3500 -80 {}
N 3500 -80 3740 -80 {}
N 3740 -80 3980 -80 {}
N 3980 -80 4300 -80 {}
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
N 20 250 80 250 {}
N 80 160 80 250 {}
N 60 160 80 160 {}
N 20 190 20 250 {}
N 20 250 20 290 {}
N 20 290 20 330 {}
N 420 190 420 260 {}
N 420 260 420 330 {}
N 60 360 80 360 {}
N 80 360 380 360 {}
N 20 390 20 450 {}
N 20 450 80 450 {}
N 80 360 80 450 {}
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
N 720 -80 720 -30 {}
N 720 -30 720 0 {}
N 720 30 720 80 {}
N 720 80 720 130 {}
N 720 160 830 160 {}
N 720 190 720 460 {}
N 960 -80 960 -30 {}
N 960 -30 960 0 {}
N 960 30 960 80 {}
N 960 80 960 130 {}
N 960 160 1070 160 {}
N 960 190 960 460 {}
N 720 80 960 80 {}
N 960 80 1200 80 {}
N 420 390 420 460 {}
N 420 460 720 460 {}
N 720 460 960 460 {}
N 960 460 1000 460 {}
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
N 2320 250 2380 250 {}
N 2380 160 2380 250 {}
N 2360 160 2380 160 {}
N 2320 190 2320 250 {}
N 2320 250 2320 290 {}
N 2320 290 2320 330 {}
N 2720 190 2720 260 {}
N 2720 260 2720 330 {}
N 2360 360 2380 360 {}
N 2380 360 2680 360 {}
N 2320 390 2320 450 {}
N 2320 450 2380 450 {}
N 2380 360 2380 450 {}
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
N 3020 -80 3020 -30 {}
N 3020 -30 3020 0 {}
N 3020 30 3020 80 {}
N 3020 80 3020 130 {}
N 3020 160 3130 160 {}
N 3020 190 3020 460 {}
N 3260 -80 3260 -30 {}
N 3260 -30 3260 0 {}
N 3260 30 3260 80 {}
N 3260 80 3260 130 {}
N 3260 160 3370 160 {}
N 3260 190 3260 460 {}
N 3020 80 3260 80 {}
N 3260 80 3500 80 {}
N 2720 390 2720 460 {}
N 2720 460 3020 460 {}
N 3020 460 3260 460 {}
N 3260 460 3300 460 {}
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
C {sky130_fd_pr/res_high_po_2p85.sym} 20 0 0 0 {name=RMP1 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 0 0 0 {name=RMP2 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MPBP1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 160 0 0 {name=MPCP1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 0 0 0 {name=MPBP2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 160 0 0 {name=MPCP2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 560 0 0 {name=RLP1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 660 0 0 {name=RLP2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 760 0 0 {name=RLP3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 860 0 0 {name=RLP4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 960 0 0 {name=RLP5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 1060 0 0 {name=RLP6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2320 0 0 0 {name=RMN1 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 0 0 0 {name=RMN2 L=362 model=res_high_po_2p85 spiceprefix=X mult=1}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MPBN1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 160 0 0 {name=MPCN1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 0 0 0 {name=MPBN2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 160 0 0 {name=MPCN2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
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
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 830 160 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=PB}
C {lab_pin.sym} 920 160 0 0 {name=l17 lab=PC}
C {lab_pin.sym} 1070 160 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1160 0 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1160 160 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 1400 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1400 160 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 1640 0 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 1640 160 0 0 {name=l26 lab=PC}
C {lab_pin.sym} 960 80 0 1 {name=l28 lab=CMP}
C {lab_pin.sym} 1000 460 0 1 {name=l29 lab=OUTP}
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
C {lab_pin.sym} 2980 0 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 2980 160 0 0 {name=l52 lab=PC}
C {lab_pin.sym} 3130 160 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 3220 160 0 0 {name=l55 lab=PC}
C {lab_pin.sym} 3370 160 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 3460 0 0 0 {name=l57 lab=PB}
C {lab_pin.sym} 3460 160 0 0 {name=l58 lab=PC}
C {lab_pin.sym} 3700 0 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 3700 160 0 0 {name=l61 lab=PC}
C {lab_pin.sym} 3940 0 0 0 {name=l63 lab=PB}
C {lab_pin.sym} 3940 160 0 0 {name=l64 lab=PC}
C {lab_pin.sym} 3260 80 0 1 {name=l66 lab=CMN}
C {lab_pin.sym} 3300 460 0 1 {name=l67 lab=OUTN}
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
T {Two units. The standing current I_B of the levels cell reaches OUTP through the fold.} 640 -120 0 0 0.2 0.2 {}
T {Two units. The standing current I_B of the levels cell reaches OUTN through the fold.} 2940 -120 0 0 0.2 0.2 {}
