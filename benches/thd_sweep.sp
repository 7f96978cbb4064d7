amplifier distortion study: DC transfer of the differential input about REF at mid code
* ---------------------------------------------------------------------------
* thd_sweep.sp   DC sweep over the thd bench's peak input, written to a file
* ---------------------------------------------------------------------------

* The testbench is that of thd.sp with the sine held at DC. The sweep spans
* the thd bench's peak differential input either side of zero, and
* potwell/analysis/noise_report.py fits a fifth-order polynomial to it and
* reads HD3 from the cubic term. The tolerances are tight, because the
* cubic part of the output is about 70 uV of 50 mV.

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

* differential input in volts peak to peak, as in the thd bench
.param vpp  = 10m

.csparam code = {code}
.csparam vpp  = {vpp}

* gain code bits at 3.3 V levels
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VID   id   0    dc 0
EIP   inp  ref  id   0    0.5
EIN   inn  ref  id   0    -0.5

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
set numdgt=12
set wr_singlescale
set wr_vecnames

* 101 points from the negative to the positive peak; the file holds the
* input and the differential output in volts
let low  = -vpp / 2
let high = vpp / 2
let step = vpp / 100
dc vid $&low $&high $&step
let vd = v(outp) - v(outn)
wrdata thd_sweep.txt vd

let peak_mv = high * 1e3
let points  = length(vd)
print peak_mv
print points
.endc

.end
