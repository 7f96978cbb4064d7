active resistor bench: RA of each triode device at VDS = 0, VC at VDD
* ---------------------------------------------------------------------------
* resistor.sp   active_res alone, drains stepped 5 mV either side of REF
* ---------------------------------------------------------------------------

* RA is the small-signal resistance at VDS = 0, where the pair sits in the
* amplifier: two operating points with both drains 5 mV above and below REF,
* read from the drain sources' currents alone.

.param vref = 1.65
.param dvd  = 5m
.param side  = 1

VVC   vc   0    dc {vdd}
VREF  ref  0    dc {vref}
VOP   outp 0    dc {vref + side * dvd}
VON   outn 0    dc {vref + side * dvd}

XDUT  outp outn ref vc 0 active_res

.control
set num_threads=1
set numdgt=7

op
let ip_now = i(vop)
let in_now = i(von)
set ip_high = "$&ip_now"
set in_high = "$&in_now"

alterparam side = -1
reset
op
* a source's current is taken into its + terminal, so the drain current
* is its negative
let ra_p_kohm = -2 * 5m / ($ip_high - i(vop)) / 1e3
let ra_n_kohm = -2 * 5m / ($in_high - i(von)) / 1e3
let ra_kohm   = (ra_p_kohm + ra_n_kohm) / 2
let ra_match_pct = (ra_p_kohm - ra_n_kohm) / ra_kohm * 100
print ra_p_kohm
print ra_n_kohm
print ra_kohm
print ra_match_pct
.endc

.end
