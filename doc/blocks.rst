==============================================
Potwell CCIA blocks at schematic level
==============================================

This document describes the three blocks of the amplifier (the conveyor
cccii, the active resistor active_res and the bias generator bias_gen) and
their block benches. The blocks are judged on their schematics at every corner
before they are drawn. Their schematics under cells/ are written from
potwell/sizing.toml by ``make cells``. Unless another run is named, every
figure below is from ``signoff sim signoff/ccia.toml BENCH --schematic`` on
commit 2abe84a, where BENCH is the bench or study deck named beside the
figure.

1. Conveyor
===========

1.1 Design
----------

The conveyor is the translinear loop (M1 with M2, M5 with M6) with its ISS
source, its ISS sink and two unity Z mirrors. The ISS source and sink are
mirror outputs of the bias rails PB and NB, which come from the bias
generator. The X branch runs from the top Z mirror's diode through M2 and M6
into the bottom Z mirror's diode, and each Z mirror copies it to Z. At rest
the two copies cancel at Z, and an X current appears at Z with its own sign.
The table gives the devices.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (µm)
     - drain, gate, source
   * - M1, M2
     - nmos
     - 10/1
     - A, A, Y and ZT, A, X
   * - M5, M6
     - pmos
     - 40/1
     - B, B, Y and ZB, B, X
   * - MSRC (ISS source)
     - pmos
     - 10/4
     - A, PB, VDD
   * - MSNK (ISS sink)
     - nmos
     - 30/4
     - B, NB, VSS
   * - MZT1, MZT2 (top Z mirror)
     - pmos
     - 20/2
     - ZT, ZT, VDD and Z, ZT, VDD
   * - MZB1, MZB2 (bottom Z mirror)
     - nmos
     - 10/2
     - ZB, ZB, VSS and Z, ZB, VSS

The Z mirror diodes set the drain voltage of M2 and M6. With 4/2 µm diodes the
top diode stood 0.975 V below VDD at ss_cold, so M2 kept 0.68 V against about
1.1 V on M1, and the X branch carried only 0.896 of ISS (Conveyor loop:
measurement on extraction, Section 3). The Z mirrors are therefore 20/2 µm
(pmos) and 10/2 µm (nmos). Their lower gate drive raises IX/ISS to 0.928 at
ss_cold (Section 1.3), and their gate poles stay above 20 MHz at ss_hot, far above the
2.5 MHz that the output pole needs below it. The loop and the ISS devices are
written by ``make loop-sizing``.

The ports are listed in the table.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VDD, VSS
     - supplies
   * - Y, X
     - input (joined sources of M1 and M5) and X terminal (joined sources of M2 and M6)
   * - Z
     - current output
   * - PB, NB
     - gate rails of the ISS source and the ISS sink

1.2 Block bench
---------------

benches/conveyor.sp runs one cccii at ISS = 1.8 µA. Its rails PB and NB come
from diodes of the distribution's size (10/4 µm pmos and 30/4 µm nmos), each
fed by an ideal ISS from a bias supply of its own, so the block's own VDD
source carries the block's current alone. Y and X are held at REF (1.65 V) and
Z is held at REF, where the triode pair holds it in the amplifier, each
through its source's current. The bench prints these figures:

- ix_ratio, the quiescent X current over ISS. The X branch has no port of its
  own, so it is derived from the block's VDD current, which carries the ISS
  source, the X branch through the top Z diode and its Z copy. With the source
  taken at ISS and the copy at the X branch current, IX = (IVDD - ISS)/2.
- iz_ratio, the change of the current into Z over the change of the current
  into X for a ±5 mV step of X about Y.
- rx_kohm, Rx from the same step.
- x_offset_mv, the X voltage at zero X current against Y, from the X current
  at VX = VY and Rx.
- bw_mhz, the -3 dB frequency of the Z current for an AC voltage at X, which
  holds every inner pole (A, B, X, ZT and ZB).
- iy_port_na, the current that the Y source drives into the block at rest.

The bench reads only source currents and node voltages. The rows of the
project's own in signoff/ccia.toml hold IX/ISS and IZ/IX within 10% of unity,
Rx from 6.8 kΩ to 17 kΩ (30% beyond the hand form's 9.7 kΩ to 13.1 kΩ over the
corners), the X offset within ±2 mV and the bandwidth at 2.5 MHz or more.

1.3 Results
-----------

The table gives the bench at every corner (``signoff sim signoff/ccia.toml
conveyor --schematic`` on commit 2abe84a). Every row is met on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - IX/ISS
     - IZ/IX
     - Rx (kΩ)
     - X offset (mV)
     - bandwidth (MHz)
     - Y current (nA)
   * - tt
     - 0.985
     - 1.028
     - 10.72
     - +0.04
     - 23.5
     - -18.1
   * - ss_hot
     - 0.986
     - 1.025
     - 12.32
     - +0.03
     - 21.0
     - -14.6
   * - ss_cold
     - 0.928
     - 1.028
     - 9.49
     - -0.40
     - 26.6
     - -52.8
   * - ff_hot
     - 1.028
     - 1.029
     - 11.83
     - +0.52
     - 21.1
     - +1.7
   * - ff_cold
     - 0.984
     - 1.033
     - 9.01
     - +0.08
     - 26.8
     - -23.1
   * - sf
     - 0.985
     - 1.027
     - 10.72
     - +0.00
     - 23.5
     - -15.9
   * - fs
     - 0.985
     - 1.029
     - 10.71
     - +0.09
     - 23.6
     - -20.4

The study deck benches/conveyor_probe.sp reads the device currents on the
schematic (``signoff sim signoff/ccia.toml conveyor_probe --schematic``). The
derived IX/ISS stands 0.001 to 0.003 above the M2 current at every corner
(0.98471 against 0.98270 at tt), because the ISS source carries 0.998 to
1.000 of ISS and the Z copy 1.005 to 1.006 of its diode.

IZ/IX stands 2.5% to 3.3% above unity, because the Z copies see 1.65 V from
drain to source against the diodes' gate drive.

The drawn conveyor is judged by the same rows on its netlist extracted with R
and C in ``make signoff`` (Potwell CCIA block layouts).

2. Active resistor
==================

The active resistor is the matched triode pair, two 0.6/6 µm hv nmos devices
(two fingers of 0.3 µm each) with their sources at REF, their drains at OUTP
and OUTN and their gates at VC. The pair went from 5 µm to 6 µm long with RB
when the schematics took the drawn fingers (Potwell CCIA loop hand analysis,
Section 8, attempt 2). Its resistance at VDS = 0 is 116.8 kΩ at tt and
79.2 kΩ to 158.8 kΩ over the corners on the drawn pair extracted with R and C
(row resistor_ra, ``make signoff`` on commit 2abe84a). The 0.6/5 µm device of
the hand analysis reads 110.1 kΩ at tt and 74.8 kΩ to 151.4 kΩ over the
corners (Potwell CCIA loop hand analysis, Section 6). The ports are OUTP,
OUTN, REF, VC and VSS.

3. Bias generator
=================

3.1 Design
----------

The reference is a pmos beta multiplier hung from REF. MP1 (20/2 µm) is a
diode with its source at REF. MP2 (80/2 µm, K = 4) shares its gate and reaches
REF through RB, a triode nmos of 1.2/6 µm (four fingers of 0.3 µm, like the
triode pair) with its drain at REF and its gate
at VDD, so RB sits at nearly the gate drive and body bias of the triode pair
at VC = VDD. Both pmos devices sit in one n-well tied to REF. An nmos mirror
(MN2 diode, MN1 and MN3, each 5/4 µm) closes the loop and copies Iref into
the DAC's pmos diode MPD (10/4 µm, five units of 2/4 µm).

The start-up device MS (0.3/10 µm nmos) has its drain at VDD (through the
pmos MSE since commit 9199089), its gate at the
pmos gate PG and its source at the nmos gate NG. With no current PG stands
near REF and NG near VSS, so MS drives current into NG. Once the reference
runs PG stands only 0.08 V to 0.47 V above NG, below the threshold of MS.

The DAC is a binary pmos array of 2/4 µm units on the gate PM (named PD
before commit 9199089, which gives that name to the pin): one unit always
on (MU) and bits of 1, 2, 4 and 8 units (MB0 to MB3), each through an nmos
switch of 1/0.5 µm whose gate is its CODE pin. The units join at NB, the
drain and gate of the nmos diode MND, so ISS = (1 + code) ILSB with ILSB =
Iref/5. MND (30/4 µm) is the size of the ISS sink, and MNP of the same size
feeds the pmos diode MPP (10/4 µm), the size of the ISS source, whose gate
is PB. Commit 9199089 adds a switch on every rail (PG, NG, PM, NB and PB)
and a start-up kick, both described in Potwell CCIA amplifier at schematic
level, Section 7.

The ports are listed in the table.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VDD, VSS
     - supplies
   * - REF
     - mid-rail reference, 1.65 V; it feeds the reference's two branches
   * - CODE0 to CODE3
     - gain code, 3.3 V levels
   * - NB, PB
     - gate rails of the ISS sinks and the ISS sources

3.2 Block bench
---------------

benches/reference.sp runs bias_gen alone with one ISS sink (30/4 µm, drain
held at 0.396 V) and one ISS source (10/4 µm, drain held 0.657 V below VDD),
the levels of the loop's nodes B and A in the amplifier at tt with the
distribution's cascode MNC (until then 0.39 V and 0.65 V). The input bias
current is the source's current less the sink's, a few nA on 1.6 µA, and a
few mV of drain level move that difference by about 0.5 nA. Iref is half the current drawn out
of REF. The bench prints ISS at codes 0, 8 and 15, the ISS source at code 8,
Iref, the drop across RB and the diode node PG. A bench parameter code outside
0 to 15 stops the run with a message. The rows of the project's own hold Iref
from 0.5 µA to 1.6 µA and ISS at code 8 from 0.9 µA to 3.0 µA. At 1.6 µA the
supply current at code 15 comes to about 47 µA, a fifth under the
supply_current row, and at 0.5 µA ISS at code 0 is about 0.1 µA.

3.3 Results
-----------

The table gives the bench at every corner at 3.3 V (``signoff sim
signoff/ccia.toml reference --schematic`` on commit 2abe84a). ISS is the ISS
sink's current at the code named, and the ISS source is read at code 8. Both
rows (reference_iref and reference_iss_mid) are met on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - Iref (µA)
     - ISS, code 0 (µA)
     - ISS, code 8 (µA)
     - ISS, code 15 (µA)
     - ISS source, code 8 (µA)
     - RB drop (mV)
     - PG (V)
   * - tt
     - 0.871
     - 0.182
     - 1.626
     - 2.886
     - 1.734
     - 48.4
     - 0.968
   * - ss_hot
     - 0.723
     - 0.151
     - 1.347
     - 2.390
     - 1.421
     - 54.3
     - 1.006
   * - ss_cold
     - 0.732
     - 0.153
     - 1.363
     - 2.420
     - 1.474
     - 38.4
     - 0.851
   * - ff_hot
     - 1.006
     - 0.210
     - 1.883
     - 3.341
     - 1.992
     - 57.3
     - 1.084
   * - ff_cold
     - 1.111
     - 0.232
     - 2.074
     - 3.684
     - 2.244
     - 42.0
     - 0.935
   * - sf
     - 0.794
     - 0.166
     - 1.482
     - 2.630
     - 1.582
     - 47.4
     - 1.000
   * - fs
     - 0.961
     - 0.201
     - 1.795
     - 3.185
     - 1.911
     - 49.5
     - 0.937

Iref spans 0.723 µA (ss_hot) to 1.111 µA (ff_cold), and ISS at code 8 spans
1.347 µA to 2.074 µA at the same corners. ISS at code 8 is 1.862 to 1.871
Iref at every corner, against 9/5 = 1.8 from the unit ratios, because the
DAC's outputs have about 2.6 V from source to drain (down to NB) while its
diode has only its own gate drive. The ISS source stands 5.5% to 8.2% above
the sink, because MNP's drain sits at PB, one pmos gate drive below VDD,
while MND's drain sits at NB. That difference is the input bias current at Y
in the amplifier, 108 nA at tt and 74 nA (ss_hot) to 170 nA (ff_cold) at mid
code.

The table gives the same bench at 3.0 V and 3.6 V (``signoff sim
signoff/ccia.toml reference --schematic --at vdd=3.0,3.6`` on commit
2abe84a).

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - Iref (µA)
     - ISS, code 0 (µA)
     - ISS, code 8 (µA)
     - ISS, code 15 (µA)
     - RB drop (mV)
   * - tt
     - 3.0
     - 0.427
     - 0.089
     - 0.798
     - 1.416
     - 43.1
   * - tt
     - 3.6
     - 1.379
     - 0.288
     - 2.575
     - 4.572
     - 53.4
   * - ss_hot
     - 3.0
     - 0.370
     - 0.077
     - 0.690
     - 1.224
     - 49.6
   * - ss_hot
     - 3.6
     - 1.111
     - 0.232
     - 2.074
     - 3.680
     - 58.8
   * - ss_cold
     - 3.0
     - 0.284
     - 0.060
     - 0.532
     - 0.944
     - 32.9
   * - ss_cold
     - 3.6
     - 1.295
     - 0.270
     - 2.409
     - 4.282
     - 44.0
   * - ff_hot
     - 3.0
     - 0.567
     - 0.119
     - 1.062
     - 1.885
     - 52.3
   * - ff_hot
     - 3.6
     - 1.492
     - 0.313
     - 2.797
     - 4.963
     - 62.2
   * - ff_cold
     - 3.0
     - 0.502
     - 0.105
     - 0.942
     - 1.672
     - 35.7
   * - ff_cold
     - 3.6
     - 1.866
     - 0.389
     - 3.481
     - 6.184
     - 48.2
   * - sf
     - 3.0
     - 0.378
     - 0.079
     - 0.708
     - 1.255
     - 42.4
   * - sf
     - 3.6
     - 1.269
     - 0.265
     - 2.370
     - 4.208
     - 52.2
   * - fs
     - 3.0
     - 0.483
     - 0.101
     - 0.903
     - 1.603
     - 43.9
   * - fs
     - 3.6
     - 1.510
     - 0.316
     - 2.821
     - 5.007
     - 54.9

Iref follows VDD strongly (0.284 µA to 1.866 µA over the corners and
supplies), because RB's gate drive is VDD - REF less its threshold, about
0.7 V at 3.3 V. The triode pair's gate drive at VC = VDD moves in the same
way, so RA and RB move together and the gain RA/Rx follows their ratio. At
3.6 V and ff_cold ISS at code 15 is 6.18 µA, which puts the estimate 8 ISS +
3 Iref of the supply current at about 55 µA, near the 60 µA of the
supply_current row. On the extracted amplifier the supply bench reads
55.0 µA there (Potwell CCIA amplifier, Section 8.2). Of the fourteen points
at 3.0 V and 3.6 V, the Iref row is missed at six and the ISS row at five.
The rows bind at 3.3 V only, as the specification's rows do.

3.4 Start-up device and toy run
-------------------------------

The study deck benches/reference_probe.sp reads the start-up device's current
on the schematic. At 3.3 V it carries at most 0.13 nA (ff_hot), about 0.013%
of Iref, and 1.5 nA at ff_hot and 3.0 V (``signoff sim signoff/ccia.toml
reference_probe --schematic``, also with ``--at vdd=3.0,3.6``). Its gate
drive PG - NG is 0.09 V (ss_cold) to 0.49 V (ff_hot) at 3.3 V.

The same deck builds the toy run's reference (pmos 20/2 µm, K = 8, RB
0.6/5 µm, each pmos well on its own source). It gave 1.086 µA at tt and
0.872 µA to 1.309 µA over the corners, with 84 mV to 129 mV across RB. The
design review's figure of 1.09 µA at tt for that reference is matched, while
the plan's range of 1.03 µA to 1.55 µA is not reproduced at its extremes, and
the nmos mirror of the toy run is not stated. With the pair's well at REF,
MP2's source stands below its well, and the body effect cuts ΔVGS. The same
deck builds the toy reference with both wells at REF, which gave 0.641 µA at
tt (0.517 µA to 0.784 µA over the corners), near the 38% fall of the design
review, case T4. K = 4 and RB of 1.2/6 µm bring Iref
back to 0.871 µA at tt (Section 3.3). RB then drops 38 mV to 57 mV, not the
90 mV to 120 mV of the toy run.
