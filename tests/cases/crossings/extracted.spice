* cell, extracted
.subckt cell VDD VSS A B
X0 A B VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=4u
+ pre_layout=0
Rw0 A A__t1 24.0005
Rw1 B B__t1 2.1k
Cw0 A VSS 4.87835e-15
Cw1 B VSS 1f
.ends cell
