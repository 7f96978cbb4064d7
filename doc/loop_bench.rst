==========================================
Conveyor loop: measurement on extraction
==========================================

1. Bench
========

The loop cell cccii_loop (M1 with M2 and M5 with M6, two common-centroid pairs
in their own rings) is extracted with wire resistance and capacitance by
``signoff extract signoff/ccia.toml cccii_loop`` and run by ``make
loop-bench``, which calls ``potwell.analysis.loop_bench`` with
benches/loop_rx.sp. An ideal ISS source of 1.8 µA feeds A from VDD, and a like
sink drains B. Y and X are held at 1.65 V. The X drains (ZT and ZB) are loaded
by diode-connected devices of the conveyor's Z mirror diodes in the sizing
file (a 20/2 µm pmos from VDD and a 10/2 µm nmos to VSS), each through an
ammeter, so M2 and M6 see the drain levels that the Z mirrors give them. Rx is
the secant of the X current over ±5 mV at X, and the same figure is taken a
second time from the X port's impedance at 1 Hz. The bench reads only
ammeters and node voltages, so it runs unchanged on the extracted netlist.

The loop holds M1 and M2 of 10/1 µm and M5 and M6 of 40/1 µm, sized by ``make
loop-sizing`` from the device table with RA taken at VDS = 0 (Potwell CCIA
loop hand analysis, Section 3).

2. Results at 3.3 V
===================

The table gives the figures of ``make loop-bench`` on the netlist extracted
with R and C, from the CI run (``bash .ci/run`` on a clean clone) of commit
9930792.

.. list-table::
   :header-rows: 1

   * - corner
     - Rx (kΩ)
     - IX (µA)
     - IX/ISS
     - VA (V)
     - VB (V)
     - ZT (V)
     - ZB (V)
   * - tt
     - 10.67
     - 1.771
     - 0.984
     - 2.647
     - 0.391
     - 2.572
     - 0.644
   * - ss_hot
     - 12.28
     - 1.774
     - 0.986
     - 2.668
     - 0.377
     - 2.588
     - 0.637
   * - ss_cold
     - 9.38
     - 1.672
     - 0.929
     - 2.738
     - 0.259
     - 2.456
     - 0.741
   * - ff_hot
     - 11.84
     - 1.846
     - 1.026
     - 2.553
     - 0.521
     - 2.687
     - 0.545
   * - ff_cold
     - 8.97
     - 1.770
     - 0.983
     - 2.623
     - 0.406
     - 2.559
     - 0.647
   * - sf
     - 10.68
     - 1.771
     - 0.984
     - 2.675
     - 0.427
     - 2.598
     - 0.667
   * - fs
     - 10.67
     - 1.772
     - 0.984
     - 2.618
     - 0.354
     - 2.545
     - 0.620

The top Z diode sits 0.61 V to 0.84 V below VDD, so M2 keeps 0.81 V to 1.04 V
from drain to source against 0.90 V to 1.09 V on M1. IX/ISS is 0.929 at
ss_cold, 1.026 at ff_hot and 0.983 to 0.986 elsewhere.

The first run of this bench, with 4/2 µm diodes (CI run of commit c87b657),
held the top diode 0.79 V to 0.98 V below VDD and gave IX/ISS of 0.896 at
ss_cold and 0.950 at tt. The conveyor's Z mirrors were widened to 20/2 µm and
10/2 µm for that reason (Potwell CCIA blocks at schematic level, Section 1.1).

3. Supply at ss_cold
====================

The same bench ran at ss_cold with VDD at 3.0 V and 3.6 V in the same CI run.
The table gives the figures beside those of the 4/2 µm diodes (CI run of
commit c87b657) and the second simulation of CCIA design review, Section 4,
case T2, which used 4/2 µm diodes too.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Rx (kΩ)
     - IX/ISS
     - IX/ISS, 4/2 µm diodes
     - second simulation, 4/2 µm diodes
     - ZT (V)
   * - 3.0
     - 9.60
     - 0.854
     - 0.820
     - 0.81
     - 2.161
   * - 3.3
     - 9.38
     - 0.929
     - 0.896
     - 0.89
     - 2.456
   * - 3.6
     - 9.19
     - 1.003
     - 0.969
     - none
     - 2.751

With 4/2 µm diodes IX/ISS agreed with the second simulation within 0.01 at
both supplies where it was compared, and the top diode sat 0.975 V below VDD
at 3.3 V, as there. The unit tests hold the schematic with 4/2 µm diodes to
those two figures within 0.02. With the wider diodes the X branch still
carries 15% less than ISS at ss_cold and 3.0 V, which is kept as the listed
case plan:crossing:conveyor_ix_ratio_3v0_ss_cold (Potwell CCIA amplifier,
Section 8.4).

4. Toy run
==========

The plan's toy run gave Rx = 12.3 kΩ at tt and an X current of 1.69 µA to
1.79 µA over the seven corners (Potwell CCIA architecture, Sections 1.1 and
4.3), at its own sizes (M1 and M2 10/1 µm, M5 and M6 20/1 µm, 4/2 µm
mirrors). ``make analysis`` runs the loop schematic at those sizes with 4/2 µm
Z diodes. In the CI run of commit 9930792 it gave Rx = 12.03 kΩ at tt (2.2%
below the toy run) and an X current of 1.712 µA at tt, within the toy run's
range at six corners and 1.616 µA at ss_cold, below it. Agreement with the
toy run is claimed only for Rx at tt and for the X current at the six corners
named.

5. Extraction with R and C
==========================

Every listed cell that is drawn sets ``parasitics = "rc"`` in
signoff/ccia.toml, and all eleven pass pex with it. ``make loop-extraction``
extracts the loop once with C only (a copy of the configuration without that
line) and once with R and C, and runs the bench on both. The extracted loop
holds 240 wire resistors and 93 capacitors with R and C, against 24
capacitors with C only. The table gives both, from the CI run of commit
9930792.

.. list-table::
   :header-rows: 1

   * - corner
     - Rx, C only (kΩ)
     - Rx, R and C (kΩ)
     - IX/ISS, C only
     - IX/ISS, R and C
   * - tt
     - 10.66
     - 10.67
     - 0.984
     - 0.984
   * - ss_hot
     - 12.27
     - 12.28
     - 0.985
     - 0.986
   * - ss_cold
     - 9.37
     - 9.38
     - 0.929
     - 0.929
   * - ff_hot
     - 11.83
     - 11.84
     - 1.026
     - 1.026
   * - ff_cold
     - 8.96
     - 8.97
     - 0.983
     - 0.983
   * - sf
     - 10.67
     - 10.68
     - 0.983
     - 0.984
   * - fs
     - 10.66
     - 10.67
     - 0.984
     - 0.984

Wire resistance adds at most 0.01 kΩ to Rx (0.1%) and moves IX/ISS by at most
0.001. The schematic reads Rx 0.4% to 1.1% above the extracted loop (Potwell
CCIA loop hand analysis, Section 5).
