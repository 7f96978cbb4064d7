amplifier shutdown bench: current from VDD and REF with PD set, codes 0 and 15
* ---------------------------------------------------------------------------
* shutdown.sp   operating points in power-down, inputs at REF
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param code = 0

* PD level in volts; power-down is PD at VDD
.param vpd = {vdd}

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
VPD   pd   0    dc {vpd}
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

VIP   inp  ref  dc 0
VIN   inn  ref  dc 0

XDUT  vdd 0 inp inn outp outn ref vc pd c0 c1 c2 c3 ccia

* ----------------------------------------------------------------- control --

* The powered-down amplifier holds some nodes by leakage alone, and its
* operating point fell back to ngspice's transient, which read 0.38 uA to
* 15 uA of leakage at ss_cold, ss_hot or sf. 1e15 Ohm from every node to
* ground and up to 1000 direct iterations let it converge at every corner;
* at ss_cold that reads 6.0 pA, against 1.8 pA in a run where direct
* iteration converged without the shunts.
.option rshunt=1e15 itl1=1000

.control
set num_threads=1
set numdgt=7

if code < 0 | code > 15
  echo "shutdown: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end
* power-down is PD at VDD; a level between the rails tests nothing
if abs(vpd - vdd) gt 1e-3
  echo "shutdown: the bench parameter vpd = $&vpd V is not VDD = $&vdd V; power-down is PD at VDD"
  quit 1
end

* Current drawn out of a source counts; a source that absorbs current counts
* zero, so current from VDD into REF is never cancelled against REF.
alterparam code = 0
reset
op
let drawn_vdd = -i(vdd)
let drawn_ref = -i(vref)
let idd_pd_0_ua = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6
print idd_pd_0_ua
set idd_0 = "$&idd_pd_0_ua"

alterparam code = 15
reset
op
let drawn_vdd = -i(vdd)
let drawn_ref = -i(vref)
let idd_pd_15_ua = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6
print idd_pd_15_ua

* the larger of the two codes
let idd_pd_ua = idd_pd_15_ua
if $idd_0 > idd_pd_ua
  let idd_pd_ua = $idd_0
end
print idd_pd_ua
.endc

.end
