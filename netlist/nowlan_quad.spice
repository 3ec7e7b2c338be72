* nowlan_quad top level

.subckt nowlan_quad VDD VSS VREF Z EN XP XN YP YN OUTP OUTN

* bias
xbias VDD VSS VREF EN PB PC NC bias

* Z to current: PBZ sets I_M of both transconductors
xzconv VDD VSS Z EN PB PC PBZ zconv

* transconductors
xgmx VDD VSS PBZ PC XP XN AX BX gmx
xgmy VDD VSS PBZ PC YP YN AY BY gm

* predistortion, lower pair and quad
xcore VDD AX BX SX AY BY SY TAIL DP DN S1 S2 core

* diode levels and tail
xlevels VDD VSS PB PC SX SY TAIL EN AX BX AY BY S1 S2 PBZ levels

* folded output
xout VDD VSS PB PC NC DP DN OUTP OUTN out

* estimated wiring, 20 fF between blocks
cw_pb PB VSS 20f
cw_pc PC VSS 20f
cw_pbz PBZ VSS 20f
cw_nc NC VSS 20f
cw_vref VREF VSS 20f
cw_z Z VSS 20f
cw_en EN VSS 20f
cw_xp XP VSS 20f
cw_xn XN VSS 20f
cw_yp YP VSS 20f
cw_yn YN VSS 20f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f

* The core is drawn (layout/core.tcl) and every bench simulates its extraction, which carries its
* wiring and each p-well's junction to the deep n-well (VDD) as capacitors (doc/notes/core-extraction.md).

.ends nowlan_quad
