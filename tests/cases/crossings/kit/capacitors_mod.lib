* capacitors
.subckt cparasitic PLUS MINUS
.param c=0
C1 PLUS MINUS c=c*cap_cpara
.ends cparasitic
