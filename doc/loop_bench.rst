==============================================
Conveyor loop: first measurement on extraction
==============================================

1. Bench
========

The loop cell cccii_loop (M1 with M2 and M5 with M6, two common-centroid pairs
in their own rings) is extracted with ``signoff extract signoff/ccia.toml
cccii_loop`` and run by ``make loop-bench``, which calls
``potwell.analysis.loop_bench`` with benches/loop_rx.sp. An ISS source of
1.8 µA from the testbench feeds A from VDD = 3.3 V, and a like sink drains B.
Y and X are held at 1.65 V. The X drains return to testbench supplies at
2.65 V (ZT) and 0.65 V (ZB), where the Z mirror diodes will hold them, so
that M2 and M6 keep about 1 V from drain to source. Rx is the secant of the X
current over ±5 mV at X, and the same figure is taken a second time from the X
port's impedance at 1 Hz.

2. Results
==========

The table gives the figures of the run of ``make loop-bench`` on the extracted
netlist of the commit that added this report, beside the toy run of the CCIA
architecture, Section 4.3 (Rx = 12.3 kΩ at tt, IX within 6% of ISS). That
loop held the toy run's devices (M1 and M2 10/1 µm, M5 and M6 20/1 µm). The
loop has since been sized by the hand analysis, and Potwell CCIA loop hand
analysis, Section 5, gives the figures of the loop now drawn at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - Rx (kΩ)
     - Rx against toy run
     - IX/ISS
     - VA (V)
     - VB (V)
   * - tt, 27 C
     - 11.47
     - -6.7%
     - 1.001
     - 2.647
     - 0.355
   * - ss_cold, -40 C
     - 10.05
     - no toy figure
     - 0.978
     - 2.738
     - 0.228
   * - ff_hot, 85 C
     - 12.78
     - no toy figure
     - 1.018
     - 2.553
     - 0.481

Every figure lies within 30% of the toy run, and IX stays within 2.2% of
ISS. The same bench on the schematic gave 11.57 kΩ and IX/ISS = 1.000 at tt,
so extraction moves Rx by under 1%.

3. Notes
========

Rx follows VT, so it is lowest at ss_cold and highest at ff_hot. It lies 1.5
to 1.8 times above the weak-inversion bound VT/(2 ISS), because the X devices
are in moderate inversion at 1.8 µA.

The sink keeps only 0.228 V across it at ss_cold. A sink in weak inversion
stays in saturation above about 4 VT (80 mV at -40 C), so the margin holds
for the loop, but the ISS sink of the conveyor must be sized for it (CCIA
design review table, case S2).

With ZT returned to VDD instead, M2 sees 1.65 V from drain to source against
about 1 V on M1, and IX/ISS rises to 1.14 at every corner through the output
conductance of M2. The Z mirror diodes set that drain voltage in the conveyor.
