* resistors
.subckt ptap1 1 2
.param R=262.8
R1 1 2 R=R
.ends ptap1

.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6
R1 1 2 r='rsh_rsil*l/w'
.ends rsil

.subckt Rparasitic 1 2
.param R=0
R1 1 2 R=r*res_rpara
.ends Rparasitic
