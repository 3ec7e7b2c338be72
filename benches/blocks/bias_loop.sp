* bias loop gain
* The loop is opened at the gate of XMIN2 in a copy of the cell netlist, made in the run folder with
*   sed -e '/^\.subckt bias /s/$/ INJECT/' -e 's/^XMIN2 MIRROR RTOP /XMIN2 MIRROR RTOP_BREAK /' \
*       -e '/^\.ends/i Lbreak RTOP RTOP_BREAK 1e6\nCbreak INJECT RTOP_BREAK 1' ../../xschem/bias.spice > bias_loop.spice
* The gate draws no current, so the 1 MH choke closes the loop at DC only and the injection sees no loading.
.include corner.spice
.include bias_loop.spice

.subckt unit vddl pb pc d
xb mid pb vddl vddl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xc d pc mid vddl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* drive supplies, VREF and EN
vdd vdd 0 5
vref vrefs 0 1.2
rref vrefs vref 1k
ven en 0 5

* inject at the opened gate of XMIN2
vinject inject 0 dc 0 ac 1
xbias vdd 0 vref en pb pc nc inject bias

* load PB and PC like the rest of the chip
vload load 0 2.5
xpb1 vddl pb pc load unit
xpb2 vddl pb pc load unit
xpb3 vddl pb pc load unit
xpb4 vddl pb pc load unit
xpb5 vddl pb pc load unit
xpb6 vddl pb pc load unit
xpb7 vddl pb pc load unit
xpb8 vddl pb pc load unit
xpb9 vddl pb pc load unit
xpb10 vddl pb pc load unit
xpb11 vddl pb pc load unit
xpb12 vddl pb pc load unit
xpb13 vddl pb pc load unit
xpb14 vddl pb pc load unit
xpb15 vddl pb pc load unit
xpb16 vddl pb pc load unit
xpb17 vddl pb pc load unit
xpb18 vddl pb pc load unit
xpb19 vddl pb pc load unit
xpb20 vddl pb pc load unit
xpb21 vddl pb pc load unit
xpb22 vddl pb pc load unit
xpb23 vddl pb pc load unit
xpb24 vddl pb pc load unit
xpb25 vddl pb pc load unit
xpb26 vddl pb pc load unit
xpb27 vddl pb pc load unit
xpb28 vddl pb pc load unit
xpb29 vddl pb pc load unit
xpb30 vddl pb pc load unit
xpb31 vddl pb pc load unit
xpb32 vddl pb pc load unit
xpb33 vddl pb pc load unit
xpb34 vddl pb pc load unit
xpb35 vddl pb pc load unit
xpb36 vddl pb pc load unit
xpb37 vddl pb pc load unit
xpb38 vddl pb pc load unit
xpb39 vddl pb pc load unit
xpb40 vddl pb pc load unit

.control
set num_threads=1
save v(xbias.rtop) v(xbias.rtop_break)

* sweep the opened loop
echo "bias_loop: ac"
ac dec 40 100 1g
let loop = -v(xbias.rtop)/v(xbias.rtop_break)
let mag = db(loop)
let phase = 180/pi*cph(loop)

* read gain, crossover and margin
meas ac dc_gain_db find mag at=100
meas ac f_unity when mag=0
meas ac phase_unity find phase when mag=0
let pm = 180 + phase_unity
let fu = f_unity/1e6
echo "loop gain at 100 Hz = $&dc_gain_db dB"
echo "unity-gain frequency = $&fu MHz"
echo "phase margin = $&pm deg"
.endc
.end
