v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* ccia.sym   symbol of the current-conveyor instrumentation amplifier
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=REF dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VC dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CODE2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CODE3 dir=in}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -86 0 0 0.2 0.2 {}
T {INN} -75 -66 0 0 0.2 0.2 {}
T {REF} -75 -46 0 0 0.2 0.2 {}
T {VC} -75 -26 0 0 0.2 0.2 {}
T {PD} -75 -6 0 0 0.2 0.2 {}
T {CODE0} -75 14 0 0 0.2 0.2 {}
T {CODE1} -75 34 0 0 0.2 0.2 {}
T {CODE2} -75 54 0 0 0.2 0.2 {}
T {CODE3} -75 74 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -118 0 0 0.2 0.2 {}
