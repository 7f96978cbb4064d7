amplifier startup bench: PD released from the powered-down state at codes 0, 8 and 15
* ---------------------------------------------------------------------------
* startup.sp   transient from the PD = 1 operating point, 10 mV differential
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 8

* PD level in volts before the release; power-down is PD at VDD
.param vpd = {vdd}

* PD's level from t = 0 until the release at 1 us; 0 gives the final state
.param vstart = {vpd}

.csparam code = {code}
.csparam vpd  = {vpd}
.csparam vdd  = {vdd}

* gain code bits at 3.3 V levels
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VPD   pd   0    pwl(0 {vstart} 1u {vstart} 1.01u 0)
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

* a fixed 10 mV differential input about REF; a zero output has no 1% band
VIP   inp  ref  dc 5m
VIN   inn  ref  dc -5m

CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc pd c0 c1 c2 c3 ccia

* ----------------------------------------------------------------- control --

* The powered-down start holds some nodes by leakage alone; 1e15 Ohm from
* every node to ground and up to 1000 direct iterations let its operating
* point converge without ngspice's transient fallback, which it took at
* ss_cold and ff_cold, as in the shutdown bench.
.option rshunt=1e15 itl1=1000
.option method=gear

.control
set num_threads=1
set numdgt=7

if code < 0 | code > 15
  echo "startup: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end
if abs(vpd - vdd) gt 1e-3
  echo "startup: the bench parameter vpd = $&vpd V is not VDD = $&vdd V; power-down is PD at VDD"
  quit 1
end

* For each code: the final value is the operating point with PD = 0; the
* transient starts from the PD = 1 operating point, releases PD at 1 us and
* stops at a fixed 120 us with steps of at most 1 us. Gear integration holds
* the settled tail at that step, where the trapezoidal rule rings on the
* extracted netlist and reads a late exit from the band. The settling time is
* the last time the differential output lies outside 1% of its final value,
* less the release; a run that never enters the band reads 119 us, the time
* simulated after the release.
foreach step 0 8 15
  alterparam code = $step
  alterparam vstart = 0
  reset
  op
  let final = v(outp) - v(outn)
  set final_v = "$&final"

  alterparam vstart = $&vpd
  reset
  tran 0.1u 120u 0 1u
  let vd      = v(outp) - v(outn)
  let outside = abs(vd - $final_v) gt 0.01 * abs($final_v)
  let t_last  = vecmax(time * outside)
  let t_now   = (t_last - 1u) * 1e6
  let t_settle_us_code$step = t_now
  print t_settle_us_code$step
  set t_code$step = "$&t_now"
  let e_now   = abs(vd[length(vd) - 1] - $final_v) / abs($final_v) * 100
  set e_code$step = "$&e_now"
  let m_now   = abs(vd[length(vd) - 1] - $final_v) * 1e3
  set m_code$step = "$&m_now"
end

* the error at the end of the run in % of the final value, the largest of
* the three codes; a run that never settles reads its distance from the band
let error_end_pct = $e_code0
if $e_code8 > error_end_pct
  let error_end_pct = $e_code8
end
if $e_code15 > error_end_pct
  let error_end_pct = $e_code15
end
print error_end_pct

* the same distance in mV, the largest of the three codes; a run that never
* starts reads 100% at every sample, but its distance in mV is the final
* value, which mismatch moves from sample to sample
let error_end_mv = $m_code0
if $m_code8 > error_end_mv
  let error_end_mv = $m_code8
end
if $m_code15 > error_end_mv
  let error_end_mv = $m_code15
end
print error_end_mv

* the longest of the three codes
let t_settle_us = $t_code0
if $t_code8 > t_settle_us
  let t_settle_us = $t_code8
end
if $t_code15 > t_settle_us
  let t_settle_us = $t_code15
end
print t_settle_us
.endc

.end
