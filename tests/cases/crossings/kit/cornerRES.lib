* resistor corners
.LIB res_typ
  .param rsh_rsil  = 7.0
  .param res_rpara = 1.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rsil  = 7.98
  .param res_rpara = 1.0
.include resistors_mod.lib
.ENDL res_wcs
