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
.param vds  = {{ vds }}
.param vc   = {{ points[0] }}

.csparam vds = {vds}

* --------------------------------------------------------------- testbench --

* source at REF, body at VSS, drain a small step above the source
VS    s    0    dc {vref}
VD    d    0    dc {vref + vds}
VG    g    0    dc {vc}

XRA   d g s 0 sg13_hv_nmos w={{ w }}u l={{ l }}u ng=1

* ----------------------------------------------------------------- control --

.control
set num_threads=1
set numdgt=7
{% for vc in points %}
* point {{ loop.index0 }}, VC = {{ vc }} V
alter vg dc = {{ vc }}
op
let ra_kohm_{{ loop.index0 }} = vds / (-i(vd)) / 1e3
print ra_kohm_{{ loop.index0 }}
{% endfor %}
.endc

.end
