* core alone: the product of stand-in currents, on the extracted core
*
* I_O (1 +- x) feeds the X diode pair and I_O (1 +- y) the Y diode pair, I_EE sinks from TAIL, the
* diode pairs' sources sit at their levels' voltages and the quad drains are held at 1.6 V. The
* ideal core gives I(DP) - I(DN) = I_EE x y. Full scale is x = y = 8/9.6 (the weak diode keeps
* 1.6 uA, as in the multiplier), where I_EE x y is 13.3 uA.
*
* Printed:
*   product_error_pct  worst |I(DP) - I(DN) - I_EE x y| over x and y, in % of full scale
*   product_gain_pct   best-fit slope of I(DP) - I(DN) against I_EE x y, less one, in %
*   product_offset_pct I(DP) - I(DN) at x = y = 0, in % of full scale

.param io=9.6u iee=19.2u
.csparam io=io
.csparam iee=iee

VDD vdd 0 {vdd}
VSX sx 0 0.65
VSY sy 0 0.35
VIX ix 0 0
VIY iy 0 0
BAX vdd ax I=io+v(ix)*1e-6
BBX vdd bx I=io-v(ix)*1e-6
BAY vdd ay I=io+v(iy)*1e-6
BBY vdd by I=io-v(iy)*1e-6
ITAIL tail 0 {iee}
VDP dp 0 1.6
VDN dn 0 1.6

XCORE vdd ax bx sx ay by sy tail dp dn s1 s2 core

.control
set num_threads=1
save i(vdp) i(vdn) v(ix)
let fs = iee*(8/9.6)*(8/9.6)
let worst = 0
let sxy = 0
let syy = 0
foreach iy -8 -4 0 4 8
  alter viy dc=$iy
  dc vix -8 8 1
  let x = v(ix)*1e-6/io
  let y = $iy*1e-6/io
  let dout = i(vdn) - i(vdp)
  let ideal = iee*x*y
  let err = abs(dout - ideal)
  if vecmax(err) > worst
    let worst = vecmax(err)
  end
  let sxy = sxy + mean(dout*ideal)
  let syy = syy + mean(ideal*ideal)
end
alter viy dc=0
op
let product_offset_pct = (i(vdn) - i(vdp))/fs*100
let product_error_pct = worst/fs*100
let product_gain_pct = (sxy/syy - 1)*100
print product_error_pct product_gain_pct product_offset_pct
.endc
.end
