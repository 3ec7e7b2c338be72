* core, levels and out bench
.include corner.spice
.include drive.spice
.include ../../xschem/core.spice
.include ../../xschem/levels.spice
.include ../../xschem/out.spice

* diode currents and bias of the multiplier's operating point
.param iu='(i_xcore_ax + i_xcore_bx)/2' iuy='(i_xcore_ay + i_xcore_by)/2' iee='-i_xcore_tail'
.csparam iu=iu
.csparam iuy=iuy
.csparam iee=iee

* supplies, with ammeters for levels and out
VDD vdd 0 {vdd}
VLEVELS vdd vdd_levels 0
VOUT vdd vdd_out 0

* bias of the multiplier's operating point
VPB pb 0 {v_pb}
VPC pc 0 {v_pc}
VPBZ pbz 0 {v_pbz}
VNC nc 0 {v_nc}

* gm stand-ins at the multiplier's diode currents, with 1 uA a volt of ix on X and 2 uA a volt of iy on Y
VIX ix 0 0
VIY iy 0 0 ac 1
BAX vdd ax I=iu+v(ix)*1e-6
BBX vdd bx I=iu-v(ix)*1e-6
BAY vdd ay I=iuy+v(iy)*2e-6
BBY vdd by I=iuy-v(iy)*2e-6

* cells under test
XCORE vdd ax bx sx ay by sy tail dp dn s1 s2 core
XLEVELS vdd_levels 0 pb pc sx sy tail_sink vdd_levels pre_ax pre_bx pre_ay pre_by s1 s2 pbz levels
XOUT vdd_out 0 pb pc nc dp_fold dn_fold outp outn out
VTAIL tail tail_sink 0
VDP dp_fold dp 0
VDN dn_fold dn 0
CP outp 0 2p
CN outn 0 2p

* unit resistor probe for the ideal gain
VRU ru 0 1
XRU ru 0 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1

.save v(outp) v(outn) v(dp) v(dn) v(s1) v(s2) v(tail) v(sx) v(sy) v(ix)
+ v(xout.fp) v(xout.fn) v(xout.hp) v(xout.hn) i(vlevels) i(vout) i(vru) i(vtail) i(vdp) i(vdn)

.control
set num_threads=1

* measure the idle point
echo "core_tb: operating point at zero input"
op
let ru = -1/i(vru)
let rload = 6*ru
let ilevels = i(vlevels)
let iout = i(vout)
print ru rload v(sx) v(sy) v(tail) v(dp) v(xout.fp) v(outp) v(outn)
echo "tail sink error against the multiplier's I_EE (%), quad drain currents (uA):"
print (i(vtail)/iee - 1)*100 i(vdp)*1e6 i(vdn)*1e6
echo "supply current, levels and out (uA):"
print ilevels*1e6 iout*1e6 (ilevels+iout)*1e6

* keep the scale as variables because vectors stay in the op plot
set rloadvalue = $&rload
set ieevalue = $&iee

* sweep iX at each iY
set quadmin = 10
set lowermin = 10
set tailmin = 10
set tailmax = -10
set outmin = 10
set outmax = -10
set signok = 1
foreach iy -8 -4 0 4 8
  alter viy dc=$iy
  dc vix -8 8 0.5
  let x = v(ix)*1e-6/iu
  let y = $iy*2e-6/iuy
  let diff = v(outp) - v(outn)
  let ideal = $rloadvalue*$ieevalue*x*y
  let quad = v(dp) - v(s1)
  let quad2 = v(dn) - v(s1)
  let quad3 = v(dp) - v(s2)
  let quad4 = v(dn) - v(s2)
  let lower = v(s1) - v(tail)
  let lower2 = v(s2) - v(tail)
  let qlow = vecmin(quad)
  if vecmin(quad2) < qlow
    let qlow = vecmin(quad2)
  end
  if vecmin(quad3) < qlow
    let qlow = vecmin(quad3)
  end
  if vecmin(quad4) < qlow
    let qlow = vecmin(quad4)
  end
  let llow = vecmin(lower)
  if vecmin(lower2) < llow
    let llow = vecmin(lower2)
  end
  let tlow = vecmin(v(tail))
  let thigh = vecmax(v(tail))
  let olow = vecmin(v(outp))
  if vecmin(v(outn)) < olow
    let olow = vecmin(v(outn))
  end
  let ohigh = vecmax(v(outp))
  if vecmax(v(outn)) > ohigh
    let ohigh = vecmax(v(outn))
  end
  if qlow < $quadmin
    set quadmin = "$&qlow"
  end
  if llow < $lowermin
    set lowermin = "$&llow"
  end
  if tlow < $tailmin
    set tailmin = "$&tlow"
  end
  if thigh > $tailmax
    set tailmax = "$&thigh"
  end
  if olow < $outmin
    set outmin = "$&olow"
  end
  if ohigh > $outmax
    set outmax = "$&ohigh"
  end
  let last = length(diff) - 1
  let cmlow = (v(outp)[0] + v(outn)[0])/2
  let cmhigh = (v(outp)[last] + v(outn)[last])/2
  if $iy = 0
    let feed = vecmax(abs(diff))*1e3
    echo "iY = 0 uA: worst feedthrough (mV), quad VDS min, lower VDS min:"
    print feed qlow llow
  else
    let count = length(diff)
    let idealmean = mean(ideal)
    let diffmean = mean(diff)
    let gain = mean((ideal-idealmean)*(diff-diffmean))/mean((ideal-idealmean)^2)
    let offset = diffmean - gain*idealmean
    let gainerror = (gain - 1)*100
    let nonlinearity = vecmax(abs(diff - gain*ideal - offset))*100
    let fullscale = diff[last]
    let idealscale = ideal[last]
    echo "iY = $iy uA: out and ideal at iX = +8 uA (V), gain error (%), nonlinearity (% of 1 V), offset (mV)"
    print fullscale idealscale gainerror nonlinearity offset*1e3
    echo "iY = $iy uA: quad VDS min, lower VDS min, common mode at iX = -8 and +8 uA"
    print qlow llow cmlow cmhigh
    let product = fullscale*y
    if product < 0
      set signok = 0
    end
  end
end
echo "all sweeps: quad VDS min, lower VDS min, tail sink VDS min and max, output min and max"
echo "$quadmin $lowermin $tailmin $tailmax $outmin $outmax"
if $signok = 1
  echo "sign: PASS (output rises with iX*iY)"
else
  echo "sign: FAIL (output falls with iX*iY)"
end

* find the bandwidth from iY at iX = +8 uA
alter vix dc=8
foreach iy 0 4 -4 8 -8
  alter viy dc=$iy
  ac dec 40 1k 100Meg
  let h = mag(v(outp) - v(outn))
  let hlim = h[0]/sqrt(2)
  let k = 0
  let n = length(h)
  while k < n
    if h[k] < hlim
      break
    end
    let k = k + 1
  end
  let f = real(frequency)
  let lowgain = h[0]*1e3
  if k < n
    let fraction = (db(h[k-1]) - db(hlim))/(db(h[k-1]) - db(h[k]))
    let bandwidth = 10^(log10(f[k-1]) + fraction*(log10(f[k]) - log10(f[k-1])))
    echo "iX = +8 uA, iY = $iy uA: transresistance (kohm) and -3 dB bandwidth (kHz)"
    print lowgain bandwidth/1e3
  else
    echo "iX = +8 uA, iY = $iy uA: no -3 dB point below 100 MHz"
  end
end

* check the fold at the low supply
alter vix dc=8
alter viy dc=8
alter vdd dc=4.5
op
echo "VDD = 4.5 V, iX = iY = +8 uA: output cascode VSD (P and N), quad drain cascode VDS (P and N)"
print v(xout.hp)-v(outp) v(xout.hn)-v(outn) v(xout.fp)-v(dp) v(xout.fn)-v(dn)
.endc
.end
