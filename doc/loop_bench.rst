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
by diode-connected devices of the Z mirror size in the sizing file (a 4/2 µm
pmos from VDD and a 4/2 µm nmos to VSS), each through an ammeter, so M2 and M6
see the drain levels of the Z mirror inputs that the conveyor will give them.
Rx is the secant of the X current over ±5 mV at X, and the same figure is
taken a second time from the X port's impedance at 1 Hz. The bench reads only
ammeters and node voltages, so it runs unchanged on the extracted netlist.

The loop now holds M1 and M2 of 10/1 µm and M5 and M6 of 40/1 µm, sized by
``make loop-sizing`` from the device table with RA taken at VDS = 0 (Potwell
CCIA loop hand analysis, Section 3).

2. Results at 3.3 V
===================

The table gives the figures of ``make loop-bench`` on the netlist extracted
with R and C, from the CI run (``bash .ci/run`` on a clean clone) of commit
c87b657.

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
     - 10.91
     - 1.711
     - 0.950
     - 2.647
     - 0.391
     - 2.417
     - 0.712
   * - ss_hot
     - 12.55
     - 1.714
     - 0.952
     - 2.668
     - 0.377
     - 2.407
     - 0.715
   * - ss_cold
     - 9.59
     - 1.612
     - 0.896
     - 2.738
     - 0.259
     - 2.325
     - 0.801
   * - ff_hot
     - 12.10
     - 1.786
     - 0.992
     - 2.553
     - 0.521
     - 2.512
     - 0.620
   * - ff_cold
     - 9.16
     - 1.709
     - 0.949
     - 2.623
     - 0.406
     - 2.430
     - 0.705
   * - sf
     - 10.91
     - 1.712
     - 0.951
     - 2.675
     - 0.427
     - 2.444
     - 0.735
   * - fs
     - 10.91
     - 1.710
     - 0.950
     - 2.618
     - 0.354
     - 2.389
     - 0.687

The top Z diode sits 0.79 V to 0.98 V below VDD, so M2 keeps 0.68 V to 0.86 V
from drain to source against about 1 V on M1. The lower drain voltage of M2
sets IX 5% below ISS at most corners and 10.4% below at ss_cold, where the pmos
diode needs the most gate drive. IX/ISS is highest at ff_hot (0.992).

3. Supply at ss_cold
====================

The same bench ran at ss_cold with VDD at 3.0 V and 3.6 V in the same CI run.
The table gives the figures beside the second simulation of CCIA design
review, Section 4, case T2.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Rx (kΩ)
     - IX/ISS
     - second simulation IX/ISS
     - ZT (V)
     - VB (V)
   * - 3.0
     - 9.84
     - 0.820
     - 0.81
     - 2.035
     - 0.357
   * - 3.3
     - 9.59
     - 0.896
     - 0.89
     - 2.325
     - 0.259
   * - 3.6
     - 9.39
     - 0.969
     - none
     - 2.615
     - 0.165

IX/ISS agrees with the second simulation within 0.01 at both supplies where it
was compared, and the top diode sits 0.975 V below VDD, as there. The unit
tests hold the schematic to these two figures within 0.02. At 3.0 V the X
branch carries 18% less than ISS, which the conveyor block bench must judge
against its 10% reading (plan:bench:conveyor in signoff/pending).

4. Toy run
==========

The plan's toy run gave Rx = 12.3 kΩ at tt and an X current of 1.69 µA to
1.79 µA over the seven corners (Potwell CCIA architecture, Sections 1.1 and
4.3), at its own sizes (M1 and M2 10/1 µm, M5 and M6 20/1 µm). ``make
analysis`` runs the loop schematic at those sizes with 4/2 µm Z diodes. In the
same CI run it gave Rx = 12.03 kΩ at tt (2.2% below the toy run) and an X
current of 1.712 µA at tt, within the toy run's range at six corners and
1.616 µA at ss_cold, below it. The loop now drawn has a wider pmos pair, so
its Rx is 9% lower at tt, and its X current is the same within 0.004 µA.
Agreement with the toy run is claimed only for Rx at tt and for the X current
at the six corners named.

5. Extraction with R and C
==========================

Every listed cell sets ``parasitics = "rc"`` in signoff/ccia.toml, and all
eleven pass pex with it. ``make loop-extraction`` extracts the loop once with
C only (a copy of the configuration without that line) and once with R and
C, and runs the bench on both. The extracted loop holds 240 wire resistors
and 93 capacitors with R and C, against 24 capacitors with C only. The table
gives both, from the same CI run.

.. list-table::
   :header-rows: 1

   * - corner
     - Rx, C only (kΩ)
     - Rx, R and C (kΩ)
     - IX/ISS, C only
     - IX/ISS, R and C
   * - tt
     - 10.90
     - 10.91
     - 0.950
     - 0.950
   * - ss_hot
     - 12.54
     - 12.55
     - 0.952
     - 0.952
   * - ss_cold
     - 9.58
     - 9.59
     - 0.895
     - 0.896
   * - ff_hot
     - 12.09
     - 12.10
     - 0.992
     - 0.992
   * - ff_cold
     - 9.15
     - 9.16
     - 0.949
     - 0.949
   * - sf
     - 10.90
     - 10.91
     - 0.951
     - 0.951
   * - fs
     - 10.90
     - 10.91
     - 0.950
     - 0.950

Wire resistance adds 0.01 kΩ to Rx at every corner (0.1%) and moves IX/ISS by
at most 0.001. The schematic reads Rx 0.4% to 1.1% above the extracted loop
(Potwell CCIA loop hand analysis, Section 5).
