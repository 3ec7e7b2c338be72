* gmx alone: modulation at full scale, on the extracted X transconductor
*
* The drive comes from an operating point of the whole multiplier at the same corner (drive.spice,
* written by measure.drive). The unit sources take PBZ on the PB pin and PC as in the multiplier,
* and the outputs are held at the X diodes' levels AX and BX. The inputs swing +-1 V differential
* about 1.5 V, each pin through 10 kohm, as in the harness.
*
* Printed:
*   modulation   m = (I(IOP) - I(ION)) / (I(IOP) + I(ION)) at Vin = +FS, then -m at Vin = -FS;
*                the design's m_x is 1 V / (R_DEG I_M) = 0.833
*   offset_pct   m at Vin = 0, in %
*   io_ua        (I(IOP) + I(ION)) / 2 at Vin = 0, in uA
*   drive_io_ua  the same current in the whole multiplier's operating point, in uA
.include drive.spice

.param drive_io='-(i_xgmx_iop + i_xgmx_ion)/2'
.csparam drive_io=drive_io

VDD vdd 0 {vdd}
VPB pb 0 {v_pbz}
VPC pc 0 {v_pc}
VOP iop 0 {v_ax}
VON ion 0 {v_bx}

VD vd 0 0
VCM cm 0 1.5
EP inps cm vd 0 0.5
EN inns cm vd 0 -0.5
RP inps inp 10k
RN inns inn 10k

XDUT vdd 0 pb pc inp inn iop ion gmx

.control
set num_threads=1
echo "gmx bench: Vin = -1, 0, +1 V"
dc vd -1 1 1
let iop = i(vop)
let ion = i(von)
let m = (iop - ion)/(iop + ion)
let modulation = m[2]
print modulation
let modulation = -m[0]
print modulation
let offset_pct = m[1]*100
let io_ua = (iop[1] + ion[1])/2*1e6
let drive_io_ua = drive_io*1e6
print offset_pct io_ua drive_io_ua
.endc
.end
