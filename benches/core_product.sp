* core alone: the product of stand-in currents, on the extracted core
*
* The drive comes from an operating point of the whole multiplier at the same corner (drive.spice,
* written by measure.drive): the diode pairs' currents, the tail sink I_EE, the standing current I_B
* out of each quad source, the source levels SX and SY and the quad drains' level. I_O (1 +- x)
* feeds the X diode pair and I_O (1 +- y) the Y diode pair. The ideal core gives
* I(DP) - I(DN) = I_EE x y, and full scale is x = m_x, y = m_y.
*
* Printed:
*   product_error_pct  worst |I(DP) - I(DN) - I_EE x y| over x and y, in % of full scale
*   product_gain_pct   best-fit slope of I(DP) - I(DN) against I_EE x y, less one, in %
*   product_offset_pct I(DP) - I(DN) at x = y = 0, in % of full scale
*   drive_*_ua         the currents that the core ran at
.include drive.spice

* modulation of each diode pair at full scale: 1 V / (R_DEG I_M), doc/design.md
.param mx=0.8333 my=0.5952
.param iox='(i_xcore_ax + i_xcore_bx)/2' ioy='(i_xcore_ay + i_xcore_by)/2'
.param iee='-i_xcore_tail' ib='-(i_xcore_s1 + i_xcore_s2)/2'
.csparam iox=iox
.csparam ioy=ioy
.csparam iee=iee
.csparam ib=ib
.csparam mx=mx
.csparam my=my

VDD vdd 0 {vdd}
VSX sx 0 {v_sx}
VSY sy 0 {v_sy}
VIX ix 0 0
VIY iy 0 0
BAX vdd ax I='iox*(1+mx*v(ix))'
BBX vdd bx I='iox*(1-mx*v(ix))'
BAY vdd ay I='ioy*(1+my*v(iy))'
BBY vdd by I='ioy*(1-my*v(iy))'
ITAIL tail 0 {iee}
IB1 s1 0 {ib}
IB2 s2 0 {ib}
VDP dp 0 {v_dp}
VDN dn 0 {v_dn}

XCORE vdd ax bx sx ay by sy tail dp dn s1 s2 core

.control
set num_threads=1
save i(vdp) i(vdn) v(ix)
let fs = iee*mx*my
let worst = 0
let sxy = 0
let syy = 0
foreach uy -1 -0.5 0 0.5 1
  alter viy dc=$uy
  dc vix -1 1 0.125
  let x = mx*v(ix)
  let y = my*$uy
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
let drive_io_x_ua = iox*1e6
let drive_io_y_ua = ioy*1e6
let drive_iee_ua = iee*1e6
let drive_ib_ua = ib*1e6
print product_error_pct product_gain_pct product_offset_pct
print drive_io_x_ua drive_io_y_ua drive_iee_ua drive_ib_ua
.endc
.end
