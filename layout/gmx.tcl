# nowlan_quad gmx: the X transconductor, drawn in Magic
#
# `make layout` runs it from the project's root and it writes build/layout/gmx.gds, with the .mag
# cells in build/layout/gmx/. The placement is layout/transconductor.tcl, shared with gm.

# ---- sizes: W and L in um --------------------------------------------------------------------------
set CELL gmx
set OUT build/layout/gmx
set UNIT {8 16}              ;# unit source MPB
set UNIT_CASCODE {4 4}       ;# its cascode MPC
set UNIT_ROW {P N P R N P N} ;# top row of the unit array; six units a side and the sink reference
set FOLLOWER {20 8 2}        ;# finger W, L, fingers: MPFP and MPFN, W = 40
set SHUNT {30 20}            ;# MNHP, MNCP, MNHN, MNCN
set SINK {10 20}             ;# one of the two units of MNSP, MNSN and MNR
set LIFT {8 8}               ;# MNL
set MIRROR {25 12}           ;# one of the two units of each mirror device
set MIRROR_ROWS {{M O} {O M}}
set OUTPUTS 1                ;# output devices of each mirror
set CASCODE {25 1 2}         ;# finger W, L, fingers: MPKP, MPLP and their N twins, W = 50
set R_L 109                  ;# R_U
set R_DEG 10                 ;# R_U in R_DEG
set R_SEGMENTS 4             ;# R_U under each mirror source
set R_ORDER {M O O M M O O M}
set CAP 25                   ;# CCP and CCN side

source layout/transconductor.tcl
