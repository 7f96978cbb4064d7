psrr study: a 10 mV step on VDD in a transient, read at the differential output
* ---------------------------------------------------------------------------
* psrr_step.sp   second simulation of the psrr bench, code 8
* ---------------------------------------------------------------------------

* The testbench is that of psrr.sp with VDD stepped by 10 mV at 1 us. The
* differential output's change, read 40 us after the step when every rail
* has settled, over the step is the supply's gain at low frequency; the
* differential gain comes from the same AC run as in psrr.sp.

.param vref = 1.65
.param code = 8
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}
.param step = 10m

VDD   vdd  0    pwl(0 {vdd} 1u {vdd} 1.01u {vdd + step}) ac 0
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VIP   inp  ref  dc 0 ac 0.5
VIN   inn  ref  dc 0 ac 0.5 180

CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc 0 c0 c1 c2 c3 ccia

.control
set num_threads=1
set numdgt=7

ac lin 1 1k 1k
let adm_lin = abs(v(outp) - v(outn))
print adm_lin
set adm_v = "$&adm_lin"

tran 0.1u 41u 0 0.1u
let vd = v(outp) - v(outn)
meas tran vd_before find vd at = 0.9u
meas tran vd_after  find vd at = 41u
let asup_step  = abs(vd_after - vd_before) / 10m
let psrr_step_db = 20 * log10($adm_v / asup_step)
print asup_step
print psrr_step_db
.endc

.end
