reference block bench: Iref, ISS at codes 0, 8 and 15, RB drop and diode node
* ---------------------------------------------------------------------------
* reference.sp   bias_gen alone with copies of the conveyors' ISS devices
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
VC0   c0   0    dc {3.3 * bit0}
VC1   c1   0    dc {3.3 * bit1}
VC2   c2   0    dc {3.3 * bit2}
VC3   c3   0    dc {3.3 * bit3}

XDUT  vdd 0 ref 0 c0 c1 c2 c3 nb pb bias_gen

* one ISS sink and one ISS source of the conveyor's size, their drains held
* through ammeters at the loop's B and A levels in the amplifier at tt on the
* schematic (0.3957 V and VDD - 0.6573 V, signoff sim of a probe deck on the
* schematic with the distribution's cascode MNC). The input bias current is
* the source's current less the sink's, a few nA on 1.6 uA, and a few mV of
* drain level are worth about 0.5 nA of it, so make blocks' hand form takes
* the source less the sink at these levels.
VSNK  bs   0    dc 0.396
XSNK  bs   nb   0    0    sg13_hv_nmos w=30u l=4u ng=6
VSRC  vdd  as   dc 0.657
XSRC  as   pb   vdd  vdd  sg13_hv_pmos w=10u l=4u ng=2

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7

if code < 0 | code > 15
  echo "reference: the bench parameter code = $&code lies outside 0 to 15"
  quit 1
end

* REF feeds the diode branch and the RB branch, each at Iref
alterparam code = 0
reset
op
let iss_0_ua = -i(vsnk) * 1e6
print iss_0_ua

alterparam code = 15
reset
op
let iss_15_ua = -i(vsnk) * 1e6
print iss_15_ua

alterparam code = 8
reset
op
let iss_8_ua        = -i(vsnk) * 1e6
let iss_source_8_ua = -i(vsrc) * 1e6
let iref_ua         = -i(vref) / 2 * 1e6
let rb_drop_mv      = (v(ref) - v(xdut.sb)) * 1e3
let diode_v         = v(xdut.pg)
print iss_8_ua
print iss_source_8_ua
print iref_ua
print rb_drop_mv
print diode_v
.endc

.end
