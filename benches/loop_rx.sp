cccii_loop X resistance and X current, corner {{ corner }}
* ---------------------------------------------------------------------------
* loop_rx.sp   translinear loop X resistance and X current
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ models --

.lib {{ models }} {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.options seed=1

* -------------------------------------------------------------- conditions --

.param vdd  = {{ vdd }}
.param vref = {{ vref }}
.param iss  = {{ iss }}
.param dvx  = {{ dvx }}

.csparam iss  = {iss}
.csparam vref = {vref}
.csparam dvx  = {dvx}

* --------------------------------------------------------------- testbench --

VDD   vdd  0    dc {vdd}
VY    y    0    dc {vref}
VX    x    0    dc {vref} ac 1

* ideal bias source and sink
ISRC  vdd  a    dc {iss}
ISNK  b    0    dc {iss}

* X drains into diodes of the Z mirror input size, through ammeters, so that
* M2 and M6 see the drain levels that the Z mirrors give them
VZT   ztd  zt   dc 0
XDZT  ztd  ztd  vdd  vdd  {{ top.model }} w={{ top.w }}u l={{ top.l }}u ng={{ top.ng }}
VZB   zb   zbd  dc 0
XDZB  zbd  zbd  0    0    {{ bottom.model }} w={{ bottom.w }}u l={{ bottom.l }}u ng={{ bottom.ng }}

XDUT  vdd 0 y x a b zt zb cccii_loop

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7

* operating point at VX = VY
op
let ix_ua     = i(vzt) * 1e6
let ix_ratio  = i(vzt) / iss
let ix_net_na = -i(vx) * 1e9
let va        = v(a)
let vb        = v(b)
let zt_level  = v(zt)
let zb_level  = v(zb)

print ix_ua
print ix_ratio
print ix_net_na
print va
print vb
print zt_level
print zb_level

* X resistance from a symmetric step, taken as the secant of two points
let vlow  = vref - dvx
let vhigh = vref + dvx
let vstep = 2 * dvx
dc vx $&vlow $&vhigh $&vstep
let ix_out  = -i(vx)
let rx_kohm = (v(x)[1] - v(x)[0]) / (ix_out[1] - ix_out[0]) / 1e3

print rx_kohm

* the same from the X port's impedance at 1 Hz, a second simulation
ac lin 1 1 1
let rx_ac_kohm = real(-1 / i(vx)) / 1e3
print rx_ac_kohm
.endc

.end
