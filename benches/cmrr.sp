amplifier cmrr bench: common-mode and differential gain at 1 kHz, mid code
* ---------------------------------------------------------------------------
* cmrr.sp   both inputs driven together, then in opposition, about REF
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

* Direct iteration failed at every operating point of the extracted
* amplifier at tt, and its attempt cost as much as the gmin stepping that
* followed, so each operating point starts with gmin stepping.
.option noopiter

.control
set num_threads=1
set numdgt=7

if code < 0 | code > 15
  echo "cmrr: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end

* common mode: both inputs 1 V in phase; the differential output per volt
ac lin 1 1k 1k
let acm_lin = abs(v(outp) - v(outn))
print acm_lin
set acm = "$&acm_lin"

* differential: 0.5 V on each input in opposition, 1 V between them; the
* sources are altered in place, so the circuit is not read again
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
ac lin 1 1k 1k
let adm_lin = abs(v(outp) - v(outn))
print adm_lin

* A circuit without mismatch has no common-mode output but solver residue,
* so the common-mode gain is floored at 1e-12 of the differential gain and
* the figure then reads 240 dB, the bench's ceiling.
let acm_read   = $acm
let acm_floor  = adm_lin * 1e-12
let acm_used   = acm_read * (acm_read ge acm_floor) + acm_floor * (acm_read lt acm_floor)
let cmrr_1k_db = 20 * log10(adm_lin / acm_used)
print cmrr_1k_db
.endc

.end
