startup study: the rails that the DAC's current charges at code 0
* ---------------------------------------------------------------------------
* startup_probe.sp   operating point at code 0 with PD = 0, schematic only
* ---------------------------------------------------------------------------

* The testbench is that of startup.sp at its final state. Device probes work
* only on the schematic, so this deck runs with signoff sim --schematic and
* holds no row. potwell/analysis/power_report.py takes the slowest node's
* charge over its charging current as the hand estimate of the start-up time.

.param vref = 1.65

VDD   vdd  0    dc {vdd}
VREF  ref  0    dc {vref}
VVC   vc   0    dc {vdd}
VIP   inp  ref  dc 5m
VIN   inn  ref  dc -5m
CLP   outp 0    1p
CLN   outn 0    1p

XDUT  vdd 0 inp inn outp outn ref vc 0 0 0 0 0 ccia

.control
set num_threads=1
set numdgt=7
op
* NB, the sinks' gate rail, charged from VSS by the DAC's unit current into
* MND; PB, the sources' gate rail, pulled from VDD by MNP's copy of it
let nb_v    = v(xdut.nb)
let pb_v    = v(xdut.pb)
let ilsb_ua = @n.xdut.xb.xmnd.nsg13_hv_nmos[ids] * 1e6
let ipb_ua  = @n.xdut.xb.xmpp.nsg13_hv_pmos[ids] * 1e6
print nb_v
print pb_v
print ilsb_ua
print ipb_ua
.endc

.end
