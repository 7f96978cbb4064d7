# a device table that holds the tt corner alone
[reference]
w          = 10.0
l          = 1.0
vds        = 1.65
vsb_ref    = 1.65
id_min     = 1e-09
id_max     = 5e-05
gms_id_min = 1e-07
gms_id_max = 2e-05
w_triode   = 0.6
l_triode   = 5.0
vds_triode = 0.005
vgs_low    = 1.15
vgs_high   = 1.65
noise_id_min = 1.80e-07
noise_id_max = 1.80e-05
noise_f_low  = 10
noise_f_high = 1000

[tt.nmos]
temp         = 27
u_cox        = 1.063e-04
vth0         = 0.5897
gamma        = 0.5756
phi          = 0.9336
n0           = 1.2304
n_ref        = 1.1120
u_cox_triode = 1.364e-04
vth_triode   = 1.0482
id_err       = 0.1185
vth_err      = 0.00024
gms_err      = 0.1035
ra_err       = 0.0392
ra_err_vth   = 0.2412
ra_err_sat   = 0.2901
kf_a         = 3.9663e-10
kf_b         = 1.5249e-11
ef           = 1.0000
kf_err       = 0.0258

[tt.pmos]
temp    = 27
u_cox   = 3.400e-05
vth0    = 0.6087
gamma   = 1.0421
phi     = 1.1338
n0      = 1.3632
n_ref   = 1.2621
id_err  = 0.1566
vth_err = 0.00057
gms_err = 0.0796
kf_a    = 4.2346e-10
kf_b    = 1.9490e-10
ef      = 1.1520
kf_err  = 0.0336
