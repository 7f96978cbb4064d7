conveyor block bench: X current, Z over X, Rx, X offset and bandwidth
* ---------------------------------------------------------------------------
* conveyor.sp   one cccii on ideal bias rails, Z held at REF
* ---------------------------------------------------------------------------

* -------------------------------------------------------------- conditions --

.param vref = 1.65
.param iss  = 1.8u
.param dvx  = 5m

.csparam vref = {vref}
.csparam iss  = {iss}
.csparam dvx  = {dvx}

* --------------------------------------------------------------- testbench --

* The block has its own VDD source, so i(vdd) is the block's current alone;
* the bias diodes hang from a second source at the same level.
VDD   vdd  0    dc {vdd}
VBIAS vb   0    dc {vdd}

* ammeters on the ports: Y and X at REF, Z at REF where the triode pair holds it
VY    y    0    dc {vref}
VX    x    0    dc {vref} ac 1
VZ    z    0    dc {vref}

* bias rails from diodes of the distribution's size (MPP and MND of bias_gen)
XPB   pb   pb   vb   vb   sg13_hv_pmos w=10u l=4u ng=2
IPB   pb   0    dc {iss}
XNB   nb   nb   0    0    sg13_hv_nmos w=30u l=4u ng=6
INB   vb   nb   dc {iss}

XDUT  vdd 0 y x z pb nb cccii

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7

* quiescent X current from the block's VDD current, which carries the ISS
* source, the X branch through the top Z diode and its Z copy; the source
* is taken at ISS and the copy at the X branch current
op
let ix_ratio    = (-i(vdd) - iss) / (2 * iss)
let ix_port_na  = -i(vx) * 1e9
let iy_port_na  = -i(vy) * 1e9
print ix_ratio
print ix_port_na
print iy_port_na

* Z over X and Rx from a symmetric step of X about Y; currents into the block
let vlow  = vref - dvx
let vhigh = vref + dvx
let vstep = 2 * dvx
dc vx $&vlow $&vhigh $&vstep
let ix_in    = -i(vx)
let iz_in    = -i(vz)
let iz_ratio = (iz_in[1] - iz_in[0]) / (ix_in[1] - ix_in[0])
let rx_kohm  = (v(x)[1] - v(x)[0]) / (ix_in[1] - ix_in[0]) / 1e3
print iz_ratio
print rx_kohm

* X voltage at zero X current, from the X current midway, at VX = VY, and Rx
let x_offset_mv = -(ix_in[0] + ix_in[1]) / 2 * rx_kohm * 1e6
print x_offset_mv

* bandwidth of the Z current for a voltage at X, every inner pole included
ac dec 20 1k 1g
let gz    = abs(i(vz))
let gz_dc = gz[0]
let gz_3db = gz_dc / sqrt(2)
meas ac bw_hz when gz = gz_3db fall = 1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc

.end
