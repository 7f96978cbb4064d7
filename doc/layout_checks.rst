====================================================
Potwell CCIA primitive library and own layout checks
====================================================

This document describes the primitives of the layout library and the own
checks that guard what extraction cannot see. Every figure below is from
``make checks`` and ``make test`` on the sources of this revision.

1. Primitives
=============

Each primitive is one generator under potwell/primitives, drawn around the
kit's nmosHV, pmosHV, ptap1 and ntap1 PCells. The pair, mirror and binary array
draw one row of single-gate fingers with potwell/primitives/row.py, which
routes sources and drains on Metal2 tracks below the row and gates on Metal2
tracks above it, each ending in a Metal3 port pad. The table lists the
primitives and their test instances, each listed in signoff/ccia.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - primitive
     - placement
     - test instances
   * - cc_pair
     - palindrome of two devices, dummies at both ends
     - cc_pair_n_test (2:4 fingers), cc_pair_p_test (2:2)
   * - mirror
     - palindrome of any integer ratios; where two devices have odd counts every finger is drawn as two of half width
     - mirror_n_test (1:2:2, nmos), mirror_p_test (1:1 in halves, pmos)
   * - triode_pair
     - two equal nmos devices, common source and gate, drawn by cc_pair
     - triode_pair_test (0.6/5 µm), triode_pair_long_test (1.2/10 µm)
   * - binary_mirror
     - outputs of 1, 1, 2, 4, ... units, every unit drawn as two half-width fingers placed symmetrically, with an optional input diode
     - binary_mirror_n_test (unit and 2 bits), binary_mirror_p_test (5-unit diode, unit and 4 bits)
   * - guard_ring
     - ptap and ntap rings of ptap1 and ntap1 PCells around a box
     - ring_ptap_test, ring_ntap_test

2. Centroid check
=================

potwell/checks/centroid.py extracts every gate (GatPoly over Activ) of a cell
with klayout.db, names its nets by the top cell's metal labels and assigns
it to the declared device whose whole net tuple it carries (gate, drain and
source as an unordered pair, body). A gate that fits no device is a dummy
when its gate, drain and source sit on its body or a rail, or all on one
net. The check fails in these cases:

1. the centroids of two devices of a group differ by more than 0.010 µm;
2. the dummies at the two ends of a row differ in number or in distance from
   the row's outermost group gate, or their number is not the declared one;
3. a declared group is missing, two devices share a tuple, a device's nets
   are found nowhere, or a device does not hold its declared fingers;
4. the layout or the sizing file is missing or garbled.

A group drawn with horizontal gates is read as one row per gate and fails.
This is a listed miss (an expected failure of the test suite), because no
primitive draws such a group yet.

3. Guard-ring check
===================

potwell/checks/guard_ring.py checks every cell of the sizing file and every
project sub-cell within it. Only a cell's own shapes and the kit PCells that it
places directly count, so a ring of an enclosing or enclosed cell does not.
A ring is a closed loop of Activ with its implant (ptap outside every n-well,
ntap inside one of the cell's own n-wells) that carries at least one contact
under Metal1. Each cell with a device must hold a ptap ring around every gate
of its hierarchy, and each of its own n-wells must hold an ntap ring. The rings
found must equal the rings that the sizing file declares for the cell.

4. Rule script
==============

potwell/checks/rules.py measures two of the kit's rules on each flattened
cell. The table gives the rules as the project holds them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - rule
     - requirement
   * - LU.b
     - every point of an N+ area outside an n-well lies within 20 µm of a substrate tie (p+ Activ outside NWell with a contact), measured Euclidean
   * - M1.e
     - 0.22 µm beside Metal1 wider than 0.3 µm, at any parallel run (the kit's deck asks it only over a run above 1 µm)
   * - M1.f, M2.f to M5.f
     - 0.6 µm where width and parallel run both pass 10 µm
   * - M2.e to M5.e
     - 0.24 µm beside lines wider than 0.39 µm over a parallel run above 1 µm
   * - TM2.bR
     - 5 µm on TopMetal2 beside lines wider than 5 µm over a parallel run above 50 µm

LU.b grows the ties by a 720-sided polygon and halves the distance until the
N+ area is covered, so the largest distance is found to 1 nm. Notches within
one polygon count as spacings, which the kit's deck does not see.

5. Faults
=========

Two faults of signoff/ccia.toml are planted by patches under tests/faults. The
first (centroid_broken) repeats the pair's half order instead of mirroring
it, which leaves the devices and the netlist unchanged, and ``make
check-centroid`` must fail. The second (ring_removed) removes the conveyor
loop's own ptap ring, and ``make check-rings`` must fail.

6. Limits of the checks
=======================

The following cases are not checked:

- LU.d and LU.d1 (the distance of a tie from its contact);
- an n-well of a parent cell over a sub-cell's ptap ring, because each cell is
  checked on its own;
- dummy rows above or below a multi-row array, and the width and length of
  the dummies;
- the gate length against the declared one;
- spacings between 45-degree edges, which are measured by projection.
