amplifier supply bench: current from VDD and REF at codes 0, 8 and 15, input bias
* ---------------------------------------------------------------------------
* supply.sp   operating points at three codes, inputs at REF
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

.csparam code = {code}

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

* inputs at REF through their own sources, which read the input currents
VIP   inp  ref  dc 0
VIN   inn  ref  dc 0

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
  echo "supply: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end

* Current drawn out of a source counts; a source that absorbs current counts
* zero, so current from VDD into REF is never cancelled against REF.
alterparam code = 0
reset
op
let drawn_vdd = -i(vdd)
let drawn_ref = -i(vref)
let idd_0_ua  = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6
print idd_0_ua
set idd_0 = "$&idd_0_ua"

alterparam code = 15
reset
op
let drawn_vdd = -i(vdd)
let drawn_ref = -i(vref)
let idd_15_ua = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6
print idd_15_ua
set idd_15 = "$&idd_15_ua"

alterparam code = 8
reset
op
let drawn_vdd = -i(vdd)
let drawn_ref = -i(vref)
let idd_mid_ua = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6
print idd_mid_ua

* input bias current, the larger of the two inputs' at mid code
let ib_p  = abs(i(vip))
let ib_n  = abs(i(vin))
let ib_na = (ib_p * (ib_p ge ib_n) + ib_n * (ib_n gt ib_p)) * 1e9
print ib_na

* the code that draws most; the figures of earlier plots are kept as variables
let idd_max_ua = idd_mid_ua
if $idd_0 > idd_max_ua
  let idd_max_ua = $idd_0
end
if $idd_15 > idd_max_ua
  let idd_max_ua = $idd_15
end
print idd_max_ua
.endc

.end
