# ---------------------------------------------------------------------------
# devices_tt.toml   placeholder device table for tests, tt only
# ---------------------------------------------------------------------------

# Placeholder figures in the fitted table's format, from the first-order
# kit figures, not a fit. u_cox in A/V2, voltages in V, temp in C.

[tt.nmos]
temp  = 27
u_cox = 1.17e-4
vth0  = 0.64
gamma = 0.45
phi   = 0.8
n0    = 1.25
n_ref = 1.15

[tt.pmos]
temp  = 27
u_cox = 2.8e-5
vth0  = 0.63
gamma = 0.4
phi   = 0.8
n0    = 1.3
n_ref = 1.2
