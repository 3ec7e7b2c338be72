# nowlan_quad gm: the Y transconductor, drawn in Magic
#
# `make layout` runs it from the project's root and it writes build/layout/gm.gds, with the .mag
# cells in build/layout/gm/. The placement is layout/transconductor.tcl, shared with gmx.

# ---- sizes: W and L in um --------------------------------------------------------------------------
set CELL gm
set OUT build/layout/gm
set UNIT {8 16}                      ;# unit source MPB
set UNIT_CASCODE {4 4}               ;# its cascode MPC
set UNIT_ROW {P N P N R P N P N}     ;# top row of the unit array; eight units a side and the sink reference
set FOLLOWER {20 8 2}                ;# finger W, L, fingers: MPFP and MPFN, W = 40
set SHUNT {30 20}                    ;# MNHP, MNCP, MNHN, MNCN
set SINK {20 20}                     ;# one of the two units of MNSP, MNSN and MNR
set LIFT {8 8}                       ;# MNL
set MIRROR {25 12}                   ;# one of the two units of each mirror device
set MIRROR_ROWS {{O M O2} {O2 M O}}
set OUTPUTS 2                        ;# output devices of each mirror
set CASCODE {25 1 6}                 ;# finger W, L, fingers: MPKP, MPLP, MPLP2 and their N twins, W = 150
set R_L 109                          ;# R_U
set R_DEG 10                         ;# R_U in R_DEG
set R_SEGMENTS 2                     ;# R_U under each mirror source
set R_ORDER {M O O2 O2 O M}
set CAP 20                           ;# CCP and CCN side

source layout/transconductor.tcl
