amplifier noise bench: input-referred noise density and integrated noise at mid code
* ---------------------------------------------------------------------------
* noise.sp   one differential source about REF, output OUTP - OUTN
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

* One source VID is the differential input. Two noiseless controlled
* sources put half of it on each input in opposition about REF, so the
* input-referred noise is that of INP - INN.
VID   id   0    dc 0 ac 1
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
set numdgt=7

if code < 0 | code > 15
  echo "noise: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end

* Each figure is checked where it is made. A figure that ngspice did not
* produce (a failed measure, a nan or an infinity) stops the run with its
* name, so it never reads as zero; a missing vector reads false in a
* comparison, as a nan does.
set produced = 1

* input noise integrated from 0.5 Hz to 150 Hz and from 0.5 Hz to 10 kHz;
* ngspice integrates the density between points as a power law
noise v(outp, outn) vid dec 10 0.5 150
let vn_rms_150_uv = inoise_total * 1e6
if vn_rms_150_uv > 0 & vn_rms_150_uv < 1e9
  set rms_150 = "$&vn_rms_150_uv"
else
  echo "noise: figure vn_rms_150_uv was not produced"
  set produced = 0
end

noise v(outp, outn) vid dec 10 0.5 10k
let vn_rms_10k_uv = inoise_total * 1e6
if vn_rms_10k_uv > 0 & vn_rms_10k_uv < 1e9
  set rms_10k = "$&vn_rms_10k_uv"
else
  echo "noise: figure vn_rms_10k_uv was not produced"
  set produced = 0
end

* the density at exactly 1 kHz and 10 kHz, from the spectrum's plot
noise v(outp, outn) vid lin 2 1k 10k
setplot previous
let vn_1k_nv  = inoise_spectrum[0] * 1e9
let vn_10k_nv = inoise_spectrum[1] * 1e9
if vn_1k_nv > 0 & vn_1k_nv < 1e9
  set density_1k = "$&vn_1k_nv"
else
  echo "noise: figure vn_1k_nv was not produced"
  set produced = 0
end
if vn_10k_nv > 0 & vn_10k_nv < 1e9
  set density_10k = "$&vn_10k_nv"
else
  echo "noise: figure vn_10k_nv was not produced"
  set produced = 0
end

if $produced = 0
  quit 1
end

let vn_1k_nv      = $density_1k
let vn_10k_nv     = $density_10k
let vn_rms_150_uv = $rms_150
let vn_rms_10k_uv = $rms_10k
print vn_1k_nv
print vn_10k_nv
print vn_rms_150_uv
print vn_rms_10k_uv
.endc

.end
