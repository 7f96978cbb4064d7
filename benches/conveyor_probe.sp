conveyor study: X current read from the devices beside its port derivation
* ---------------------------------------------------------------------------
* conveyor_probe.sp   device currents of one cccii, schematic only
* ---------------------------------------------------------------------------

* The testbench is that of conveyor.sp. Device probes work only on the
* schematic, so this deck runs with signoff sim --schematic and holds no row.

.param vref = 1.65
.param iss  = 1.8u

.csparam iss = {iss}

VDD   vdd  0    dc {vdd}
VBIAS vb   0    dc {vdd}
VY    y    0    dc {vref}
VX    x    0    dc {vref}
VZ    z    0    dc {vref}
XPB   pb   pb   vb   vb   sg13_hv_pmos w=10u l=4u ng=2
IPB   pb   0    dc {iss}
XNB   nb   nb   0    0    sg13_hv_nmos w=30u l=4u ng=6
INB   vb   nb   dc {iss}

XDUT  vdd 0 y x z pb nb cccii

.control
set num_threads=1
set numdgt=7
op

* derivation of the sign-off bench, and the same currents from the devices
let ix_derived   = (-i(vdd) - iss) / (2 * iss)
let ix_device    = @n.xdut.xm2.nsg13_hv_nmos[ids] / iss
let source_ratio = @n.xdut.xmsrc.nsg13_hv_pmos[ids] / iss
let copy_ratio   = @n.xdut.xmzt2.nsg13_hv_pmos[ids] / @n.xdut.xmzt1.nsg13_hv_pmos[ids]
print ix_derived
print ix_device
print source_ratio
print copy_ratio
.endc

.end
