amplifier cmrr study: the cmrr bench's figures beside the conveyors' small-signal parameters
* ---------------------------------------------------------------------------
* cmrr_probe.sp   device parameters of both conveyors, schematic only
* ---------------------------------------------------------------------------

* The testbench is that of cmrr.sp. Device probes work only on the
* schematic, so this deck runs with signoff sim --schematic and holds no row.
* potwell/analysis/cmrr_study.py solves each conveyor's X-to-Y voltage
* transfer K from the printed gm, gds and gmb (the reference paper, Eq. 12),
* and reads the sense of the common-mode output from the real parts.

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

.csparam code = {code}

* gain code bits at 3.3 V levels
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}

* drive: amplitude of each input and phase of INN; 1 V common mode first
.param amp   = 1
.param phase = 0

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VIP   inp  ref  dc 0 ac {amp}
VIN   inn  ref  dc 0 ac {amp} {phase}

CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc 0 c0 c1 c2 c3 ccia

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7

ac lin 1 1k 1k
let acm_lin = abs(v(outp) - v(outn))
let acm_rv  = real(v(outp) - v(outn))
print acm_lin
set acm = "$&acm_lin"
set acmre = "$&acm_rv"

alterparam amp = 0.5
alterparam phase = 180
reset
ac lin 1 1k 1k
let adm_lin = abs(v(outp) - v(outn))
let adm_re  = real(v(outp) - v(outn))
let acm_re  = $acmre
print adm_lin
print acm_re
print adm_re
let acm_read = $acm
let cmrr_1k_db = 20 * log10(adm_lin / acm_read)
print cmrr_1k_db

* the operating point at mid code; each device's gm, gds and gmb
op
let c1_msrc_gm = @n.xdut.xc1.xmsrc.nsg13_hv_pmos[gm]
print c1_msrc_gm
let c1_msrc_gds = @n.xdut.xc1.xmsrc.nsg13_hv_pmos[gds]
print c1_msrc_gds
let c1_msrc_gmb = @n.xdut.xc1.xmsrc.nsg13_hv_pmos[gmb]
print c1_msrc_gmb
let c1_msnk_gm = @n.xdut.xc1.xmsnk.nsg13_hv_nmos[gm]
print c1_msnk_gm
let c1_msnk_gds = @n.xdut.xc1.xmsnk.nsg13_hv_nmos[gds]
print c1_msnk_gds
let c1_msnk_gmb = @n.xdut.xc1.xmsnk.nsg13_hv_nmos[gmb]
print c1_msnk_gmb
let c1_m1_gm = @n.xdut.xc1.xm1.nsg13_hv_nmos[gm]
print c1_m1_gm
let c1_m1_gds = @n.xdut.xc1.xm1.nsg13_hv_nmos[gds]
print c1_m1_gds
let c1_m1_gmb = @n.xdut.xc1.xm1.nsg13_hv_nmos[gmb]
print c1_m1_gmb
let c1_m2_gm = @n.xdut.xc1.xm2.nsg13_hv_nmos[gm]
print c1_m2_gm
let c1_m2_gds = @n.xdut.xc1.xm2.nsg13_hv_nmos[gds]
print c1_m2_gds
let c1_m2_gmb = @n.xdut.xc1.xm2.nsg13_hv_nmos[gmb]
print c1_m2_gmb
let c1_m5_gm = @n.xdut.xc1.xm5.nsg13_hv_pmos[gm]
print c1_m5_gm
let c1_m5_gds = @n.xdut.xc1.xm5.nsg13_hv_pmos[gds]
print c1_m5_gds
let c1_m5_gmb = @n.xdut.xc1.xm5.nsg13_hv_pmos[gmb]
print c1_m5_gmb
let c1_m6_gm = @n.xdut.xc1.xm6.nsg13_hv_pmos[gm]
print c1_m6_gm
let c1_m6_gds = @n.xdut.xc1.xm6.nsg13_hv_pmos[gds]
print c1_m6_gds
let c1_m6_gmb = @n.xdut.xc1.xm6.nsg13_hv_pmos[gmb]
print c1_m6_gmb
let c1_mzt1_gm = @n.xdut.xc1.xmzt1.nsg13_hv_pmos[gm]
print c1_mzt1_gm
let c1_mzt1_gds = @n.xdut.xc1.xmzt1.nsg13_hv_pmos[gds]
print c1_mzt1_gds
let c1_mzt1_gmb = @n.xdut.xc1.xmzt1.nsg13_hv_pmos[gmb]
print c1_mzt1_gmb
let c1_mzb1_gm = @n.xdut.xc1.xmzb1.nsg13_hv_nmos[gm]
print c1_mzb1_gm
let c1_mzb1_gds = @n.xdut.xc1.xmzb1.nsg13_hv_nmos[gds]
print c1_mzb1_gds
let c1_mzb1_gmb = @n.xdut.xc1.xmzb1.nsg13_hv_nmos[gmb]
print c1_mzb1_gmb
let c2_msrc_gm = @n.xdut.xc2.xmsrc.nsg13_hv_pmos[gm]
print c2_msrc_gm
let c2_msrc_gds = @n.xdut.xc2.xmsrc.nsg13_hv_pmos[gds]
print c2_msrc_gds
let c2_msrc_gmb = @n.xdut.xc2.xmsrc.nsg13_hv_pmos[gmb]
print c2_msrc_gmb
let c2_msnk_gm = @n.xdut.xc2.xmsnk.nsg13_hv_nmos[gm]
print c2_msnk_gm
let c2_msnk_gds = @n.xdut.xc2.xmsnk.nsg13_hv_nmos[gds]
print c2_msnk_gds
let c2_msnk_gmb = @n.xdut.xc2.xmsnk.nsg13_hv_nmos[gmb]
print c2_msnk_gmb
let c2_m1_gm = @n.xdut.xc2.xm1.nsg13_hv_nmos[gm]
print c2_m1_gm
let c2_m1_gds = @n.xdut.xc2.xm1.nsg13_hv_nmos[gds]
print c2_m1_gds
let c2_m1_gmb = @n.xdut.xc2.xm1.nsg13_hv_nmos[gmb]
print c2_m1_gmb
let c2_m2_gm = @n.xdut.xc2.xm2.nsg13_hv_nmos[gm]
print c2_m2_gm
let c2_m2_gds = @n.xdut.xc2.xm2.nsg13_hv_nmos[gds]
print c2_m2_gds
let c2_m2_gmb = @n.xdut.xc2.xm2.nsg13_hv_nmos[gmb]
print c2_m2_gmb
let c2_m5_gm = @n.xdut.xc2.xm5.nsg13_hv_pmos[gm]
print c2_m5_gm
let c2_m5_gds = @n.xdut.xc2.xm5.nsg13_hv_pmos[gds]
print c2_m5_gds
let c2_m5_gmb = @n.xdut.xc2.xm5.nsg13_hv_pmos[gmb]
print c2_m5_gmb
let c2_m6_gm = @n.xdut.xc2.xm6.nsg13_hv_pmos[gm]
print c2_m6_gm
let c2_m6_gds = @n.xdut.xc2.xm6.nsg13_hv_pmos[gds]
print c2_m6_gds
let c2_m6_gmb = @n.xdut.xc2.xm6.nsg13_hv_pmos[gmb]
print c2_m6_gmb
let c2_mzt1_gm = @n.xdut.xc2.xmzt1.nsg13_hv_pmos[gm]
print c2_mzt1_gm
let c2_mzt1_gds = @n.xdut.xc2.xmzt1.nsg13_hv_pmos[gds]
print c2_mzt1_gds
let c2_mzt1_gmb = @n.xdut.xc2.xmzt1.nsg13_hv_pmos[gmb]
print c2_mzt1_gmb
let c2_mzb1_gm = @n.xdut.xc2.xmzb1.nsg13_hv_nmos[gm]
print c2_mzb1_gm
let c2_mzb1_gds = @n.xdut.xc2.xmzb1.nsg13_hv_nmos[gds]
print c2_mzb1_gds
let c2_mzb1_gmb = @n.xdut.xc2.xmzb1.nsg13_hv_nmos[gmb]
print c2_mzb1_gmb
.endc

.end
