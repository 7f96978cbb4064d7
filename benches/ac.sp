amplifier ac bench: differential gain and bandwidth at mid code
* ---------------------------------------------------------------------------
* ac.sp   differential drive about REF, 1 pF loads, VC at VDD
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

* triode pair's gate level; the rows hold at VC = VDD
.param vc   = {vdd}

.csparam code = {code}
.csparam vc   = {vc}
.csparam vdd  = {vdd}

* gain code bits at 3.3 V levels
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vc}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

* differential drive of 1 V about REF, common mode at REF
VIP   inp  ref  dc 0 ac 0.5
VIN   inn  ref  dc 0 ac 0.5 180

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

if code < 0 | code > 15
  echo "ac: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end
if vc < 0 | vc gt vdd + 1e-3
  echo "ac: the bench parameter vc = $&vc V lies outside 0 to VDD = $&vdd V"
  quit 1
end

* the mid code alone; every code has its own deck (ac_codes.sp)
ac dec 10 100 100meg
let gain   = abs(v(outp) - v(outn))
let gain_0 = gain[0]
let edge   = gain_0 / sqrt(2)
meas ac gain_lin find gain at = 1k
meas ac bw_hz when gain = edge fall = 1
let gain_mid_db = 20 * log10(gain_lin)
let bw_mid_khz  = bw_hz / 1e3
print gain_mid_db
print bw_mid_khz
.endc

.end
