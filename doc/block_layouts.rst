==============================
Potwell CCIA block layouts
==============================

This document describes the layouts of the conveyor (cccii) and the active
resistor (active_res), their sign-off, and their bench figures on the
schematic and after extraction. Every figure below is from runs on commit
f9961aa: ``make signoff``, ``make checks`` and ``make extraction``.

1. Generators
=============

potwell/blocks/cccii.py draws the conveyor from the primitives alone, wires
and vias. It stacks six rows from the bottom: the ISS sink MSNK, the bottom
Z mirror, the nmos pair (M1, M2), the pmos pair (M5, M6), the top Z mirror
and the ISS source MSRC. The pairs are common-centroid rows and the Z mirrors
interdigitated rows; the ISS source and sink, whose partners sit in the bias
generator, are one-device rows between dummies. Every row is drawn with the
block's port columns in one fixed order (Y, X, Z, A, B, ZT, ZB, PB, NB, gaps
kept), and the rows are placed so that the columns line up, so one Metal3
strap a net joins its pads. The rows then share their right edge: a Metal2
bar on the right sides of the three pmos rows' ntap rings joins them as VDD.
The block's own ptap ring encloses the rows and is tied to each row's ptap
ring on Metal1. Ports and the internal nets A, B, ZT and ZB are labelled on
Metal3 in the top cell, VDD on Metal2 and VSS on the own ring. The block is
59.8 µm by 95.0 µm. It has no orientation of its own, so the amplifier can
place it twice, the second mirrored about its vertical axis.

potwell/blocks/active_res.py draws the triode pair with its primitive in a
cell of its own (ABBA between dummies) inside the block's own ptap ring, and
labels OUTP, OUTN, REF and VC on the pair's Metal3 pads. It is 53.9 µm by
10.9 µm.

Both generators check what they draw before KLayout writes anything: a
finger width off the 10 nm grid, a pair that cannot share a centroid, a
mirror whose halved fingers fall under 0.3 µm or a missing row fails with a
message naming the cell and the row (tests/test_blocks_layout.py).

2. Sign-off and own checks
==========================

Both cells are listed with parasitics = "rc". In ``make signoff`` they pass
drc, lvs and pex with the other eleven cells (13 of 13 each). ``make checks``
passes on both: the four matched groups of the conveyor and the triode pair
each have a centroid offset of 0.000 µm and one dummy at each end, every row
and both blocks hold their declared closed rings, and LU.b and the
wide-metal rules hold.

The guard-ring fault ring_removed now patches the conveyor's generator: it
leaves out the conveyor's own ring and the own check fails on cccii. The
fault z_open leaves out the conveyor's Z strap, so the two Z mirrors' outputs
no longer meet; signoff catches it on lvs:cccii (12 nets in the layout, 11 in
the schematic). Its catch on spec:gain_mid waits for the amplifier's layout.

3. Drawn fingers in the schematic
=================================

The first extraction of the conveyor, with the schematics of commit 21cfa41,
moved the X offset at tt from 0.007 mV to 0.70 mV, with C alone as with R and
C, and IX/ISS from 0.984 to 0.996. Wire resistance was therefore not the
cause. The schematic gave each device its whole W as one gate (ng=1), while
the layout draws it in fingers of 5 µm, 10 µm or 0.3 µm, and narrow-width
effects change the current per width. A copy of the schematic deck of the
conveyor bench at tt with ng set to each device's finger count reproduced the
extracted figures to the printed digits (0.701 mV, 0.99565). That run, and
the sizing variants below, were ``signoff sim`` and ngspice runs on
uncommitted copies of the working tree.

The netlist writer now writes each device's drawn fingers as ng (twice the
finger count where a row halves its fingers), so every schematic carries the
narrow-width behaviour of its layout; LVS passes either way. With the drawn
fingers in the schematic, the triode pair's 0.3 µm fingers and RB's 0.6 µm
fingers no longer tracked: the gain at mid code fell from 20.20 dB to
18.71 dB at tt and to 17.54 dB at ss_cold. RB is now drawn in four fingers of
0.3 µm, like the triode pair, and both lengths went from 5 µm to 6 µm to
bring Iref back; that is attempt 2 of the centring record (Potwell CCIA loop
hand analysis, Section 8).

4. Schematic against extraction
===============================

``make extraction`` runs the conveyor and resistor benches on the
schematics, on the netlists extracted with C alone and with R and C. The
table gives the figures at tt, and the extremes of each move over the seven
corners; build/extraction/report.md holds every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt
     - R and C, tt
     - move over the corners
     - cause
   * - IX/ISS
     - 0.98471
     - 0.98418
     - -0.05% to -0.06%
     - R
   * - IZ/IX
     - 1.0284
     - 1.0286
     - +0.02%
     - R
   * - Rx (kΩ)
     - 10.716
     - 10.728
     - +0.10% to +0.13%
     - R
   * - X offset (mV)
     - 0.0427
     - 0.0370
     - -0.006 mV at most
     - under the 0.05 mV floor
   * - Z bandwidth (MHz)
     - 23.55
     - 21.98
     - -5.9% to -7.4%
     - C
   * - RA (kΩ)
     - 116.70
     - 116.77
     - +0.05% to +0.09%
     - R

No figure moves by 10%. Rx rises by about 12 Ω, which R alone makes: the
bench reads Rx at the X port, so the wire resistance between the port and the
sources of M2 and M6 adds to it. The Z bandwidth falls by 6% to 7%, which C
alone makes; the wiring capacitance most likely sits on the Z mirror gates
ZT and ZB, the block's slowest inner nodes, though no run here splits it by
net. The X offset moves by at most 6 µV. With the blocks drawn, signoff judges the
conveyor and resistor rows on the extracted netlists: IX/ISS 0.928 (ss_cold)
to 1.028, IZ/IX 1.025 to 1.034, Rx 9.02 kΩ to 12.34 kΩ, the X offset -0.40 mV
to 0.52 mV, the Z bandwidth at least 19.5 MHz (ss_hot) and RA 79.2 kΩ
(ff_cold) to 158.8 kΩ (ss_hot), each within its row.

5. Area and floor plan
======================

signoff gives cccii.area_um2 = 5679.3 and active_res.area_um2 = 588.7. The
conveyor's area is 14.9 times its 380 µm² of gate, most of it rings, dummies
and the port columns. The bias generator, not drawn yet, holds 726 µm² of
gate; at the conveyor's ratio it would take about 10,900 µm².

With the floor plan of Potwell CCIA architecture, Section 6 (the two
conveyors mirrored about the vertical axis, the triode pair turned upright
between the Z outputs on the axis, the bias generator at the lower edge),
the amplifier is about 2 × 59.8 µm + 11 µm + gaps, about 136 µm wide. The
conveyors and a strip for the top ring and straps take about 100 µm of
height (13,600 µm²), and the bias generator about 10,900 µm² below them: about
24,500 µm², and about 26,000 µm² with the amplifier's own ring and supply
straps. That is an estimate, about half the 50,000 µm² stretch row, and it
leaves room for part of the gate area that the noise row asks for (Potwell
CCIA architecture, Section 4.5), not for all of it.
