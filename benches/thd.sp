amplifier thd bench: distortion of the differential output, 10 mVpp differential at 1 kHz, mid code
* ---------------------------------------------------------------------------
* thd.sp   transient with a lead and one whole period, fourier
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

* differential input in volts peak to peak, and its frequency
.param vpp  = 10m
.param fsig = 1k

.csparam code = {code}
.csparam fsig = {fsig}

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

* One sine VID is the differential input; two noiseless controlled sources
* put half of it on each input in opposition about REF.
VID   id   0    dc 0 sin(0 {vpp / 2} {fsig})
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

* Gear integration, as in the other transient benches of the amplifier
.option method=gear

.control
set num_threads=1
set numdgt=7

if code < 0 | code > 15
  echo "thd: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end
if abs(fsig - 1k) gt 1
  echo "thd: the bench parameter fsig = $&fsig Hz is not the 1 kHz that the step and stop are set for"
  quit 1
end

* A lead of 100 us and one whole period at a fixed largest step of 5 us,
* from the operating point. The output settles within microseconds, so
* fourier reads the last period alone, on 200 points of the linearized
* 5 us grid (10 harmonics). At tt on the schematic a step of 1 us over
* two periods moved the figure by 0.2%.
tran 5u 1.1m 0 5u
let vd = v(outp) - v(outn)
linearize vd
set fourgridsize = 200
set polydegree = 1
fourier 1k vd

* A figure that ngspice did not produce (a failed analysis, a nan or an
* infinity) stops the run with its name, so it never reads as zero; a
* missing vector reads false in a comparison, as a nan does.
let thd_pct = thd11
if thd_pct > 0 & thd_pct < 1e9
  set thd = "$&thd_pct"
else
  echo "thd: figure thd_pct was not produced"
  quit 1
end
print thd_pct

* the fundamental's amplitude in mV, which shows that the gain was in place
let out_mv = fourier11[1][1] * 1e3
if out_mv > 0 & out_mv < 3300
  print out_mv
else
  echo "thd: figure out_mv was not produced"
  quit 1
end
.endc

.end
