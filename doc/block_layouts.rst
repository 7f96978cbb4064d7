==============================
Potwell CCIA block layouts
==============================

This document describes the layouts of the conveyor (cccii), the active
resistor (active_res), the bias generator (bias_gen) and the amplifier that
places them (ccia), their sign-off, and their bench figures on the schematic
and after extraction. The figures of
the conveyor and the resistor are from runs on commit f9961aa, and those of
the bias generator from runs on the working tree that became the commit
which draws it (Section 6): ``make signoff``, ``make checks`` and ``make
extraction``. The amplifier's figures are from the runs that Section 7
names.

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

The generators check what they draw before KLayout writes anything: a
finger width off the 10 nm grid, a pair that cannot share a centroid, a
mirror whose halved fingers fall under 0.3 µm or a group that no row draws
fails with a message naming the cell and the row (tests/test_blocks_layout.py).
The conveyor and the bias generator draw what the sizing file holds. A row
whose devices are all removed there is left out and the stack closes up, so
a fault that removes a device reaches the layout and LVS judges it.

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
the schematic). It is no gain fault, because the Z pin still carries one
mirror's current; the amplifier's gain fault cuts one conveyor's Z wire to
OUTP in the amplifier generator (Potwell CCIA design review, case U1).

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

signoff gives cccii.area_um2 = 5679.3, active_res.area_um2 = 588.7 and
bias_gen.area_um2 = 27979. The conveyor's area is 14.9 times its 380 µm² of
gate, most of it rings, dummies and the port columns. The bias generator
holds 726 µm² of gate and takes 38.5 times that. The estimate before it was
drawn (10,900 µm² at the conveyor's ratio) missed by a factor of 2.6,
because every row of the stack is as wide as the port columns of 21 nets
and the rows are right-aligned on them, so the narrow rows of lone devices
leave most of the block's left part empty (Section 6.1).

With the floor plan of Potwell CCIA architecture, Section 6 (the two
conveyors mirrored about the vertical axis, the triode pair turned upright
between the Z outputs on the axis, the bias generator at the lower edge),
the conveyors and the triode pair are about 2 × 59.8 µm + 11 µm + gaps,
about 136 µm wide, and the bias generator 148.6 µm wide, which sets the
amplifier's width at about 151 µm with its own ring. The conveyors and a
strip for the top ring and straps take about 100 µm of height and the bias
generator 188.3 µm below them, so the amplifier is about 151 µm by 292 µm,
about 44,000 µm². That is an estimate, under the 50,000 µm² stretch row by
12%, and it leaves little room for the gate area that the noise row asks for
(Potwell CCIA architecture, Section 4.5). The blocks alone took 39,926 µm²
before the cascode MNC was added to the bias generator (Section 7).

6. Bias generator
=================

6.1 Generator
-------------

potwell/blocks/bias_gen.py draws the bias generator from the primitives
alone, wires and vias, on the stack of rows that the conveyor also uses
(potwell/blocks/stack.py). The rows are, from the bottom (the edge that
faces the pins) to the top (the edge that faces the conveyors), the
following:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - row
     - devices
     - drawn as
   * - code_switches
     - SW0 to SW3
     - lone nmos fingers of 1.0/0.5 µm between two dummies
   * - power_down_n
     - MXN, MQN, MQB, MQG
     - lone nmos fingers, gates on PD
   * - power_down_p
     - MXP, MSE
     - lone pmos fingers, gates on PD
   * - release_p
     - MQP, MQM
     - lone pmos fingers, gates on PDB
   * - kick_p, kick_n, kick
     - MKU; MKD, MKE; MK
     - lone fingers, three rows, because KX is the drain of MKU and MKD and the gate of MK
   * - long_n
     - MS, MNC
     - lone nmos fingers of 0.3/10 µm, one of the start-up device and five of the distribution's cascode
   * - MRB
     - MRB
     - four nmos fingers of 0.3/6 µm, gate on VDD
   * - reference_n
     - MN2, MN1, MN3
     - interdigitated mirror, halved fingers
   * - reference_p
     - MP1, MP2
     - common-centroid pair in an n-well of its own at REF
   * - dac_1, dac_2
     - MPD, MU, MB0 to MB3
     - the binary array in halved fingers, folded into two rows
   * - MPP
     - MPP
     - two pmos fingers of 5/4 µm
   * - distribution
     - MND, MNP
     - interdigitated mirror

A row holds lone devices of one type, width and length, and no net may be the
gate of one device and the drain or source of another in the same row,
because the row routes gates above and drains and sources below on
separate tracks. The lone devices are therefore grouped by function (code
switches, power-down, kick, start-up) and split where a net would be both.
Every row is drawn with the block's port columns in one fixed order (CODE0 to
CODE3, PD, PDB, SU, KX, KS, REF, PG, SB, NG, PM, D0 to D3, NB, PB, VDD), so
one Metal3 strap a net joins the rows' pads. A Metal2 bar joins the ntap
rings at VDD on their right sides and runs down to the bottom edge. MRB's
gate sits on VDD, so VDD also has a column, joined to the bar on Metal2
below the rows.

The binary array is 44 halved fingers of 4 µm length in one row, 251 µm
wide, so it is folded: the first row takes the left half of the
mirror-symmetric finger order and the second row the right half, each
between its own dummies, with the fingers lined up. Each device then has
as many fingers in each row, placed as mirror images about the rows'
middle, so every device's centroid is the same point. The block is 149.3 µm
by 190.4 µm with the cascode MNC (148.6 µm by 188.3 µm before MNC was added,
Section 7), against 259.5 µm by 172.9 µm before the fold.

MP1's source and the well of both reference devices sit at REF. The row
takes REF as the body, so MP1's source and the dummies are tied to the row's ntap ring, which
is labelled REF in the row's cell, and a via stack on the ring's lower side
joins the ring to the REF column. NB and PB leave on the top edge, and CODE0
to CODE3, PD and REF on the bottom edge, each labelled on Metal3 at the end
of its strap; VDD is labelled on the bar at the bottom edge and VSS on the
block's own ptap ring, which runs along every edge.

The generator refuses, before KLayout writes anything, a finger width off
the 10 nm grid, a pmos well on a net that is not a port, a pair whose two
counts are odd, an order that cannot be folded about a common centroid,
lone devices of unlike size in one row, and a device that no row draws.
With the start-up devices MS and MK removed (the fault startup_removed) it
draws every other row, and MNC alone stays in the row long_n.

6.2 Sign-off and own checks
---------------------------

bias_gen is listed with its layout and parasitics = "rc". In ``make
signoff`` it passes drc, lvs and pex with the other 13 cells (14 of 14
each), and the faults check passes all six entries. ``make checks`` passes:
reference_p, reference_n, the folded dac and the distribution mirror each
have a centroid offset of 0.000 µm and one dummy at each end of each row,
every row and the block hold their declared closed rings, the reference
pair's ntap ring is tied to REF as its devices' body declares, the other
wells are at VDD, LU.b holds with at most 4.79 µm from N+ to a substrate
tie, and no metal is wide enough for the wide-metal rules.

6.3 Schematic against extraction
--------------------------------

``make extraction`` runs the reference bench on the schematic and on the
block extracted with C alone and with R and C, at the seven corners. The
table gives the figures at tt and the extremes of each move over the
corners.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt
     - R and C, tt
     - move over the corners
     - cause
   * - Iref (µA)
     - 0.8711
     - 0.8705
     - -0.05% to -0.12%
     - R
   * - ISS at code 0 (µA)
     - 0.1820
     - 0.1819
     - -0.04% to -0.09%
     - R
   * - ISS at code 8 (µA)
     - 1.6261
     - 1.6261
     - -0.01% to +0.00%
     - none within 0.01%
   * - ISS at code 15 (µA)
     - 2.886
     - 2.887
     - +0.03% to +0.04%
     - R
   * - drop over RB (mV)
     - 48.36
     - 48.41
     - +0.07% to +0.13%
     - R

No figure moves by 10%, nor by 0.2%. The drop over RB rises by about
0.05 mV, which R alone makes, and Iref falls by about 0.1%. The wire
resistance in series with RB (REF to MRB's drain, SB to MP2's source) most
likely adds to it, though no run here splits the move by net. The currents are DC
figures, so C alone moves none of them. After extraction signoff judges
reference_iref at 0.722 µA (ss_hot) to 1.109 µA (ff_cold) and
reference_iss_mid at 1.347 µA (ss_hot) to 2.074 µA (ff_cold), each within
its row.

7. Amplifier
============

7.1 Generator
-------------

potwell/blocks/ccia.py draws the amplifier from the four drawn blocks. It
reads each block's GDS from build/gds, with the block's box and the label of
each port, before anything is drawn, so a block that is resized is placed
and wired again without edits. A block cell missing from build/gds, a label
that lies on no metal, a port that the block does not label and a block
port that the amplifier's instance leaves unwired each fail with a message
naming it before the amplifier is written.

The bias generator stands at the lower edge with its port edge facing the
pins. The two conveyors sit 2 µm above its ring, mirrored about the
vertical axis (C2 is C1 mirrored), so their port columns face each other,
and the triode pair is turned upright on the axis between them, 1.5 µm from
each conveyor's ring. The blocks use Metal1 to Metal3 alone, so the
amplifier wires over them. Each net that more than one block carries runs
on a Metal5 track of its own, at the height of its first pad (else its
first label), and a port whose strap the track does not cross rises to it
on Metal4 from the strap's nearer end. The generator refuses two nets whose
tracks or risers come closer than 0.7 µm centre to centre. VSS joins the
blocks' rings to each other and to the amplifier's own ptap ring, 1.5 µm
outside the blocks, with 0.8 µm Metal1 bridges.

The table gives the blocks' places in the amplifier's frame, read from the
layout of the CI run on commit ed70c88.

.. list-table::
   :header-rows: 1

   * - instance
     - block
     - place (µm)
     - orientation
   * - B
     - bias_gen
     - -6.29 to 142.98 by -1.81 to 188.61
     - as drawn
   * - C1
     - cccii
     - 1.61 to 61.38 by 190.61 to 285.63
     - as drawn
   * - C2
     - cccii
     - 75.31 to 135.07 by 190.61 to 285.63
     - mirrored about the vertical axis
   * - R
     - active_res
     - 62.88 to 73.81 by 190.61 to 244.52
     - turned by 90 degrees

Each pin of the amplifier is labelled in the top cell on a port of the
first block that carries it, in the order B, R, C1, C2, so OUTP, OUTN and VC
sit on the triode pair's pads, INP and INN on the conveyors' Y ports, and REF,
PD, CODE0 to CODE3 and VDD on the
bias generator's. VDD is labelled on Metal2, VSS on Metal1 of the own ring
and the other pins on Metal3. The amplifier is 153.89 µm by 292.06 µm.

7.2 Sign-off and own checks
---------------------------

ccia is listed with parasitics = "rc" and its layout. In the CI run on
commit ed70c88 (``make signoff``) it passes drc, lvs and pex with the other
fourteen cells (15 of 15 each), and its LEF, written from the layout by
potwell/views/lef.py, passes the lef check (13 pins, 153.89 µm by
292.06 µm, no metal outside a PIN or OBS). ``make checks`` in the same CI
run passes on ccia: it holds its own closed ptap ring around all 230 gates,
each placed block is judged in its own GDS, the largest distance from N+ to
a substrate tie is 5.22 µm against 20 µm (LU.b), and the wide-metal rules
hold on Metal1 to Metal5. The amplifier declares no matched group of its
own, because its pairs lie inside the blocks.

The amplifier extracted in that run holds 7,211 resistors and 941
capacitors, and 5,091 of the resistors join pieces of VSS (counted from the
lines of its extracted netlist). The dense VSS mesh makes each run several
times slower than on the schematic (Potwell CCIA run budget, Section 2,
which measured the extraction of commit 1a67301 with 7,273 resistors).

7.3 Schematic against extraction
--------------------------------

``make extraction`` tables the amplifier's rows per corner on the schematic,
extracted with C alone and with R and C. The figures below are from ``make
extraction`` in the CI run on commit ed70c88, whose R and C figures are
those of ``make signoff`` in the same run. The mid-code gain falls by 0.19%
to 0.33% and the supply current at the code that draws most by 0.17% to
0.32%, both through R. The bandwidth falls by 2.5% to 2.6% at every corner,
through C (1375.6 kHz to 1340.2 kHz at tt, 1008.9 kHz to 983.0 kHz at
ss_hot). The worst CMRR sample reads 70.34 dB to 74.00 dB after extraction
against 70.44 dB to 72.00 dB on the schematic, from 0.3% lower to 3.0%
higher. The worst extracted sample is sample 6 at every corner but ss_hot
(sample 36), while the schematic's is sample 27 or 9, because the flat
extracted netlist draws each seed's mismatch over other devices.

The start-up time moves by 10.6% to 30.9%, from 4.60 µs to 5.49 µs at tt
(code 0, the slowest of the three) and from 6.01 µs to 7.29 µs at ss_cold.
C alone makes more than half of the move at every corner but ff_hot. On the
extraction of commit 1a67301, at tt and code 0, the PB rail of the ISS
sources settled within 1 mV 3.45 µs after the release on the schematic,
3.71 µs with C alone and 4.72 µs with R and C, and the output followed it by
about 1.4 µs. PB runs from the bias generator's pmos diode on its Metal5
track and risers to the gates of both conveyors' ISS sources. That rail
reading was not repeated on the present layout, and no run here splits the
move by piece of wire. The figure stays under a tenth of the startup_time
row's 100 µs.

The shutdown current reads 6.7 pA (ss) to 39.8 pA (ff) at 27 C after
extraction against 1.3 pA to 100.1 pA on the schematic. Its operating point
converged at every corner without ngspice's transient fallback. The
shutdown and startup benches give every node 1e15 Ω to ground and allow up
to 1000 direct iterations for it, because the powered-down amplifier holds
some nodes by leakage alone. In ``make signoff`` on commit 1a67301, before
those changes, the operating point at ss_hot and ss_cold fell back to a
transient and read 0.379 µA (Potwell CCIA run budget, Section 3).

7.4 Area
--------

In the CI run on commit ed70c88 signoff gives ccia.area_um2 = 44,945
(153.89 µm by 292.06 µm), within the 50,000 µm² of the stretch row area and
2% over the estimate of Section 5. The four blocks take 40,371 µm² of it.
The cascode MNC grew the bias generator from 27,979 µm² to 28,424 µm²
(148.57 µm by 188.32 µm to 149.27 µm by 190.42 µm), and with it the
amplifier from 44,419 µm² (153.19 µm by 289.96 µm, ``make signoff`` on
commit 1a67301).
