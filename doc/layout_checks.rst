====================================================
Potwell CCIA primitive library and own layout checks
====================================================

This document describes the primitives of the layout library and the own
checks that guard what extraction cannot see. Every figure below is from
``make checks`` and ``make test`` on the sources of this revision, unless
the run that made it is named.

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

2.1 Devices and dummies
-----------------------

potwell/checks/centroid.py extracts every gate (GatPoly over Activ) of a cell
with klayout.db as one MOS device, names its nets by the metal labels of the
top cell and assigns it to the declared device whose whole net tuple it
carries (gate, drain and source as an unordered pair, body). A gate that fits
no device is a dummy when its gate, drain and source each sit on its body or
on a rail, or all three sit on one net.

Every gate of a group must have one width, to the nanometre. A finger is
drawn as one gate of finger_w or as n gates of finger_w / n each (the mirrors
draw halves), so each device must hold exactly n times its declared fingers.

2.2 Centroids
-------------

The centroid of a device is the mean of the centres of its gates, weighted
by gate area, in x and in y. The offset of a group is the largest distance
between the centroids of two of its devices.

2.3 Rows and dummy edges
------------------------

The gates of a group form rows where their vertical extents overlap. The
pitch of a group is the widest step from gate centre to gate centre between
neighbouring group gates of one row, or 4 gate lengths where no row holds two
group gates. At each end of a row the dummies are the unbroken run of dummy
gates beyond the outermost group gate, taken outward while each step from
gate centre to gate centre is at most 1.5 times the pitch.

2.4 Failures
------------

The check fails in these cases:

1. The offset of a group exceeds 0.010 µm.
2. The two ends of a row hold different numbers of dummies, or a number
   other than the declared one.
3. The k-th dummies of the two ends of a row lie at distances from the
   outermost group gate that differ by more than 0.010 µm.
4. The gates of a group differ in width, or their width is neither finger_w
   nor a whole part of it.
5. A declared group is missing, two devices share a tuple, a device's nets
   are not labelled in the top cell or found nowhere, or a device does not
   hold its declared fingers.
6. The extractor rejects a gate, which fails the whole cell.
7. The layout or the sizing file is missing or garbled.

A group drawn with horizontal gates is read as one row per gate and fails.
This is a listed miss (an expected failure of the test suite), because no
primitive draws such a group yet.

3. Guard-ring check
===================

3.1 Purpose of a ring
---------------------

A guard ring ties the substrate (ptap, to VSS) or an n-well (ntap, to the
well's supply, VDD in most cells) with low resistance along its whole
length. Carriers injected anywhere near the devices are then collected
before they can forward-bias a junction and start latch-up. The Metal1 strap
over the ring's contacts carries this current to the rail. A cut strap
leaves part of the ring reaching the rail only through diffusion, and a side
without contacts is bare diffusion that ties nothing near it. Both are
faults, even where the diffusion of the ring is closed.

The kit's LU.d and LU.d1 allow tie Activ to extend up to 6 µm beyond a
contact, so the kit's deck flags a stretch without contacts only where part
of it lies more than 6 µm from a contact. A short side without contacts
passes the deck, and the guard-ring check is needed to find it.

3.2 Rings
---------

potwell/checks/guard_ring.py checks every cell of the sizing file and every
project cell in its hierarchy, each on its own shapes. These are the shapes
that the cell holds and those of the kit PCells that it places directly,
never those of its project sub-cells, so a ring of an enclosing or enclosed
cell does not count. Gates (GatPoly over Activ) count from the whole
hierarchy below the cell.

A ring is a merged polygon of tap diffusion with at least one hole. A ptap
ring is Activ over pSD outside every n-well below the cell. An ntap ring is
Activ without pSD inside one of the cell's own n-wells. A ring is tied when
all of these hold:

1. At least one contact lies on it under Metal1.
2. The Metal1 over its diffusion (its strap) forms a closed loop of its own,
   and the holes of that loop hold the same gates as the holes of the
   diffusion.
3. Every point of its diffusion lies within 1.0 µm of a contact under the
   strap.

The reach of 1.0 µm fails any stretch of the project's rings without
contacts longer than about 2 µm, and it is more than twice the farthest
distance that the generator's contact-free joints of 0.40 µm leave (at most
0.403 µm over the real cells, in cccii_loop/loop_n, measured with the
check's own distance function on the layouts of ``make gds`` of this
revision).

The distance is measured Euclidean. The contacts are grown by a 180-sided
polygon and the interval is halved until the diffusion is covered, so the
farthest point is found to within 2 nm.

3.3 Requirements
----------------

A cell that declares ptap must hold a tied ptap ring of its own whose holes
hold every gate of its hierarchy. Every own n-well must hold a tied ntap ring
whose holes hold every gate in that well. A cell that declares ntap must draw
at least one own n-well, and a ring that is drawn but not declared fails. A
project sub-cell that is no group of the sizing file has no declaration, so
it needs a ptap ring only when it holds gates. A ring that it draws anyway is
held to the same ties.

Each failing cell is reported on one line that lists its faults. The table
gives the faults of a ptap ring with the messages of the drawn test cases.
An ntap ring reports the same faults, named by the centre of its n-well (for
example, the ntap ring in the n-well at (0.500, 1.000)).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - fault
     - message
   * - no closed diffusion
     - no closed ptap ring of its own
   * - no contact under Metal1
     - its own ptap ring carries no contact under Metal1
   * - gates outside the ring
     - 1 of 2 gates lie outside its own ptap ring
   * - strap cut
     - the Metal1 strap of its own ptap ring is not closed
   * - diffusion beyond the reach
     - its own ptap ring has diffusion 2.969 um from the nearest contact under its strap, beyond the reach of 1.000 um, at (3.299, 1.000)
   * - ring not declared
     - draws a ptap ring that is not declared
   * - n-well without a ring
     - the n-well at (7.300, 1.000) has no closed ntap ring of its own
   * - ntap declared, no n-well
     - declares an ntap ring but draws no n-well of its own

The place in the reach fault is the farthest point of the diffusion. The
test suite holds a drawn ring whose strap is cut for 1.13 µm with its
diffusion and contacts intact (the fault that the check once passed in
binary_mirror_p_test), the same cut on an ntap ring, and a ring with every
contact of one side removed. All of them fail.

3.4 Net of an n-well
--------------------

Every n-well must be tied to the body that the sizing file declares for the
pmos devices in it. The body is VDD in most cells. The bias generator's
reference pair (group reference_p) sits in an n-well of its own whose ntap
ring is tied to REF.

The net of a tied ntap ring is found by connectivity over the listed cell,
flattened. The conductors are the ntap diffusion, NWell, gate poly, contacts
and the metal and via stack, and the nets are named by the Metal1, Metal2
and Metal3 labels of the top cell. Labels in sub-cells are not read, so the
VDD label that a row cell puts on its own ntap ring never names that ring.
The net is taken at a contact under the ring's strap, and a net that
carries two different labels is a short.

The declared pmos devices of the listed cell, in its groups and alone, are
found in a well by the nets of their gates. Every gate over pSD in the well
is probed on its poly, and a declared pmos device belongs to the well when
its gate net is among those found. A dummy has its gate on the ring and
matches no declared device. The declared net of the well is the body of the
devices found in it, or VDD when none is found. A pass line names the nets
of the rings when one of them is not VDD (for example, ntap ring in 1
n-well tied to REF).

The table gives the faults of the net of an n-well with the messages of the
drawn test cases.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - fault
     - message
   * - ring tied to a net other than the declared body
     - the ntap ring in the n-well at (0.500, 1.150) is tied to VDD, but MP1 declares body REF
   * - ring of a well without declared devices not at VDD
     - the ntap ring in the n-well at (0.500, 1.150) is tied to REF, but no declared pmos device lies in the well, so it belongs at VDD
   * - devices of two bodies in one well
     - the n-well at (2.500, 1.150) holds devices of more than one body: MP1 declares body REF and MPP declares body VDD
   * - strap on an unlabelled net
     - the strap of the ntap ring in the n-well at (0.500, 1.150) reaches no labelled net
   * - strap on a net of two labels
     - the ntap ring in the n-well at (0.500, 1.150) is tied to one net labelled REF and VDD
   * - n-well at REF without a ring
     - the n-well at (0.500, 1.000) has no closed ntap ring of its own (MP1 declares body REF)

The test suite holds a well at REF and a well at VDD with their straps right
and swapped, in both orders, a REF device in the ring of a VDD device, a
strap label 0.01 µm on and 0.01 µm off the Metal1 of the strap, and a row
at REF in a sub-cell whose ring is labelled in the top cell or only in the
sub-cell.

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
     - every point of an N+ area outside an n-well lies within 20 µm of a substrate tie, measured Euclidean
   * - M1.e
     - 0.22 µm beside Metal1 wider than 0.3 µm, at any parallel run (the kit's deck asks it only over a run above 1 µm)
   * - M1.f, M2.f to M5.f
     - 0.6 µm where width and parallel run both pass 10 µm
   * - M2.e to M5.e
     - 0.24 µm beside lines wider than 0.39 µm over a parallel run above 1 µm
   * - TM2.bR
     - 5 µm on TopMetal2 beside lines wider than 5 µm over a parallel run above 50 µm

LU.b follows the kit's derivations. An N+ area is Activ under neither pSD
nor the nSD block, outside NWell. A substrate tie is Activ over pSD outside
NWell that holds a contact. The ties are grown by a 720-sided polygon and the
distance is halved until the N+ area is covered, so the largest distance is
found to 1 nm. The kit's deck flags only an N+ area that no grown tie
touches, so part of a large N+ area can lie beyond 20 µm there and pass.

A line is wide where it survives sizing down and up by half the rule's
width. A spacing counts where the edge of a wide line faces other metal over
a parallel run above the rule's run. Notches within one polygon count as
spacings, which the kit's deck does not see.

5. Command line
===============

The three checks run as modules of potwell.checks (centroid, guard_ring and
rules) and take the options in the table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - option
     - meaning
   * - ``--gds``
     - folder that holds {cell}.gds, required
   * - ``--cells``
     - comma-separated cells, by default every cell of the sizing file
   * - ``--sizing``
     - the sizing file, by default potwell/sizing.toml

Every failure is printed on a line that begins with the name of the check
(centroid, guard ring or rules) or of the failed rule (for example, LU.b),
and a last line counts the failures. The
exit code is 1 when any check fails, when an option is wrong, or when the
sizing file or a layout is missing or garbled. It is 0 otherwise. The
centroid and guard-ring checks need the cell's declaration, so a cell that
the sizing file does not list fails them. The rule script needs none and
runs on any cell named by ``--cells``.

6. Faults
=========

Three faults of signoff/ccia.toml are planted by patches under tests/faults.
The first (centroid_broken) repeats the pair's half order instead of
mirroring it, which leaves the devices and the netlist unchanged, and ``make
check-centroid`` must fail. The second (ring_removed) removes the conveyor
loop's own ptap ring, and ``make check-rings`` must fail. The third
(ring_strap_cut) leaves out the Metal1 of one joint of every ring, so each
strap is cut while its diffusion and contacts stay whole, and ``make
check-rings`` must fail on the open strap. Each is caught in ``make
signoff``.

7. Limits of the checks
=======================

The following cases are not checked:

- LU.d and LU.d1 (the distance of a tie from its contact) on ties outside
  the guard rings, which are held to the stricter reach of section 3.2;
- an n-well of a parent cell over a sub-cell's ptap ring, because each cell is
  checked on its own;
- dummy rows above or below a multi-row array, and the width and length of
  the dummies;
- the gate length against the declared one;
- a pmos device whose gate net is shared by declared pmos devices of two
  bodies, because devices are found in a well by their gate nets alone (its
  well fails as a well of two bodies);
- spacings between 45-degree edges, which are measured by projection.
