====================================
Potwell CCIA faults on drawn cells
====================================

This document describes how the planted faults of the sign-off are built
once a cell is drawn, and records one demonstration on the drawn conveyor
(cccii). Section 2 was run once, outside CI, on commit 5f251f2 with one
patch applied to two copies of the working tree. No figure here comes from
``make signoff`` or from CI.

1. Design
=========

1.1 Rows of a drawn cell
------------------------

A cell with a layout is judged on its layout. Each specification row whose
cell is drawn runs on the netlist that signoff extracts with R and C from
``build/gds/CELL.gds``. The drawn cell's schematic under ``cells/`` is then
the reference of LVS, and it is simulated only inside a cell that is not
drawn yet. A cell with ``layout = ""`` (ccia until commit 6ebdb3c) is judged on its
schematic, which holds the schematics of its subcells. The conveyor, the
active resistor and the bias generator are drawn, so the rows
conveyor_ix_ratio, conveyor_iz_ratio, conveyor_rx, conveyor_x_offset,
conveyor_bandwidth, resistor_ra, reference_iref and reference_iss_mid run on
their extracted layouts. When the demonstration of Section 2 was run, the
bias generator was not drawn yet.

The sizing file feeds both views. ``make cells`` writes the schematics and
copies them to ``cells/``, and ``make gds`` draws the layouts again. Each
target has its own stamp, so ``make cells`` leaves ``build/gds`` as it was.
signoff builds nothing and reads whatever GDS it finds. A fault that patches
the sizing file must therefore be built with ``make cells gds``. Built with
``make cells`` alone, the schematic carries the fault while the extracted
netlist keeps the old devices, and the rows of the drawn cell do not see it.

1.2 Sign-off faults
-------------------

The table below lists the faults of the sign-off configuration, what each
patch changes, the build that signoff runs in the copy and the check that
must fail. Every fault that patches the sizing file builds with
``make cells gds``.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 32

   * - fault
     - patched source
     - build
     - caught by
   * - centroid_broken
     - pair primitive (``potwell/primitives/cc_pair.py``)
     - ``make gds``
     - ``make check-centroid``
   * - ring_removed
     - stack of the conveyor and the bias generator (``potwell/blocks/stack.py``), the blocks' own ptap ring left out
     - ``make gds``
     - ``make check-rings`` on cccii
   * - ring_strap_cut
     - guard-ring primitive (``potwell/primitives/guard_ring.py``)
     - ``make gds``
     - ``make check-rings``
   * - m5_quarter
     - sizing file (``potwell/sizing.toml``)
     - ``make cells gds``
     - spec:gain_mid
   * - startup_removed
     - sizing file (``potwell/sizing.toml``)
     - ``make cells gds``
     - spec:startup_time
   * - z_open
     - stack of the conveyor and the bias generator (``potwell/blocks/stack.py``), the strap of net Z left out, which only the conveyor has
     - ``make gds``
     - lvs:cccii

2. Demonstration on the drawn conveyor
======================================

2.1 Fault
---------

The patch ``tests/cases/faults/m5_quarter_conveyor.patch`` makes the same
change as m5_quarter. M5, the diode of the conveyor's pmos pair, keeps 2 of
its 8 fingers of 5 µm (W = 10 µm instead of 40 µm). It is aimed at the
conveyor's own rows, which run on the extracted layout. It is no
[[fault]] entry of the sign-off and is run by hand.

2.2 Runs
--------

Three runs were made on commit 5f251f2. The clean run used the working tree
as committed. Two copies of that tree, each with the clean ``build/gds`` and
``build/cells``, had the patch applied. Copy A was built with ``make cells``
alone and copy B with ``make cells gds``. ``--only`` takes check groups, not
rows, so each run judged the whole spec group on two cores (2 min 39 s to
2 min 49 s). The clean runs wrote to folders of their own under
``build/u2`` (``--out``). The commands were the following::

    # clean design
    make gds netlists
    signoff run signoff/ccia.toml --only spec -j 2 -v

    # copy A and copy B
    patch -p1 -i tests/cases/faults/m5_quarter_conveyor.patch
    make cells                   # copy A
    make cells gds               # copy B
    signoff run signoff/ccia.toml --only spec -j 2 -v

    # LVS in each of the three trees
    signoff run signoff/ccia.toml --only lvs -j 2 -v

In copy A, ``make cells`` wrote ``build/cells`` and ``cells/`` and left
``build/gds`` untouched, including its stamp. ``make -q gds`` reports that
layout out of date there, so ``make signoff`` would have drawn it again.
signoff run alone does not.

2.3 Conveyor rows
-----------------

Every conveyor row ran on the extracted layout in all three runs (netlist
column "layout" of the run's values table). The table below gives the figure
that each row judges, its corner, the range over the seven corners and the
verdict.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - row
     - bounds
     - clean
     - ``make cells`` (copy A)
     - ``make cells gds`` (copy B)
   * - conveyor_ix_ratio
     - 0.9 to 1.1
     - 0.9275 at ss_cold (0.9275 to 1.0279), pass
     - 0.9275 at ss_cold (0.9275 to 1.0279), pass
     - 0.9275 at ss_cold (0.9275 to 1.0279), pass
   * - conveyor_iz_ratio
     - 0.9 to 1.1
     - 1.0335 at ff_cold (1.0249 to 1.0335), pass
     - 1.0335 at ff_cold (1.0249 to 1.0335), pass
     - 1.0234 at ff_cold (1.0174 to 1.0234), pass
   * - conveyor_rx (kΩ)
     - 6.8 to 17.0
     - 9.020 at ff_cold (9.020 to 12.335), pass
     - 9.020 at ff_cold (9.020 to 12.335), pass
     - 4.959 at ff_cold (4.959 to 6.538), fail at 7 of 7 corners
   * - conveyor_x_offset (mV)
     - -2.0 to 2.0
     - 0.516 at ff_hot (-0.400 to 0.516), pass
     - 0.516 at ff_hot (-0.400 to 0.516), pass
     - -34.22 at ss_hot (-34.22 to -25.79), fail at 7 of 7 corners
   * - conveyor_bandwidth (MHz)
     - at least 2.5
     - 19.47 at ss_hot (19.47 to 25.23), pass
     - 19.47 at ss_hot (19.47 to 25.23), pass
     - 23.58 at ss_hot (23.58 to 28.87), pass

Copy A reads the clean figures. The two differ only past the sixth
significant digit (IX/ISS at tt 0.98418009 against 0.98418006), because
Magic names the taps of the resistor network differently on each
extraction. A second extraction of the clean GDS (``signoff extract
signoff/ccia.toml cccii``) differs from the first in the same way, with the
same sets of R and C values. Copy B loses the conveyor_rx row (5.770 kΩ at
tt against 10.728 kΩ clean) and the conveyor_x_offset row (-30.13 mV at tt
against 0.037 mV clean).

2.4 Checks outside the conveyor rows
------------------------------------

The spec group failed in both copies, in copy A as well, on the amplifier's
schematic rows. ccia was not drawn then, so gain_mid ran on its schematic, which
holds the patched conveyor from ``cells/``. It read 23.88 dB to 24.83 dB at
the seven corners in both copies against 17 dB to 23 dB (19.73 dB to
20.52 dB clean). This is the catch of the fault m5_quarter.

LVS also separates the two builds. The table below gives lvs:cccii in the
three trees.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - tree
     - lvs:cccii
   * - clean
     - pass, 10 devices and 7 ports match
   * - copy A (``make cells``)
     - fail, "XM5 is sg13_hv_pmos W=10 L=1 in the schematic and W=40 L=1 in the layout"
   * - copy B (``make cells gds``)
     - pass, 10 devices and 7 ports match

A whole sign-off of copy A therefore fails on lvs:cccii and on gain_mid.
The conveyor rows alone miss the fault. A [[fault]] entry with
fails = "spec:conveyor_rx" makes signoff simulate that row alone, so built
with ``make cells`` it would be reported as not caught.

2.5 Layout evidence
-------------------

The table below compares the conveyor's GDS and extracted netlist in the
three trees. Gates are GatPoly (5/0) over Activ (1/0) in the cell
cccii_conveyor_p, counted with klayout.db, and the XOR is taken against the
clean GDS over every layer of the flattened cell, both in a one-off script
outside the project's checks. The M5 devices of the
extracted netlist are the pmos devices with gate and drain on B and source on
Y. The area is the figure of lvs.

.. list-table::
   :header-rows: 1
   :widths: 24 19 13 13 13 18

   * - tree
     - sha256 of ``build/gds/cccii.gds``
     - gates in cccii_conveyor_p
     - XOR polygons
     - M5 devices extracted
     - cccii area (µm²)
   * - clean
     - 3e079bc179430e41...
     - 18
     - 0
     - 8
     - 5679.3
   * - copy A (``make cells``)
     - 3e079bc179430e41...
     - 18
     - 0
     - 8
     - 5679.3
   * - copy B (``make cells gds``)
     - 7f6e92dc303535e4...
     - 12
     - 5613, on 15 layers
     - 2
     - 5555.8

Copy A's GDS of the conveyor is byte-equal to the clean one. The pmos row
of the clean layout holds M5 and M6 with 8 fingers each and one dummy at
each end (18 gates). Copy B's holds 2 + 8 fingers and the two dummies
(12 gates), and its extracted netlist has 22 pmos devices against 28.
