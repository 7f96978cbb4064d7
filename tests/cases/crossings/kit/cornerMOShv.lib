* hv MOS corners; the parameter names of the passive corners stand only in
* this comment: rsh_rsil res_rpara cap_cpara
.LIB mos_tt
.param sg13g2_hv_nmos_vfbo_mm = 1.0
.include sg13g2_moshv_mod.lib
.ENDL mos_tt
