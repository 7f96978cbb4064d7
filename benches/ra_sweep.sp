triode hv nmos resistance against gate voltage, corner {{ corner }}
* ---------------------------------------------------------------------------
* ra_sweep.sp   triode resistor RA against control voltage VC
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ models --

.lib {{ models }} {{ section }}
.temp {{ temp }}
.options seed=1

* -------------------------------------------------------------- conditions --

.param vref = {{ vref }}
.param dvd  = {{ dvd }}
.param vc   = {{ points[0] }}

.csparam vref = {vref}
.csparam dvd  = {dvd}

* --------------------------------------------------------------- testbench --

* source at REF, body at VSS, drain stepped symmetrically about the source
VS    s    0    dc {vref}
VD    d    0    dc {vref}
VG    g    0    dc {vc}

XRA   d g s 0 sg13_hv_nmos w={{ w }}u l={{ l }}u ng={{ ng }}

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7
let vlow  = vref - dvd
let vhigh = vref + dvd
let vstep = 2 * dvd

* RA at VDS = 0 from the secant of two points either side of the source
{% for vc in points %}
* point {{ loop.index0 }}, VC = {{ vc }} V
alter vg dc = {{ vc }}
dc vd $&vlow $&vhigh $&vstep
let id = -i(vd)
let ra_kohm_{{ loop.index0 }} = (v(d)[1] - v(d)[0]) / (id[1] - id[0]) / 1e3
print ra_kohm_{{ loop.index0 }}
{% endfor %}
.endc

.end
