reference study: start-up device current and the toy run's reference
* ---------------------------------------------------------------------------
* reference_probe.sp   bias_gen device currents beside the toy reference
* ---------------------------------------------------------------------------

* Device probes work only on the schematic, so this deck runs with signoff
* sim --schematic and holds no row. Beside bias_gen it builds the reference
* of the toy run (pmos 20/2 um, K = 8, RB 0.6/5 um, each pmos well on its
* own source), and the same with both wells at REF, as bias_gen has them.

.param vref = 1.65

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VC    c    0    dc 0

XDUT  vdd 0 ref 0 0 0 0 c nb pb bias_gen

* toy reference
VTOY  reft 0    dc {vref}
XTP1  pgt  pgt  reft reft sg13_hv_pmos w=20u l=2u ng=1
XTP2  ngt  pgt  sbt  sbt  sg13_hv_pmos w=160u l=2u ng=1
XTRB  reft vdd  sbt  0    sg13_hv_nmos w=0.6u l=5u ng=1
XTN2  ngt  ngt  0    0    sg13_hv_nmos w=5u l=4u ng=1
XTN1  pgt  ngt  0    0    sg13_hv_nmos w=5u l=4u ng=1
XTS   vdd  pgt  ngt  0    sg13_hv_nmos w=0.3u l=10u ng=1

* toy reference with both wells at REF
VWELL refw 0    dc {vref}
XWP1  pgw  pgw  refw refw sg13_hv_pmos w=20u l=2u ng=1
XWP2  ngw  pgw  sbw  refw sg13_hv_pmos w=160u l=2u ng=1
XWRB  refw vdd  sbw  0    sg13_hv_nmos w=0.6u l=5u ng=1
XWN2  ngw  ngw  0    0    sg13_hv_nmos w=5u l=4u ng=1
XWN1  pgw  ngw  0    0    sg13_hv_nmos w=5u l=4u ng=1
XWS   vdd  pgw  ngw  0    sg13_hv_nmos w=0.3u l=10u ng=1

.control
set num_threads=1
set numdgt=7
op

* start-up device against Iref, and its gate drive
let iref_ua    = -i(vref) / 2 * 1e6
let startup_na = @n.xdut.xms.nsg13_hv_nmos[ids] * 1e9
let startup_vgs = v(xdut.pg) - v(xdut.ng)
let toy_iref_ua = -i(vtoy) / 2 * 1e6
let toy_rb_drop_mv = (v(reft) - v(sbt)) * 1e3
let toy_well_iref_ua = -i(vwell) / 2 * 1e6
print iref_ua
print startup_na
print startup_vgs
print toy_iref_ua
print toy_rb_drop_mv
print toy_well_iref_ua
.endc

.end
