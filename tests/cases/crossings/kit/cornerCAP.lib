* capacitor corners
.LIB cap_typ
.param cap_cpara = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_cpara = 1.1
.include capacitors_mod.lib
.ENDL cap_wcs
