v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowlan_quad bias} -460 -420 0 0 0.6 0.6 {}
T {PB master, follower and R_B} -60 -160 0 0 0.4 0.4 {}
T {unit, 128 um2
for matching} 31.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 31.25 186 0 0 0.2 0.2 {}
T {unit, 128 um2
for matching} 331.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 331.25 186 0 0 0.2 0.2 {}
T {unit, 128 um2
for matching} 631.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 631.25 186 0 0 0.2 0.2 {}
T {unit, 128 um2
for matching} 931.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 931.25 186 0 0 0.2 0.2 {}
T {unit, 128 um2
for matching} 1231.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 1231.25 186 0 0 0.2 0.2 {}
T {follower, 9.6 uA} 31.25 366 0 0 0.2 0.2 {}
T {R_U} 35 486 0 0 0.2 0.2 {}
T {R_U} 35 586 0 0 0.2 0.2 {}
T {R_U} 35 686 0 0 0.2 0.2 {}
T {R_U} 35 786 0 0 0.2 0.2 {}
T {R_U} 35 886 0 0 0.2 0.2 {}
T {R_U} 35 986 0 0 0.2 0.2 {}
T {R_U} 35 1086 0 0 0.2 0.2 {}
T {R_U} 35 1186 0 0 0.2 0.2 {}
T {R_U} 35 1286 0 0 0.2 0.2 {}
T {R_U} 35 1386 0 0 0.2 0.2 {}
T {PC bias} 1600 -160 0 0 0.4 0.4 {}
T {unit size, 6 in series} 1731.25 26 0 0 0.2 0.2 {}
T {unit size, 6 in series} 1731.25 186 0 0 0.2 0.2 {}
T {unit size, 6 in series} 1731.25 346 0 0 0.2 0.2 {}
T {unit size, 6 in series} 1731.25 506 0 0 0.2 0.2 {}
T {unit size, 6 in series} 1731.25 666 0 0 0.2 0.2 {}
T {unit size, 6 in series} 1731.25 826 0 0 0.2 0.2 {}
T {load copy, 1.92 uA} 1731.25 986 0 0 0.2 0.2 {}
T {The PC stack uses the unit size of MPB so that PC tracks PB.
PC sits about 0.81 V below PB, which leaves MPB 0.35 V
above its saturation voltage at tt.} 1600 1180 0 0 0.25 0.25 {}
T {NC replica} 2440 -160 0 0 0.4 0.4 {}
T {unit, 1.92 uA} 2531.25 26 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 2531.25 186 0 0 0.2 0.2 {}
T {out cascode replica
at 1/5 of its density} 2531.25 446 0 0 0.2 0.2 {}
T {8 x 68 kohm, the
same drop at one unit} 2535 566 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 666 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 766 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 866 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 966 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 1066 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 1166 0 0 0.2 0.2 {}
T {8 x 13.7 kohm} 2535 1266 0 0 0.2 0.2 {}
T {OTA, Miller compensated} 40 1640 0 0 0.4 0.4 {}
T {tail, 1.92 uA} 131.25 1826 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 131.25 1986 0 0 0.2 0.2 {}
T {tail, 1.92 uA} 431.25 1826 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 431.25 1986 0 0 0.2 0.2 {}
T {input, 64 um2
for offset} 131.25 2166 0 0 0.2 0.2 {}
T {input, 64 um2
for offset} 431.25 2166 0 0 0.2 0.2 {}
T {load, as stage 2} 108.75 2426 0 1 0.2 0.2 {}
T {load, as stage 2} 431.25 2426 0 0 0.2 0.2 {}
T {4 R_U, about 50 kohm} 715 2226 0 0 0.2 0.2 {}
T {about 1.2 pF} 715 2352 0 0 0.2 0.2 {}
T {stage 2, 1.92 uA} 931.25 1826 0 0 0.2 0.2 {}
T {unit cascode, L=4
against impact ionization} 931.25 1986 0 0 0.2 0.2 {}
T {stage 2, 2 load units} 931.25 2426 0 0 0.2 0.2 {}
T {Enable, off switches and start-up} 1740 1640 0 0 0.4 0.4 {}
T {minimum inverter} 1831.25 1826 0 0 0.2 0.2 {}
T {minimum inverter} 1831.25 2126 0 0 0.2 0.2 {}
T {minimum inverter} 2131.25 1826 0 0 0.2 0.2 {}
T {minimum inverter} 2131.25 2126 0 0 0.2 0.2 {}
T {minimum switch} 2431.25 1826 0 0 0.2 0.2 {}
T {minimum switch} 2731.25 1826 0 0 0.2 0.2 {}
T {minimum switch} 2431.25 2126 0 0 0.2 0.2 {}
T {minimum switch} 2731.25 2126 0 0 0.2 0.2 {}
T {minimum pass switch} 3131.25 1886 0 0 0.2 0.2 {}
T {minimum switch} 3131.25 2126 0 0 0.2 0.2 {}
T {start-up, L=2
for leakage} 3531.25 2006 0 0 0.2 0.2 {}
T {start-up, L=2
for leakage} 3831.25 2006 0 0 0.2 0.2 {}
T {The start-up sources sit on the middle tap of R_B (0.6 V), which doubles the start-up current.
In operation their gate-source voltage is 0.6 V, well below threshold.} 3040 2280 0 0 0.25 0.25 {}
N -60 -80 20 -80 {}
N 20 -80 320 -80 {}
N 320 -80 620 -80 {}
N 620 -80 920 -80 {}
N 920 -80 1220 -80 {}
N 1220 -80 1720 -80 {}
N 1720 -80 2520 -80 {}
N 2520 -80 2820 -80 {}
N 2820 -80 3120 -80 {}
N 3120 -80 3420 -80 {}
N 3420 -80 3720 -80 {}
N 3720 -80 3900 -80 {}
N 20 -80 20 -30 {}
N 20 -30 20 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 20 160 130 160 {}
N 20 190 20 240 {}
N 320 -80 320 -30 {}
N 320 -30 320 0 {}
N 320 30 320 80 {}
N 320 80 320 130 {}
N 320 160 430 160 {}
N 320 190 320 240 {}
N 620 -80 620 -30 {}
N 620 -30 620 0 {}
N 620 30 620 80 {}
N 620 80 620 130 {}
N 620 160 730 160 {}
N 620 190 620 240 {}
N 920 -80 920 -30 {}
N 920 -30 920 0 {}
N 920 30 920 80 {}
N 920 80 920 130 {}
N 920 160 1030 160 {}
N 920 190 920 240 {}
N 1220 -80 1220 -30 {}
N 1220 -30 1220 0 {}
N 1220 30 1220 80 {}
N 1220 80 1220 130 {}
N 1220 160 1330 160 {}
N 1220 190 1220 240 {}
N 20 240 320 240 {}
N 320 240 620 240 {}
N 620 240 920 240 {}
N 920 240 1220 240 {}
N 1220 240 1280 240 {}
N 20 240 20 310 {}
N 20 340 130 340 {}
N 20 490 20 510 {}
N 20 510 20 530 {}
N 20 590 20 610 {}
N 20 610 20 630 {}
N 20 690 20 710 {}
N 20 710 20 730 {}
N 20 790 20 810 {}
N 20 810 20 830 {}
N 20 890 20 910 {}
N 20 910 20 930 {}
N 20 990 20 1010 {}
N 20 1010 20 1030 {}
N 20 1090 20 1110 {}
N 20 1110 20 1130 {}
N 20 1190 20 1210 {}
N 20 1210 20 1230 {}
N 20 1290 20 1310 {}
N 20 1310 20 1330 {}
N 20 370 20 400 {}
N 20 400 20 430 {}
N 20 1390 20 1440 {}
N -60 1440 20 1440 {}
N 20 1440 200 1440 {}
N 1660 0 1680 0 {}
N 1720 -80 1720 -30 {}
N 1720 -30 1720 0 {}
N 1660 160 1680 160 {}
N 1720 160 1830 160 {}
N 1720 30 1720 80 {}
N 1720 80 1720 130 {}
N 1660 320 1680 320 {}
N 1720 320 1830 320 {}
N 1720 190 1720 240 {}
N 1720 240 1720 290 {}
N 1660 480 1680 480 {}
N 1720 480 1830 480 {}
N 1720 350 1720 400 {}
N 1720 400 1720 450 {}
N 1660 640 1680 640 {}
N 1720 640 1830 640 {}
N 1720 510 1720 560 {}
N 1720 560 1720 610 {}
N 1660 800 1680 800 {}
N 1720 800 1830 800 {}
N 1720 670 1720 720 {}
N 1720 720 1720 770 {}
N 1720 830 1720 880 {}
N 1660 0 1660 160 {}
N 1660 160 1660 320 {}
N 1660 320 1660 480 {}
N 1660 480 1660 640 {}
N 1660 640 1660 800 {}
N 1660 800 1660 880 {}
N 1660 880 1720 880 {}
N 1720 880 1720 930 {}
N 1720 960 1720 990 {}
N 1720 990 1720 1100 {}
N 1640 1100 1720 1100 {}
N 1720 1100 1900 1100 {}
N 2520 -80 2520 -30 {}
N 2520 -30 2520 0 {}
N 2520 30 2520 80 {}
N 2520 80 2520 130 {}
N 2520 160 2630 160 {}
N 2520 190 2520 240 {}
N 2820 -80 2820 -30 {}
N 2820 -30 2820 0 {}
N 2820 160 2930 160 {}
N 2820 190 2820 240 {}
N 3120 -80 3120 -30 {}
N 3120 -30 3120 0 {}
N 3120 160 3230 160 {}
N 3120 190 3120 240 {}
N 3420 -80 3420 -30 {}
N 3420 -30 3420 0 {}
N 3420 160 3530 160 {}
N 3420 190 3420 240 {}
N 3720 -80 3720 -30 {}
N 3720 -30 3720 0 {}
N 3720 160 3830 160 {}
N 3720 190 3720 240 {}
N 2520 240 2820 240 {}
N 2820 240 3120 240 {}
N 3120 240 3420 240 {}
N 3420 240 3720 240 {}
N 3720 240 3780 240 {}
N 2520 240 2520 330 {}
N 2520 330 2520 390 {}
N 2520 330 2520 390 {}
N 2460 330 2520 330 {}
N 2460 330 2460 420 {}
N 2460 420 2480 420 {}
N 2520 420 2630 420 {}
N 2520 570 2520 590 {}
N 2520 590 2520 610 {}
N 2520 670 2520 690 {}
N 2520 690 2520 710 {}
N 2520 770 2520 790 {}
N 2520 790 2520 810 {}
N 2520 870 2520 890 {}
N 2520 890 2520 910 {}
N 2520 970 2520 990 {}
N 2520 990 2520 1010 {}
N 2520 1070 2520 1090 {}
N 2520 1090 2520 1110 {}
N 2520 1170 2520 1190 {}
N 2520 1190 2520 1210 {}
N 2520 450 2520 480 {}
N 2520 480 2520 510 {}
N 2520 1270 2520 1320 {}
N 2440 1320 2520 1320 {}
N 2520 1320 2700 1320 {}
N 40 1720 120 1720 {}
N 120 1720 420 1720 {}
N 420 1720 920 1720 {}
N 920 1720 1220 1720 {}
N 1220 1720 1820 1720 {}
N 1820 1720 2120 1720 {}
N 2120 1720 2420 1720 {}
N 2420 1720 2720 1720 {}
N 2720 1720 3700 1720 {}
N 120 1720 120 1770 {}
N 120 1770 120 1800 {}
N 120 1830 120 1880 {}
N 120 1880 120 1930 {}
N 120 1960 230 1960 {}
N 120 1990 120 2040 {}
N 420 1720 420 1770 {}
N 420 1770 420 1800 {}
N 420 1830 420 1880 {}
N 420 1880 420 1930 {}
N 420 1960 530 1960 {}
N 420 1990 420 2040 {}
N 120 2040 420 2040 {}
N 420 2040 480 2040 {}
N 120 2040 120 2110 {}
N 120 2110 120 2140 {}
N 420 2040 420 2110 {}
N 420 2110 420 2140 {}
N 120 2170 120 2270 {}
N 120 2270 120 2370 {}
N 420 2170 420 2240 {}
N 420 2240 420 2310 {}
N 420 2310 420 2370 {}
N 420 2310 420 2370 {}
N 360 2310 420 2310 {}
N 360 2310 360 2400 {}
N 360 2400 380 2400 {}
N 160 2400 360 2400 {}
N 120 2400 120 2430 {}
N 120 2430 120 2520 {}
N 420 2400 420 2430 {}
N 420 2430 420 2520 {}
N 700 2230 700 2260 {}
N 700 2260 700 2290 {}
N 700 2350 700 2400 {}
N 700 2400 880 2400 {}
N 700 2040 700 2170 {}
N 920 1720 920 1770 {}
N 920 1770 920 1800 {}
N 920 1830 920 1880 {}
N 920 1880 920 1930 {}
N 920 1960 1030 1960 {}
N 920 1990 920 2040 {}
N 920 2040 920 2370 {}
N 920 2400 920 2430 {}
N 920 2430 920 2520 {}
N 1220 1720 1220 1770 {}
N 1220 1770 1220 1800 {}
N 1220 1960 1330 1960 {}
N 1220 1990 1220 2040 {}
N 1220 2040 1220 2370 {}
N 1220 2400 1220 2430 {}
N 1220 2430 1220 2520 {}
N 700 2040 920 2040 {}
N 920 2040 1220 2040 {}
N 1220 2040 1280 2040 {}
N 40 2520 120 2520 {}
N 120 2520 420 2520 {}
N 420 2520 920 2520 {}
N 920 2520 1220 2520 {}
N 1220 2520 1280 2520 {}
N 1820 1720 1820 1770 {}
N 1820 2130 1820 2200 {}
N 1820 1770 1820 1800 {}
N 1820 2100 1820 2130 {}
N 1820 1830 1820 1950 {}
N 1820 1950 1820 2070 {}
N 1740 1800 1780 1800 {}
N 1740 1800 1740 1950 {}
N 1740 1950 1740 2100 {}
N 1740 2100 1780 2100 {}
N 2120 1720 2120 1770 {}
N 2120 2130 2120 2200 {}
N 2120 1770 2120 1800 {}
N 2120 2100 2120 2130 {}
N 2120 1830 2120 1950 {}
N 2120 1950 2120 2070 {}
N 2040 1800 2080 1800 {}
N 2040 1800 2040 1950 {}
N 2040 1950 2040 2100 {}
N 2040 2100 2080 2100 {}
N 2420 1720 2420 1770 {}
N 2420 1770 2420 1800 {}
N 2420 1830 2420 1890 {}
N 2720 1720 2720 1770 {}
N 2720 1770 2720 1800 {}
N 2720 1830 2720 1890 {}
N 2420 2130 2420 2200 {}
N 2420 2100 2420 2130 {}
N 2420 2010 2420 2070 {}
N 2720 2130 2720 2200 {}
N 2720 2100 2720 2130 {}
N 2720 2010 2720 2070 {}
N 3120 1790 3120 1830 {}
N 3120 1860 3230 1860 {}
N 3120 2100 3120 2130 {}
N 3120 2130 3120 2200 {}
N 3120 1890 3120 1980 {}
N 3120 1980 3120 2070 {}
N 3120 1980 3460 1980 {}
N 3460 1980 3480 1980 {}
N 3460 1980 3460 2100 {}
N 3460 2100 3760 2100 {}
N 3760 1980 3760 2100 {}
N 3760 1980 3780 1980 {}
N 3520 1880 3520 1950 {}
N 3520 1980 3630 1980 {}
N 3520 2010 3520 2070 {}
N 3820 1880 3820 1950 {}
N 3820 1980 3930 1980 {}
N 3820 2010 3820 2070 {}
N 1740 2200 1820 2200 {}
N 1820 2200 2120 2200 {}
N 2120 2200 2420 2200 {}
N 2420 2200 2720 2200 {}
N 2720 2200 3120 2200 {}
N 3120 2200 3300 2200 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=PB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=PC}
C {opin.sym} -400 -60 0 0 {name=p7 lab=NC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MMB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MMC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MMB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MMC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MMB3 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 0 0 {name=MMC3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MMB4 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 160 0 0 {name=MMC4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MMB5 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MMC5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MF W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 460 0 0 {name=RB1 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 560 0 0 {name=RB2 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 660 0 0 {name=RB3 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 760 0 0 {name=RB4 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 860 0 0 {name=RB5 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 960 0 0 {name=RB6 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 1060 0 0 {name=RB7 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 1160 0 0 {name=RB8 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 1260 0 0 {name=RB9 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 1360 0 0 {name=RB10 L=109 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 0 0 0 {name=MPD1 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 160 0 0 {name=MPD2 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 320 0 0 {name=MPD3 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 480 0 0 {name=MPD4 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 640 0 0 {name=MPD5 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 800 0 0 {name=MPD6 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 960 0 0 {name=MPS W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=MNB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 160 0 0 {name=MNC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 420 0 0 {name=MNR W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 540 0 0 {name=RN1 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 640 0 0 {name=RN2 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 740 0 0 {name=RN3 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 840 0 0 {name=RN4 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 940 0 0 {name=RN5 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 1040 0 0 {name=RN6 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 1140 0 0 {name=RN7 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 1240 0 0 {name=RN8 L=596 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1800 0 0 {name=MTB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1960 0 0 {name=MTC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MTB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1960 0 0 {name=MTC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2140 0 0 {name=MIN1 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2140 0 0 {name=MIN2 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 2400 0 1 {name=MLO W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MLD W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 2200 0 0 {name=RZ L=436 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2320 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1800 0 0 {name=MSB1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1960 0 0 {name=MSC1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2400 0 0 {name=M2A W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=MEP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2100 0 0 {name=MEN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1800 0 0 {name=MEP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2100 0 0 {name=MEN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=MOFFB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1800 0 0 {name=MOFFC W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2100 0 0 {name=MOFFD W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 2100 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 1860 0 0 {name=MKP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 2100 0 0 {name=MKD W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 1980 0 0 {name=MSUB W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1980 0 0 {name=MSUC W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=MASTER_MID1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=PC}
C {lab_pin.sym} 130 160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 80 0 1 {name=l6 lab=MASTER_MID2}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 280 160 0 0 {name=l8 lab=PC}
C {lab_pin.sym} 430 160 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 80 0 1 {name=l10 lab=MASTER_MID3}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 580 160 0 0 {name=l12 lab=PC}
C {lab_pin.sym} 730 160 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 80 0 1 {name=l14 lab=MASTER_MID4}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 880 160 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 1030 160 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 80 0 1 {name=l18 lab=MASTER_MID5}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1180 160 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 1330 160 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 240 0 1 {name=l22 lab=PB}
C {lab_pin.sym} -20 340 0 0 {name=l23 lab=DRIVE}
C {lab_pin.sym} 130 340 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 0 460 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 0 560 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=RB1}
C {lab_pin.sym} 0 660 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=RB2}
C {lab_pin.sym} 0 760 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l31 lab=RB3}
C {lab_pin.sym} 0 860 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=RB4}
C {lab_pin.sym} 0 960 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l35 lab=RB5}
C {lab_pin.sym} 0 1060 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 20 1010 0 1 {name=l37 lab=RB6}
C {lab_pin.sym} 0 1160 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 1110 0 1 {name=l39 lab=RB7}
C {lab_pin.sym} 0 1260 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 20 1210 0 1 {name=l41 lab=RB8}
C {lab_pin.sym} 0 1360 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 1310 0 1 {name=l43 lab=RB9}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=RTOP}
C {lab_pin.sym} -60 1440 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1830 160 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1720 80 0 1 {name=l47 lab=PC_S1}
C {lab_pin.sym} 1830 320 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1720 240 0 1 {name=l49 lab=PC_S2}
C {lab_pin.sym} 1830 480 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1720 400 0 1 {name=l51 lab=PC_S3}
C {lab_pin.sym} 1830 640 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1720 560 0 1 {name=l53 lab=PC_S4}
C {lab_pin.sym} 1830 800 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1720 720 0 1 {name=l55 lab=PC_S5}
C {lab_pin.sym} 1720 880 0 1 {name=l56 lab=PC}
C {lab_pin.sym} 1680 960 0 0 {name=l57 lab=MIRROR}
C {lab_pin.sym} 1640 1100 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2520 80 0 1 {name=l59 lab=REPLICA_MID1}
C {lab_pin.sym} 2480 0 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 2480 160 0 0 {name=l61 lab=PC}
C {lab_pin.sym} 2630 160 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 2780 160 0 0 {name=l65 lab=PC}
C {lab_pin.sym} 2930 160 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 3080 160 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 3230 160 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l72 lab=PB}
C {lab_pin.sym} 3380 160 0 0 {name=l73 lab=PC}
C {lab_pin.sym} 3530 160 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3680 0 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 3680 160 0 0 {name=l77 lab=PC}
C {lab_pin.sym} 3830 160 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 3780 240 0 1 {name=l79 lab=NC}
C {lab_pin.sym} 2630 420 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2500 540 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2500 640 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2520 590 0 1 {name=l83 lab=RN1}
C {lab_pin.sym} 2500 740 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2520 690 0 1 {name=l85 lab=RN2}
C {lab_pin.sym} 2500 840 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2520 790 0 1 {name=l87 lab=RN3}
C {lab_pin.sym} 2500 940 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2520 890 0 1 {name=l89 lab=RN4}
C {lab_pin.sym} 2500 1040 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2520 990 0 1 {name=l91 lab=RN5}
C {lab_pin.sym} 2500 1140 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2520 1090 0 1 {name=l93 lab=RN6}
C {lab_pin.sym} 2500 1240 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2520 1190 0 1 {name=l95 lab=RN7}
C {lab_pin.sym} 2520 480 0 1 {name=l96 lab=NC_SRC}
C {lab_pin.sym} 2440 1320 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 40 1720 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 120 1880 0 1 {name=l99 lab=TAIL_MID1}
C {lab_pin.sym} 80 1800 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 80 1960 0 0 {name=l101 lab=PC}
C {lab_pin.sym} 230 1960 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 420 1880 0 1 {name=l103 lab=TAIL_MID2}
C {lab_pin.sym} 380 1800 0 0 {name=l104 lab=PB}
C {lab_pin.sym} 380 1960 0 0 {name=l105 lab=PC}
C {lab_pin.sym} 530 1960 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 480 2040 0 1 {name=l107 lab=TAIL}
C {lab_pin.sym} 80 2140 0 0 {name=l108 lab=VREF}
C {lab_pin.sym} 380 2140 0 0 {name=l109 lab=RTOP}
C {lab_pin.sym} 120 2270 0 1 {name=l110 lab=STAGE1}
C {lab_pin.sym} 420 2240 0 1 {name=l111 lab=MIRROR}
C {lab_pin.sym} 680 2200 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 700 2260 0 1 {name=l113 lab=COMP}
C {lab_pin.sym} 700 2400 0 0 {name=l114 lab=STAGE1}
C {lab_pin.sym} 920 1880 0 1 {name=l115 lab=STAGE2_MID1}
C {lab_pin.sym} 880 1800 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 880 1960 0 0 {name=l117 lab=PC}
C {lab_pin.sym} 1030 1960 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l120 lab=PB}
C {lab_pin.sym} 1180 1960 0 0 {name=l121 lab=PC}
C {lab_pin.sym} 1330 1960 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l123 lab=STAGE1}
C {lab_pin.sym} 1280 2040 0 1 {name=l124 lab=DRIVE}
C {lab_pin.sym} 40 2520 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1740 1950 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 1820 1950 0 1 {name=l127 lab=EN_N}
C {lab_pin.sym} 2040 1950 0 0 {name=l128 lab=EN_N}
C {lab_pin.sym} 2120 1950 0 1 {name=l129 lab=EN_BUF}
C {lab_pin.sym} 2380 1800 0 0 {name=l130 lab=EN_BUF}
C {lab_pin.sym} 2420 1890 0 1 {name=l131 lab=PB}
C {lab_pin.sym} 2680 1800 0 0 {name=l132 lab=EN_BUF}
C {lab_pin.sym} 2720 1890 0 1 {name=l133 lab=PC}
C {lab_pin.sym} 2380 2100 0 0 {name=l134 lab=EN_N}
C {lab_pin.sym} 2420 2010 0 1 {name=l135 lab=DRIVE}
C {lab_pin.sym} 2680 2100 0 0 {name=l136 lab=EN_N}
C {lab_pin.sym} 2720 2010 0 1 {name=l137 lab=NC}
C {lab_pin.sym} 3120 1790 0 1 {name=l138 lab=VREF}
C {lab_pin.sym} 3080 1860 0 0 {name=l139 lab=EN_BUF}
C {lab_pin.sym} 3230 1860 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 3080 2100 0 0 {name=l141 lab=EN_N}
C {lab_pin.sym} 3120 1980 0 0 {name=l142 lab=KICK}
C {lab_pin.sym} 3520 1880 0 1 {name=l143 lab=PB}
C {lab_pin.sym} 3630 1980 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 3520 2070 0 1 {name=l145 lab=RB5}
C {lab_pin.sym} 3820 1880 0 1 {name=l146 lab=PC}
C {lab_pin.sym} 3930 1980 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3820 2070 0 1 {name=l148 lab=RB5}
C {lab_pin.sym} 1740 2200 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MSB2 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1770 0 0 {name=l1802 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l1803 lab=STAGE2_MID2}
C {lab_pin.sym} 1220 1800 0 0 {name=l1804 lab=VDD}
T {stage 2, 1.92 uA} 1231.25 1826 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1960 0 0 {name=MSC2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1930 0 0 {name=l1806 lab=STAGE2_MID2}
C {lab_pin.sym} 1220 1990 0 0 {name=l1807 lab=DRIVE}
C {lab_pin.sym} 1220 1960 0 0 {name=l1808 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M2B W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2370 0 0 {name=l1810 lab=DRIVE}
C {lab_pin.sym} 1220 2430 0 0 {name=l1811 lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l1812 lab=VSS}
T {stage 2, 2 load units} 1231.25 2426 0 0 0.2 0.2 {}
C {code_shown.sym} 4230 -400 0 0 {name=wiring only_toplevel=false value="* estimated wiring of the nets inside the cell, 10 fF each
cw_comp COMP VSS 10f
cw_drive DRIVE VSS 10f
cw_en_buf EN_BUF VSS 10f
cw_en_n EN_N VSS 10f
cw_kick KICK VSS 10f
cw_master_mid1 MASTER_MID1 VSS 10f
cw_master_mid2 MASTER_MID2 VSS 10f
cw_master_mid3 MASTER_MID3 VSS 10f
cw_master_mid4 MASTER_MID4 VSS 10f
cw_master_mid5 MASTER_MID5 VSS 10f
cw_mirror MIRROR VSS 10f
cw_nc_src NC_SRC VSS 10f
cw_pc_s1 PC_S1 VSS 10f
cw_pc_s2 PC_S2 VSS 10f
cw_pc_s3 PC_S3 VSS 10f
cw_pc_s4 PC_S4 VSS 10f
cw_pc_s5 PC_S5 VSS 10f
cw_rb1 RB1 VSS 10f
cw_rb2 RB2 VSS 10f
cw_rb3 RB3 VSS 10f
cw_rb4 RB4 VSS 10f
cw_rb5 RB5 VSS 10f
cw_rb6 RB6 VSS 10f
cw_rb7 RB7 VSS 10f
cw_rb8 RB8 VSS 10f
cw_rb9 RB9 VSS 10f
cw_replica_mid1 REPLICA_MID1 VSS 10f
cw_rn1 RN1 VSS 10f
cw_rn2 RN2 VSS 10f
cw_rn3 RN3 VSS 10f
cw_rn4 RN4 VSS 10f
cw_rn5 RN5 VSS 10f
cw_rn6 RN6 VSS 10f
cw_rn7 RN7 VSS 10f
cw_rtop RTOP VSS 10f
cw_stage1 STAGE1 VSS 10f
cw_stage2_mid1 STAGE2_MID1 VSS 10f
cw_stage2_mid2 STAGE2_MID2 VSS 10f
cw_tail TAIL VSS 10f
cw_tail_mid1 TAIL_MID1 VSS 10f
cw_tail_mid2 TAIL_MID2 VSS 10f"}
