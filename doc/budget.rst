==========================
Potwell CCIA run budget
==========================

This document counts the ngspice runs of a whole sign-off run
(``make signoff``) and the time they take on one core, against the budget of
40 minutes on two cores (4,800 core-seconds). CI does not gate on time. It
prints the minutes of its whole run, pinned to cores 0 and 1, as the last line
before the pending list.

1. Counting
===========

signoff run judges a row with samples in its 40 mismatch samples at tt
alone. The project's own rows gain_mid_corners, bandwidth_mid_corners,
supply_current_corners and startup_time_corners run the ac, supply and
startup benches at the seven corners as well, so each of those benches runs
47 times, and the cmrr and psrr benches 40 times. A row without samples runs
7 times. A planted fault that fails a spec row simulates that row on the
patched copy, and the faults check also runs every such row once on the
clean design, one run at a time, to show that it passes there.
Rows that share a bench share its runs. A planted fault that fails a spec row
is taken to simulate that row again at every corner and sample, which is the
most it can cost. The startup transient stops at 120 µs and the codes
transient clocks the register only during its 16 writes, so each run has a
fixed length whether it settles or not.

2. Benches that exist
=====================

The table gives the runs that exist now. The seconds were measured on this
machine with ``taskset -c 5 ngspice -b DECK``, one thread, as the mean of
three runs of the deck that the named target wrote, on commit c87b657 unless
another is named. The block benches were timed on the decks that ``make
signoff`` wrote at tt, and the amplifier's benches on those it wrote for tt
sample 1. The
sign-off checks are taken from the check times that ``signoff run`` prints,
which are wall times on two cores and are doubled to give core-seconds.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 16 18

   * - run
     - runs
     - s per run, one core
     - core-s
     - basis
   * - loop bench, one corner (``make loop-bench``)
     - 9
     - 0.30
     - 2.7
     - measured
   * - RA sweep, 11 points (``make sweeps``)
     - 1
     - 0.09
     - 0.1
     - measured
   * - device fit, saturation deck (``make fit``)
     - 14
     - 0.18
     - 2.5
     - measured
   * - device fit, triode deck (``make fit``)
     - 7
     - 0.07
     - 0.5
     - measured
   * - conveyor block bench, schematic (rows of cccii)
     - 7
     - 0.24
     - 1.7
     - measured, commit b87cd57
   * - reference block bench, schematic (rows of bias_gen)
     - 7
     - 0.39
     - 2.7
     - measured, commit b87cd57
   * - ac, 16 AC sweeps a run (gain_mid, bandwidth_mid and their corner rows)
     - 47
     - 1.80
     - 85
     - measured, commit d839538
   * - cmrr, two AC points (cmrr, cmrr_stretch)
     - 40
     - 0.33
     - 13
     - measured, commit d839538
   * - supply, three operating points (supply_current and its corner row)
     - 47
     - 0.48
     - 23
     - measured, commit d839538
   * - fault m5_quarter (ac, the gain_mid row in the tt samples)
     - 40
     - 1.80
     - 72
     - measured per run, commit d839538
   * - fault z_open (a GDS build and lvs of the conveyor)
     - 1
     - see basis
     - 15
     - estimated from the drc and lvs times of ``make signoff``
   * - resistor, two operating points (resistor_ra, on the extracted active_res)
     - 7
     - 0.1
     - 1
     - estimated from the RA sweep's 0.09 s
   * - shutdown, two operating points (shutdown_current, 27 C)
     - 7
     - 0.57
     - 4
     - measured, commit 9199089
   * - startup, three 120 µs transients (startup_time and its corner row)
     - 47
     - 4.42
     - 208
     - measured, commit 9199089
   * - psrr, two AC points (own stretch row psrr)
     - 40
     - 0.68
     - 27
     - measured, commit 9199089
   * - faults startup_removed and startup_removed_corners (startup, never settling)
     - 47
     - 3.1
     - 146
     - 124 s for the 40 runs of the first in ``make signoff`` on commit 9199089
   * - clean runs of the faulted rows (gain_mid, startup_time, startup_time_corners)
     - 87
     - 1.80 and 4.42
     - 279
     - counted from the seconds above
   * - drc, lvs, pex and faults of 11 cells (``make signoff``)
     - 1
     - see basis
     - 82
     - measured, 41 s wall on two cores

3. Benches that are planned
===========================

The table gives the planned benches and faults. None of them can be measured
before it exists, so every figure of seconds is an estimate. The
codes bench uses the review's measured 12.7 s to 37.8 s a run (CCIA design
review, case R7), taken at 25 s. The others are scaled from the loop bench's
0.30 s for an operating point, a DC step and an AC point on six devices, to an
extracted amplifier of about 50 devices and some hundreds of parasitics.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 12 10 16

   * - bench or fault
     - rows
     - runs
     - s per run, one core
     - core-s
     - basis
   * - codes (register through d_cosim)
     - gain_monotonic, gain_span
     - 47
     - 25
     - 1,175
     - review's figure
   * - noise, thd
     - noise, thd
     - 14
     - 1 and 5
     - 42
     - estimated
   * - clean run of gain_monotonic for the fault code_reversed
     - gain_monotonic
     - 47
     - 25
     - 1,175
     - review's figure
   * - fault code_reversed (codes)
     - gain_monotonic
     - 47
     - 25
     - 1,175
     - review's figure

4. Total
========

The benches and faults of Section 2 count about 970 core-seconds. The planned
ones of Section 3 add about 3,570, so a whole sign-off run comes to about
4,540 core-seconds, or 38 minutes on two cores, under the 40-minute budget
but close to it. The codes bench, its fault and the fault's clean run take
78% of it. At the review's upper 37.8 s a codes run the total reaches about
6,340 core-seconds (53 minutes), so the codes bench and its fault must be
measured as soon as they exist, and the fault may have to run its row at tt
alone, where it already fails.

Outside the sign-off run, CI also runs ``make blocks`` (the block benches,
and the ac and supply benches at the seven corners) and ``make
cmrr-corners``, which runs the cmrr bench in 40 samples at each of the seven
corners and the probe deck in the 40 tt samples, 320 runs of about 0.33 s,
about 106 core-seconds, and ``make power``, which runs the shutdown and
startup benches at the seven corners, the psrr bench and its step study in
the 40 tt samples and four single runs, about 110 core-seconds by the
seconds above. ``make extraction`` runs the conveyor and resistor benches
at the seven corners on the schematic and on both extractions, 42 runs of
well under a second.

5. Measured CI run
==================

The table gives the CI runs (``bash .ci/run`` on a clean clone, empty HOME),
each pinned to cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - commit
     - whole run
     - ``make signoff``
     - spec rows simulated
   * - c87b657
     - 1 min 27 s
     - 22 s
     - none
   * - 9930792
     - 2 min 21 s
     - 39 s
     - the block rows, 14 runs of the conveyor and reference benches
   * - b2ce35d
     - 6 min 26 s
     - 3 min 28 s
     - the block rows and the amplifier's ac, cmrr and supply rows (spec 93 s, faults 114 s)
   * - 21cfa41
     - 10 min 44 s
     - 6 min 10 s
     - adds shutdown, startup and psrr (spec 228 s, faults 141 s)
   * - 85f70e9
     - 11 min 35 s
     - 6 min 44 s
     - adds the drawn cccii and active_res and the resistor row (drc 28 s, lvs 17 s, pex 28 s, spec 242 s, faults 161 s)

On commit f9961aa drc, lvs and pex take in two more cells, cccii and
active_res, with R and C; in ``make signoff`` on this machine they took 11 s,
5 s and 12 s for all thirteen cells, against 10 s, 4 s and 8 s for eleven on
commit b6ea033. The fault z_open adds one GDS build and one lvs run.

The second run also holds ``make blocks``, which makes 42 ngspice runs of
the block benches outside the sign-off run; the third adds the amplifier's
benches to it and ``make cmrr-corners``.
