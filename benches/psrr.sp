amplifier psrr bench: differential gain over the supply's gain to the output at 1 kHz, mid code
* ---------------------------------------------------------------------------
* psrr.sp   AC on VDD, then the differential drive, at 1 kHz and code 8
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

* drive: 1 V on VDD first, then 0.5 V on each input in opposition
.param asup = 1
.param ain  = 0

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd} ac {asup}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VIP   inp  ref  dc 0 ac {ain}
VIN   inn  ref  dc 0 ac {ain} 180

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
  echo "psrr: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end

* the differential output offset at rest, for the hand form: the supply
* moves ISS through RB, and the offset scales with ISS
op
let vos_mv = (v(outp) - v(outn)) * 1e3
print vos_mv

* the supply's gain to the differential output, per volt on VDD; VC rides
* on its own source and stays still
ac lin 1 1k 1k
let asup_lin = abs(v(outp) - v(outn))
print asup_lin
set asup_v = "$&asup_lin"

alterparam asup = 0
alterparam ain = 0.5
reset
ac lin 1 1k 1k
let adm_lin = abs(v(outp) - v(outn))
print adm_lin

* As for CMRR, a circuit without mismatch gives the differential output no
* supply signal but solver residue; the supply's gain is floored at 1e-12
* of the differential gain, so the figure reads 240 dB at most.
let asup_read  = $asup_v
let asup_floor = adm_lin * 1e-12
let asup_used  = asup_read * (asup_read ge asup_floor) + asup_floor * (asup_read lt asup_floor)
let psrr_1k_db = 20 * log10(adm_lin / asup_used)
print psrr_1k_db
.endc

.end
