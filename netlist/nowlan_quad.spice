* nowlan_quad top level

.subckt nowlan_quad VDD VSS VREF EN XP XN YP YN OUTP OUTN

* bias
xbias VDD VSS VREF EN PB PC NC bias

* transconductors
xgmx VDD VSS PB PC XP XN AX BX gm
xgmy VDD VSS PB PC YP YN AY BY gm

* predistortion, lower pair and quad
xcore VDD AX BX SX AY BY SY TAIL DP DN S1 S2 core

* diode levels and tail
xlevels VDD VSS PB PC SX SY TAIL EN AX BX AY BY levels

* folded output
xout VDD VSS PB PC NC DP DN OUTP OUTN out

* estimated wiring, 20 fF between blocks
cw_pb PB VSS 20f
cw_pc PC VSS 20f
cw_nc NC VSS 20f
cw_vref VREF VSS 20f
cw_en EN VSS 20f
cw_xp XP VSS 20f
cw_xn XN VSS 20f
cw_yp YP VSS 20f
cw_yn YN VSS 20f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f

* estimated wiring, 100 fF on core nets until the core is drawn
cw_ax AX VSS 100f
cw_bx BX VSS 100f
cw_ay AY VSS 100f
cw_by BY VSS 100f
cw_sx SX VSS 100f
cw_sy SY VSS 100f
cw_tail TAIL VSS 100f
cw_dp DP VSS 100f
cw_dn DN VSS 100f
cw_s1 S1 VSS 100f
cw_s2 S2 VSS 100f

* estimated p-well to deep n-well junctions of the core until it is drawn
* (the kit's pw2dn diode model pulls its anode to ground in ngspice, so plain capacitors stand in)
cj_sx SX VDD 12.5p
cj_sy SY VDD 3p
cj_tail TAIL VDD 3p
cj_s1 S1 VDD 6.1p
cj_s2 S2 VDD 6.1p

.ends nowlan_quad
