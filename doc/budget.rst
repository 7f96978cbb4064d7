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
alone. The project's own rows gain_mid_corners, bandwidth_mid_corners and
supply_current_corners run the ac and supply benches at the seven corners as
well, so each of those benches runs 47 times and the cmrr bench 40 times. A
row without samples runs 7 times.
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
   * - drc, lvs, pex and faults of 11 cells (``make signoff``)
     - 1
     - see basis
     - 82
     - measured, 41 s wall on two cores

3. Benches that are planned
===========================

The table gives the planned benches and faults. None of them can be measured
before it exists, so every figure of seconds is an estimate, except the
z_open fault, which runs the ac bench that exists. The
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
   * - shutdown (two operating points)
     - shutdown_current
     - 7
     - 0.4
     - 3
     - estimated
   * - startup (three 120 µs transients)
     - startup_time
     - 47
     - 10
     - 470
     - estimated
   * - noise, thd, psrr
     - noise, thd, own psrr row
     - 21
     - 1, 5 and 1
     - 49
     - estimated
   * - fault z_open (ac)
     - gain_mid
     - 40
     - 1.80
     - 72
     - the ac bench's measured seconds
   * - fault code_reversed (codes)
     - gain_monotonic
     - 47
     - 25
     - 1,175
     - review's figure
   * - fault startup_removed (startup)
     - startup_time
     - 47
     - 10
     - 470
     - estimated

4. Total
========

The benches and faults of Section 2 measure about 285 core-seconds, of which
the amplifier's benches and the m5_quarter fault take 193. The planned ones
of Section 3 add up to about 3,410 core-seconds, so a whole sign-off run
comes to about 3,700 core-seconds, or 31 minutes on two cores, under the
40-minute budget. The codes bench and its fault take 64% of it. At the
review's upper 37.8 s a codes run the total reaches about 4,900
core-seconds (41 minutes), so the codes bench and its fault must be measured
as soon as they exist, and the fault may have to run at tt alone, where it
already fails the row.

Outside the sign-off run, CI also runs ``make blocks`` (the block benches,
and the ac and supply benches at the seven corners) and ``make
cmrr-corners``, which runs the cmrr bench in 40 samples at each of the seven
corners and the probe deck in the 40 tt samples, 320 runs of about 0.33 s,
about 106 core-seconds.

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

The second run also holds ``make blocks``, which makes 42 ngspice runs of
the block benches outside the sign-off run.
