shutdown study: each block of the amplifier alone in power-down, its currents summed
* ---------------------------------------------------------------------------
* shutdown_blocks.sp   bias_gen, two cccii and active_res, each on its own
*                      supply and REF sources, at code 15
* ---------------------------------------------------------------------------

* A second simulation of the shutdown bench: each block sits at the levels
* that power-down gives it in the amplifier, on sources of its own, and the
* current drawn out of each source is summed as the shutdown bench counts it.
* Its conveyors' X terminals are left apart, where the amplifier joins them.

.param vref = 1.65

* bias generator, PD at VDD, every code bit set; NB and PB left to its switches
VDDB  vddb 0    dc {vdd}
VREFB refb 0    dc {vref}
XB    vddb 0 refb vddb vddb vddb vddb vddb nbb pbb bias_gen

* conveyors with their rails where power-down puts them, PB at VDD and NB at
* VSS, Y and Z at REF
VDDC1 vddc1 0   dc {vdd}
VREFC1 refc1 0  dc {vref}
XC1   vddc1 0 refc1 xc1 refc1 vddc1 0 cccii
VDDC2 vddc2 0   dc {vdd}
VREFC2 refc2 0  dc {vref}
XC2   vddc2 0 refc2 xc2 refc2 vddc2 0 cccii

* the triode pair with its drains at REF and VC at VDD
VDDR  vddr 0    dc {vdd}
VREFR refr 0    dc {vref}
XR    refr refr refr vddr 0 active_res

.control
set num_threads=1
set numdgt=7
op
let b_vdd  = -i(vddb)
let b_ref  = -i(vrefb)
let c1_vdd = -i(vddc1)
let c1_ref = -i(vrefc1)
let c2_vdd = -i(vddc2)
let c2_ref = -i(vrefc2)
let r_vdd  = -i(vddr)
let r_ref  = -i(vrefr)
* current drawn out of each source counts, an absorbing source zero
let bias_pd_ua     = (b_vdd * (b_vdd gt 0) + b_ref * (b_ref gt 0)) * 1e6
let conveyors_pd_ua = (c1_vdd * (c1_vdd gt 0) + c1_ref * (c1_ref gt 0) + c2_vdd * (c2_vdd gt 0) + c2_ref * (c2_ref gt 0)) * 1e6
let resistor_pd_ua = (r_vdd * (r_vdd gt 0) + r_ref * (r_ref gt 0)) * 1e6
let blocks_pd_ua   = bias_pd_ua + conveyors_pd_ua + resistor_pd_ua
print bias_pd_ua
print conveyors_pd_ua
print resistor_pd_ua
print blocks_pd_ua
.endc

.end
