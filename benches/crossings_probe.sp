crossings study: RB's overdrive and the conveyor's X branch headroom
* ---------------------------------------------------------------------------
* crossings_probe.sp   device operating points of the crossings' misses
* ---------------------------------------------------------------------------

* Device probes work only on the schematic, so this deck runs with signoff
* sim --schematic and holds no row. bias_gen runs at code 15 with the
* testbench of reference.sp, one conveyor on its rails reads the X current
* at the most ISS that the reference gives, and a second conveyor on ideal
* rails at 1.8 uA is the conveyor bench's case.

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param iss  = 1.8u

.csparam iss = {iss}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VCODE c    0    dc 3.3

XDUT  vdd 0 ref 0 c c c c nb pb bias_gen

* conveyor on the reference's rails at code 15, Y, X and Z at REF
VYR   yr   0    dc {vref}
VXR   xr   0    dc {vref}
VZR   zr   0    dc {vref}
VDDR  vddr 0    dc {vdd}
XCR   vddr 0 yr xr zr pb nb cccii

* conveyor on ideal rails at ISS, as in conveyor.sp
VDDI  vddi 0    dc {vdd}
VBIAS vb   0    dc {vdd}
VYI   yi   0    dc {vref}
VXI   xi   0    dc {vref}
VZI   zi   0    dc {vref}
XPB   pbi  pbi  vb   vb   sg13_hv_pmos w=10u l=4u ng=2
IPB   pbi  0    dc {iss}
XNB   nbi  nbi  0    0    sg13_hv_nmos w=30u l=4u ng=6
INB   vb   nbi  dc {iss}
XCI   vddi 0 yi xi zi pbi nbi cccii

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7
op

* reference: RB from REF to SB with its gate at VDD
let iref_ua         = -i(vref) / 2 * 1e6
let rb_vgs          = v(vdd) - v(xdut.sb)
let rb_vth          = @n.xdut.xmrb.nsg13_hv_nmos[vth]
let rb_overdrive    = rb_vgs - rb_vth
let rb_drop_mv      = (v(ref) - v(xdut.sb)) * 1e3
let rb_kohm         = rb_drop_mv / iref_ua
let mp1_vsg         = v(ref) - v(xdut.pg)
let mp1_vth         = @n.xdut.xmp1.nsg13_hv_pmos[vth]
print iref_ua
print rb_vgs
print rb_vth
print rb_overdrive
print rb_drop_mv
print rb_kohm
print mp1_vsg
print mp1_vth

* conveyor at code 15: the ISS source, the X branch and its drain headroom
let iss_15_ua       = @n.xcr.xmsrc.nsg13_hv_pmos[ids] * 1e6
let ix_15_ratio     = (-i(vddr) - iss_15_ua * 1e-6) / (2 * iss_15_ua * 1e-6)
let zt_vsg_15       = v(vddr) - v(xcr.zt)
let m2_vds_15       = v(xcr.zt) - v(xr)
let m2_vdss_15      = @n.xcr.xm2.nsg13_hv_nmos[vdss]
let x_port_15_na    = -i(vxr) * 1e9
print iss_15_ua
print ix_15_ratio
print zt_vsg_15
print m2_vds_15
print m2_vdss_15
print x_port_15_na

* conveyor on ideal rails at ISS, as the conveyor bench derives IX
let ix_ratio        = (-i(vddi) - iss) / (2 * iss)
let m2_ratio        = @n.xci.xm2.nsg13_hv_nmos[ids] / @n.xci.xm1.nsg13_hv_nmos[ids]
let m6_ratio        = @n.xci.xm6.nsg13_hv_pmos[ids] / @n.xci.xm5.nsg13_hv_pmos[ids]
let zt_vsg          = v(vddi) - v(xci.zt)
let zt_vth          = @n.xci.xmzt1.nsg13_hv_pmos[vth]
let m1_vds          = v(xci.a) - v(yi)
let m2_vds          = v(xci.zt) - v(xi)
let m2_vdss         = @n.xci.xm2.nsg13_hv_nmos[vdss]
let m2_vth          = @n.xci.xm2.nsg13_hv_nmos[vth]
let m6_vsd          = v(xi) - v(xci.zb)
let x_port_na       = -i(vxi) * 1e9
print ix_ratio
print m2_ratio
print m6_ratio
print zt_vsg
print zt_vth
print m1_vds
print m2_vds
print m2_vdss
print m2_vth
print m6_vsd
print x_port_na
.endc

.end
