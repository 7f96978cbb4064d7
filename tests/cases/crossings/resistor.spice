* cell with a kit resistor
.subckt cell VDD VSS A B
X0 A B VSS VSS sg13_hv_nmos w=5u l=4u
XR1 A B VSS
+ rsil w=0.5u l=2u
.ends cell
