* out alone: the fold's transresistance
.include drive.spice

* full scale of I(DP) - I(DN) is I_EE m_x m_y, doc/design.md
.param mx=0.8333 my=0.5952
.param iee='-i_xcore_tail' fs='iee*mx*my'
.param idp=i_xcore_dp idn=i_xcore_dn
.csparam fs=fs
.csparam idp=idp
.csparam idn=idn

* bias pins at the whole multiplier's levels
VDD vdd 0 {vdd}
VPB pb 0 {v_pb}
VPC pc 0 {v_pc}
VNC nc 0 {v_nc}

* quad drains: the core's currents, and a step of I(DP) - I(DN) from -FS/2 to +FS/2 at 2 us
IDP dp 0 {idp}
IDN dn 0 {idn}
ISTEP dp dn PULSE({-fs/4} {fs/4} 2u 10n 10n 10u 20u)

* comparator-side load
CLP outp 0 2p
CLN outn 0 2p

XOUT vdd 0 pb pc nc dp dn outp outn out

* R_L at the corner: six R_U of the kit, held at the output's level
VRL rl 0 {v_outp}
XRL1 rl r1 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
XRL2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
XRL3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
XRL4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
XRL5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
XRL6 r5 0 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

.control
set num_threads=1
tran 2n 6u
let rref = -v(rl)[0]/i(vrl)[0]
let vd = v(outp) - v(outn)
meas tran plow avg v(outp) from=1.5u to=1.9u
meas tran phigh avg v(outp) from=5.6u to=6u
meas tran nlow avg v(outn) from=1.5u to=1.9u
meas tran nhigh avg v(outn) from=5.6u to=6u

* Each side should give V(OUT) = k R_L I(D) with k = 1. The row takes the side farther from it, so
* that a fault on one side is not halved by the other.
let gain_p = ((phigh - plow)/(fs/2)/rref - 1)*100
let gain_n = ((nlow - nhigh)/(fs/2)/rref - 1)*100
let fold_gain_error_pct = gain_p
if abs(gain_n) > abs(gain_p)
  let fold_gain_error_pct = gain_n
end
let fold_gain_p_pct = gain_p
let fold_gain_n_pct = gain_n

* differential gain, offset midway between the two levels, settling to 1% of the step
let step = (phigh - nhigh) - (plow - nlow)
let fold_diff_gain_error_pct = (step/fs/rref - 1)*100
let fold_offset_mv = ((phigh - nhigh) + (plow - nlow))/2*1e3
let band = abs(vd - (phigh - nhigh)) - 0.01*abs(step)
meas tran tlast when band=0 cross=last
let fold_settle_ns = (tlast - 2u)*1e9

let fold_rl_kohm = rref/1e3
let fold_cm_v = (plow + nlow + phigh + nhigh)/4
let drive_idp_ua = idp*1e6
let drive_idn_ua = idn*1e6
let drive_fs_ua = fs*1e6
print fold_gain_error_pct fold_gain_p_pct fold_gain_n_pct fold_diff_gain_error_pct
print fold_offset_mv fold_settle_ns fold_rl_kohm fold_cm_v
print drive_idp_ua drive_idn_ua drive_fs_ua
.endc
.end
