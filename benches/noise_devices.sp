amplifier noise study: each device's noise at 1 kHz, the conveyors' currents and the triode pair's resistance
* ---------------------------------------------------------------------------
* noise_devices.sp   the noise bench's testbench with device probes
* ---------------------------------------------------------------------------

* The testbench is that of noise.sp. Device probes work only on the
* schematic, so this deck runs with signoff sim --schematic and holds no
* row. potwell/analysis/noise_report.py groups the devices' noise by matched
* group, sums the hand forms from the printed currents, and holds the
* triode pair's thermal noise to 4kT/R of its resistance.

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

.csparam code = {code}

* gain code bits at 3.3 V levels
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}

* drive: the differential source first, then a probe current into OUTP
.param aid    = 1
.param iprobe = 0

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VID   id   0    dc 0 ac {aid}
EIP   inp  ref  id   0    0.5
EIN   inn  ref  id   0    -0.5

* a current from REF into OUTP, where the triode device MP returns its noise
IPR   ref  outp dc 0 ac {iprobe}

CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc 0 c0 c1 c2 c3 ccia

* ----------------------------------------------------------------- control --

* Direct iteration failed at every operating point of the extracted
* amplifier at tt, and its attempt cost as much as the gmin stepping that
* followed, so each operating point starts with gmin stepping.
.option noopiter

.control
set num_threads=1
set numdgt=7

* Every device's output noise at 1 kHz in V/rtHz, with its parts (flicker,
* channel thermal idid and more). One frequency gives one plot, whose
* vectors, the gain among them, print as name = value.
noise v(outp, outn) vid lin 1 1k 1k 1
let gain_lin = onoise_spectrum / inoise_spectrum
print all

* the operating point at mid code: drain current and gm of each device of
* the first conveyor, which the second mirrors at rest, and the triode
* device's drain-source conductance
op
let xc1_m1_id    = @n.xdut.xc1.xm1.nsg13_hv_nmos[ids]
let xc1_m1_gm    = @n.xdut.xc1.xm1.nsg13_hv_nmos[gm]
let xc1_m2_id    = @n.xdut.xc1.xm2.nsg13_hv_nmos[ids]
let xc1_m2_gm    = @n.xdut.xc1.xm2.nsg13_hv_nmos[gm]
let xc1_m5_id    = @n.xdut.xc1.xm5.nsg13_hv_pmos[ids]
let xc1_m5_gm    = @n.xdut.xc1.xm5.nsg13_hv_pmos[gm]
let xc1_m6_id    = @n.xdut.xc1.xm6.nsg13_hv_pmos[ids]
let xc1_m6_gm    = @n.xdut.xc1.xm6.nsg13_hv_pmos[gm]
let xc1_mzt1_id  = @n.xdut.xc1.xmzt1.nsg13_hv_pmos[ids]
let xc1_mzt1_gm  = @n.xdut.xc1.xmzt1.nsg13_hv_pmos[gm]
let xc1_mzt2_id  = @n.xdut.xc1.xmzt2.nsg13_hv_pmos[ids]
let xc1_mzt2_gm  = @n.xdut.xc1.xmzt2.nsg13_hv_pmos[gm]
let xc1_mzb1_id  = @n.xdut.xc1.xmzb1.nsg13_hv_nmos[ids]
let xc1_mzb1_gm  = @n.xdut.xc1.xmzb1.nsg13_hv_nmos[gm]
let xc1_mzb2_id  = @n.xdut.xc1.xmzb2.nsg13_hv_nmos[ids]
let xc1_mzb2_gm  = @n.xdut.xc1.xmzb2.nsg13_hv_nmos[gm]
let xc1_msrc_id  = @n.xdut.xc1.xmsrc.nsg13_hv_pmos[ids]
let xc1_msrc_gm  = @n.xdut.xc1.xmsrc.nsg13_hv_pmos[gm]
let xc1_msnk_id  = @n.xdut.xc1.xmsnk.nsg13_hv_nmos[ids]
let xc1_msnk_gm  = @n.xdut.xc1.xmsnk.nsg13_hv_nmos[gm]
let xr_mp_gds    = @n.xdut.xr.xmp.nsg13_hv_nmos[gds]
print xc1_m1_id xc1_m1_gm xc1_m2_id xc1_m2_gm xc1_m5_id xc1_m5_gm xc1_m6_id xc1_m6_gm
print xc1_mzt1_id xc1_mzt1_gm xc1_mzt2_id xc1_mzt2_gm xc1_mzb1_id xc1_mzb1_gm xc1_mzb2_id xc1_mzb2_gm
print xc1_msrc_id xc1_msrc_gm xc1_msnk_id xc1_msnk_gm xr_mp_gds

* the differential output for a unit current into OUTP at 1 kHz, the
* transimpedance that MP's noise current sees
alterparam aid = 0
alterparam iprobe = 1
reset
ac lin 1 1k 1k
let z_outp_ohm = abs(v(outp) - v(outn))
print z_outp_ohm
.endc

.end
