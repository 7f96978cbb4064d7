v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* ccia_tb.sch   operating point testbench of the amplifier symbol
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {supplies 3.3 V, REF 1.65 V, VC at VDD, PD low, code 8, inputs at REF +/- 5 mV} -900 -200 0 0 0.3 0.3 {}
T {the deck that runs this netlist supplies the models and the amplifier's netlist} -900 -170 0 0 0.3 0.3 {}

N 400 -140 400 -120 {lab=vdd}
N 400 120 400 140 {lab=GND}
N 260 -80 300 -80 {lab=inp}
N 260 -60 300 -60 {lab=inn}
N 260 -40 300 -40 {lab=ref}
N 260 -20 300 -20 {lab=vc}
N 260 0 300 0 {lab=pd}
N 260 20 300 20 {lab=code0}
N 260 40 300 40 {lab=code1}
N 260 60 300 60 {lab=code2}
N 260 80 300 80 {lab=code3}
N 500 -20 540 -20 {lab=outp}
N 500 20 540 20 {lab=outn}
C {ccia.sym} 400 0 0 0 {name=XDUT}
C {lab_pin.sym} 400 -140 0 0 {name=p1 lab=vdd}
C {gnd.sym} 400 140 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 260 -80 0 0 {name=p2 lab=inp}
C {lab_pin.sym} 260 -60 0 0 {name=p3 lab=inn}
C {lab_pin.sym} 260 -40 0 0 {name=p4 lab=ref}
C {lab_pin.sym} 260 -20 0 0 {name=p5 lab=vc}
C {lab_pin.sym} 260 0 0 0 {name=p6 lab=pd}
C {lab_pin.sym} 260 20 0 0 {name=p7 lab=code0}
C {lab_pin.sym} 260 40 0 0 {name=p8 lab=code1}
C {lab_pin.sym} 260 60 0 0 {name=p9 lab=code2}
C {lab_pin.sym} 260 80 0 0 {name=p10 lab=code3}
C {lab_pin.sym} 540 -20 0 1 {name=p11 lab=outp}
C {lab_pin.sym} 540 20 0 1 {name=p12 lab=outn}

N -900 -50 -900 -30 {lab=vdd}
N -900 30 -900 50 {lab=GND}
C {vsource.sym} -900 0 0 0 {name=VDD value=3.3 savecurrent=false}
C {lab_pin.sym} -900 -50 0 0 {name=p13 lab=vdd}
C {gnd.sym} -900 50 0 0 {name=l2 lab=GND}

N -820 -50 -820 -30 {lab=ref}
N -820 30 -820 50 {lab=GND}
C {vsource.sym} -820 0 0 0 {name=VREF value=1.65 savecurrent=false}
C {lab_pin.sym} -820 -50 0 0 {name=p14 lab=ref}
C {gnd.sym} -820 50 0 0 {name=l3 lab=GND}

N -740 -50 -740 -30 {lab=vc}
N -740 30 -740 50 {lab=vdd}
C {vsource.sym} -740 0 0 0 {name=VVC value=0 savecurrent=false}
C {lab_pin.sym} -740 -50 0 0 {name=p15 lab=vc}
C {lab_pin.sym} -740 50 0 0 {name=p16 lab=vdd}

N -660 -50 -660 -30 {lab=pd}
N -660 30 -660 50 {lab=GND}
C {vsource.sym} -660 0 0 0 {name=VPD value=0 savecurrent=false}
C {lab_pin.sym} -660 -50 0 0 {name=p17 lab=pd}
C {gnd.sym} -660 50 0 0 {name=l4 lab=GND}

N -580 -50 -580 -30 {lab=code0}
N -580 30 -580 50 {lab=GND}
C {vsource.sym} -580 0 0 0 {name=VCODE0 value=0 savecurrent=false}
C {lab_pin.sym} -580 -50 0 0 {name=p18 lab=code0}
C {gnd.sym} -580 50 0 0 {name=l5 lab=GND}

N -500 -50 -500 -30 {lab=code1}
N -500 30 -500 50 {lab=GND}
C {vsource.sym} -500 0 0 0 {name=VCODE1 value=0 savecurrent=false}
C {lab_pin.sym} -500 -50 0 0 {name=p19 lab=code1}
C {gnd.sym} -500 50 0 0 {name=l6 lab=GND}

N -420 -50 -420 -30 {lab=code2}
N -420 30 -420 50 {lab=GND}
C {vsource.sym} -420 0 0 0 {name=VCODE2 value=0 savecurrent=false}
C {lab_pin.sym} -420 -50 0 0 {name=p20 lab=code2}
C {gnd.sym} -420 50 0 0 {name=l7 lab=GND}

N -340 -50 -340 -30 {lab=code3}
N -340 30 -340 50 {lab=GND}
C {vsource.sym} -340 0 0 0 {name=VCODE3 value=3.3 savecurrent=false}
C {lab_pin.sym} -340 -50 0 0 {name=p21 lab=code3}
C {gnd.sym} -340 50 0 0 {name=l8 lab=GND}

N -260 -50 -260 -30 {lab=inp}
N -260 30 -260 50 {lab=ref}
C {vsource.sym} -260 0 0 0 {name=VIP value=5m savecurrent=false}
C {lab_pin.sym} -260 -50 0 0 {name=p22 lab=inp}
C {lab_pin.sym} -260 50 0 0 {name=p23 lab=ref}

N -180 -50 -180 -30 {lab=inn}
N -180 30 -180 50 {lab=ref}
C {vsource.sym} -180 0 0 0 {name=VIN value=-5m savecurrent=false}
C {lab_pin.sym} -180 -50 0 0 {name=p24 lab=inn}
C {lab_pin.sym} -180 50 0 0 {name=p25 lab=ref}
