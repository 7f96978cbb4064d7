==========================
Potwell CCIA run budget
==========================

This document counts the ngspice runs of a whole sign-off run
(``make signoff``, which runs ``signoff run signoff/ccia.toml``) and the time
they take on one core, against the budget of 40 minutes on two cores (4,800
core-seconds). CI does not gate on time. It prints the minutes of its whole
run, pinned to cores 0 and 1, as the last line before the pending list.

The counts and seconds below are those of commit 5f251f2, where 13 cells
were drawn. From commit 161634c the bias generator is drawn too, so the
reference bench's seven runs use its extracted netlist and drc, lvs and pex
take 14 cells; its extracted run was not timed on one core yet.

1. Counting
===========

The spec check runs a row's bench once for each of the row's corners and
samples. Rows that share a bench share its runs. Each binding row holds at
the seven corners without samples and again, as its ``*_mismatch`` row, in 40
samples at tt, so the ac, supply and startup benches run 47 times each. The
cmrr and cmrr_stretch rows take 40 samples at each of the seven corners, 280
runs of the cmrr bench. The stretch row psrr takes 40 samples at tt.
shutdown_current runs at 27 C at each corner. The block rows and the stretch
row bandwidth_codes run at the seven corners.

The conveyor (cccii) and the active resistor (active_res) are drawn, so their
benches run on the netlists extracted with R and C. The reference bench runs
on the schematic of bias_gen, and the amplifier's benches run on the schematic
of ccia, until these cells are drawn (plan:cell:bias_gen, plan:cell:ccia).
The library holds 13 drawn cells, the 11 cells of its list together with
cccii and active_res.

The table gives the runs of each bench in one spec check.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 10

   * - bench
     - rows
     - netlist
     - runs
   * - conveyor
     - conveyor_ix_ratio, conveyor_iz_ratio, conveyor_rx, conveyor_x_offset, conveyor_bandwidth
     - cccii, extracted
     - 7
   * - resistor
     - resistor_ra
     - active_res, extracted
     - 7
   * - reference
     - reference_iref, reference_iss_mid
     - bias_gen, schematic
     - 7
   * - ac
     - gain_mid, bandwidth_mid and their mismatch rows
     - ccia, schematic
     - 47
   * - ac_codes
     - bandwidth_codes (stretch)
     - ccia, schematic
     - 7
   * - cmrr
     - cmrr, cmrr_stretch (stretch)
     - ccia, schematic
     - 280
   * - supply
     - supply_current and its mismatch row
     - ccia, schematic
     - 47
   * - shutdown
     - shutdown_current, at 27 C
     - ccia, schematic
     - 7
   * - startup
     - startup_time and its mismatch row
     - ccia, schematic
     - 47
   * - psrr
     - psrr (stretch)
     - ccia, schematic
     - 40
   * - total
     -
     -
     - 496

The spec check of ``signoff run signoff/ccia.toml --only spec`` on commit
5f251f2 wrote exactly these 496 run folders.

A fault costs the runs on its patched copy and its build. The faults check
plants each fault in a copy of the project and runs the fault's build there.
For a fault that names a spec row it then runs that row alone on the copy
(``signoff run --only =spec --items=ROW -j 1``), one simulation at a time, at
the row's corners and samples. The item must pass in the spec check of the
same run, so the faults check adds no clean run of the row. The build
``make cells gds`` writes every schematic and draws every layout.

The table gives the cost of each fault.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 42

   * - fault
     - fails
     - build
     - runs on the patched copy
   * - m5_quarter
     - spec:gain_mid
     - ``make cells gds``
     - 7 runs of the ac bench
   * - startup_removed
     - spec:startup_time
     - ``make cells gds``
     - 7 runs of the startup bench, each to 120 µs
   * - z_open
     - lvs:cccii
     - ``make gds``
     - lvs of the 13 cells
   * - centroid_broken
     - ``make check-centroid``
     - ``make gds``
     - the command, and once on a clean copy
   * - ring_removed, ring_strap_cut
     - ``make check-rings``
     - ``make gds``
     - the command for each, and once on a clean copy

The startup transient stops at a fixed 120 µs, so a run that never settles
costs no more than one that does.

2. Seconds per run
==================

Each deck was timed with ``taskset -c 6 ngspice -b run.sp`` in a folder that
holds the deck, its cells file and the .spiceinit that signoff writes beside
it (one thread). Every figure is the mean of three runs, taken in turn over
the decks. The decks are those that signoff wrote on commit 5f251f2 after
``make gds netlists``. The spec decks come from ``signoff run
signoff/ccia.toml --only spec``. The schematic decks of the drawn blocks come
from ``signoff sim signoff/ccia.toml conveyor --corner tt --schematic`` and
the same command for the resistor bench. The fault decks come from the faults
check of ``signoff run signoff/ccia.toml -v``. Other cores of the machine
carried other work during the runs, so the three values of a deck spread by
up to 41%.

The table gives the measured seconds of one run on one core.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 12 28

   * - bench
     - netlist
     - corner
     - mean s
     - three runs, s
   * - conveyor
     - cccii, schematic
     - tt
     - 0.173
     - 0.192, 0.168, 0.158
   * - conveyor
     - cccii, extracted with R and C
     - tt
     - 0.345
     - 0.353, 0.348, 0.333
   * - resistor
     - active_res, schematic
     - tt
     - 0.165
     - 0.167, 0.171, 0.157
   * - resistor
     - active_res, extracted with R and C
     - tt
     - 0.170
     - 0.134, 0.186, 0.189
   * - reference
     - bias_gen, schematic
     - tt
     - 0.294
     - 0.293, 0.304, 0.285
   * - ac (mid code)
     - ccia, schematic
     - tt
     - 0.288
     - 0.285, 0.284, 0.294
   * - ac (mid code)
     - ccia, schematic
     - tt sample 1
     - 0.235
     - 0.209, 0.304, 0.191
   * - ac_codes (16 sweeps)
     - ccia, schematic
     - tt
     - 1.995
     - 1.717, 1.950, 2.318
   * - cmrr
     - ccia, schematic
     - tt sample 1
     - 0.354
     - 0.313, 0.384, 0.365
   * - supply
     - ccia, schematic
     - tt
     - 0.507
     - 0.454, 0.622, 0.444
   * - supply
     - ccia, schematic
     - tt sample 1
     - 0.494
     - 0.466, 0.595, 0.421
   * - shutdown
     - ccia, schematic
     - tt, 27 C
     - 0.333
     - 0.302, 0.431, 0.265
   * - startup
     - ccia, schematic
     - tt
     - 2.998
     - 2.814, 3.529, 2.651
   * - startup
     - ccia, schematic
     - tt sample 1
     - 2.702
     - 3.105, 2.747, 2.256
   * - psrr
     - ccia, schematic
     - tt sample 1
     - 0.373
     - 0.350, 0.457, 0.312
   * - ac, fault m5_quarter
     - ccia, schematic
     - tt
     - 0.206
     - 0.191, 0.198, 0.229
   * - startup, fault startup_removed
     - ccia, schematic
     - tt
     - 1.800
     - 1.787, 1.775, 1.838

Extraction with R and C slows the conveyor bench by 0.345 s / 0.173 s = 1.99
and the resistor bench by 0.170 s / 0.165 s = 1.03. Both schematic runs take
about as long as a deck of one resistor with the same model libraries and
.spiceinit, 0.174 s (0.181 s, 0.172 s, 0.170 s), so the start of ngspice
makes most of them. The analysis time that ngspice itself reports
(``rusage all`` added to the conveyor deck, three runs) rises from 9.1 ms on
the schematic to 87.8 ms on the extraction, a factor of 9.7. The ratio 1.99
is therefore a ratio of whole runs, and it will be low for a bench that
spends most of its run in analysis.

3. Budget of the sign-off run
=============================

The table gives the runs and core-seconds of a whole sign-off run as it now
stands. The seconds of a bench are the larger of its tt and tt sample 1
figures in Section 2 where both were measured. The drawn checks and the faults check are taken from
the check times that ``time taskset -c 6,7 signoff run signoff/ccia.toml -v``
printed on commit 5f251f2, which are wall times on two cores and are doubled
to give core-seconds, an upper bound.

.. list-table::
   :header-rows: 1
   :widths: 34 10 16 12 28

   * - run
     - runs
     - s per run, one core
     - core-s
     - basis
   * - conveyor, extracted cccii
     - 7
     - 0.345
     - 2.4
     - measured, Section 2
   * - resistor, extracted active_res
     - 7
     - 0.170
     - 1.2
     - measured, Section 2
   * - reference, schematic bias_gen
     - 7
     - 0.294
     - 2.1
     - measured, Section 2
   * - ac, mid code
     - 47
     - 0.288
     - 13.5
     - measured, Section 2
   * - ac_codes, 16 sweeps
     - 7
     - 1.995
     - 14.0
     - measured, Section 2
   * - cmrr
     - 280
     - 0.354
     - 99.1
     - measured, Section 2
   * - supply
     - 47
     - 0.507
     - 23.8
     - measured, Section 2
   * - shutdown
     - 7
     - 0.333
     - 2.3
     - measured, Section 2
   * - startup
     - 47
     - 2.998
     - 140.9
     - measured, Section 2
   * - psrr
     - 40
     - 0.373
     - 14.9
     - measured, Section 2
   * - spec check, all benches
     - 496
     -
     - 314
     - sum of the rows above
   * - drc, lvs and pex of 13 cells
     - 1
     - 15 s, 15 s and 20 s wall
     - 100
     - measured, whole run
   * - faults check, six faults
     - 1
     - 46 s wall
     - 92
     - measured, whole run
   * - total
     -
     -
     - 506
     -

Within the faults check, m5_quarter simulates 7 × 0.206 s = 1.4 core-seconds
and startup_removed 7 × 1.800 s = 12.6 core-seconds. A build of
``make gds netlists`` took 2.2 s on one core (2.19 s, 2.09 s, 2.24 s,
``taskset -c 6 make gds netlists`` after removing build/gds and build/cells,
commit 5f251f2).

The count agrees with the measured runs. The table gives the whole and
partial sign-off runs that were measured.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 16 16

   * - commit
     - command
     - wall
     - core-s (user and sys)
     - spec check
   * - 5f251f2
     - ``time taskset -c 6,7 signoff run signoff/ccia.toml -v``
     - 3 min 56 s
     - 388
     - 181 s
   * - 5f251f2
     - ``time taskset -c 6,7 signoff run signoff/ccia.toml --only spec``
     - 2 min 50 s
     - 315
     - 170 s
   * - 2abe84a
     - ``signoff run signoff/ccia.toml`` on 8 cores, not pinned
     - 1 min 23 s
     - not recorded
     - 54 s

The spec check alone used 315 core-seconds against the 314 counted above. The
whole run on two cores used 388 core-seconds, 8% of the budget.

4. Estimate after extraction of the amplifier
=============================================

The cell ccia is not drawn yet (plan:cell:ccia), so the cost of its benches
on the extraction can only be estimated. The estimate scales each schematic
run by the conveyor's measured slowdown of 1.99. The check column holds the
same decks with the ccia schematic's cccii and active_res replaced by the
extracted subcircuits of the conveyor and resistor decks, with bias_gen and
the amplifier's own wiring left as schematic. These were timed as in
Section 2 (``taskset -c 6 ngspice -b run.sp``, three runs, commit 5f251f2).

The table gives both for each amplifier bench.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 14 14 14

   * - bench
     - runs
     - schematic, s
     - scaled by 1.99, s
     - scaled, core-s
     - check deck, s (three runs)
     - check deck, core-s
   * - ac
     - 47
     - 0.288
     - 0.57
     - 26.9
     - 0.570 (0.756, 0.519, 0.435)
     - 26.8
   * - ac_codes
     - 7
     - 1.995
     - 3.97
     - 27.8
     - 6.663 (7.228, 6.485, 6.276)
     - 46.6
   * - cmrr
     - 280
     - 0.354
     - 0.70
     - 197.2
     - 0.859 (1.023, 0.752, 0.802)
     - 240.6
   * - supply
     - 47
     - 0.507
     - 1.01
     - 47.4
     - 1.432 (1.668, 1.124, 1.505)
     - 67.3
   * - shutdown
     - 7
     - 0.333
     - 0.66
     - 4.6
     - 0.787 (0.769, 0.606, 0.988)
     - 5.5
   * - startup
     - 47
     - 2.998
     - 5.97
     - 280.4
     - 12.863 (14.202, 10.860, 13.527)
     - 604.6
   * - psrr
     - 40
     - 0.373
     - 0.74
     - 29.7
     - 1.004 (1.135, 0.815, 1.063)
     - 40.2
   * - total
     - 475
     -
     -
     - 614
     -
     - 1,032

The check decks run 2.0 to 4.3 times as long as the schematic, more than the
scaled 1.99 wherever analysis time dominates. The startup transient slows by
4.3 and ac_codes by 3.3. The scaled figures are therefore a lower estimate,
and the check decks still leave out the parasitics of bias_gen and of the
amplifier's wiring.

Two items stay open. The cost of ac_codes on the extracted ccia is only an
estimate, 3.97 s a run scaled and 6.66 s on the check deck, until ccia is
drawn. The codes bench, which sets the code through the register for
gain_monotonic and gain_span, is not built yet (plan:cell:gain_reg,
ccia:spec:gain_monotonic). Its figure is the design review's 12.7 s to 37.8 s
a run on the schematic, measured with two ngspice threads a run (Potwell CCIA
design review table, case R7), taken here at 25 s.

5. Total
========

The table gives the estimate of a whole sign-off run once ccia is drawn and
the planned benches exist, with every schematic run scaled by 1.99.

.. list-table::
   :header-rows: 1
   :widths: 36 10 14 12 28

   * - run
     - runs
     - s per run, one core
     - core-s
     - basis
   * - conveyor, resistor, reference
     - 21
     - 0.345, 0.170, 0.585
     - 7.7
     - measured, reference scaled
   * - amplifier benches of Section 4
     - 475
     - see Section 4
     - 614
     - scaled
   * - codes (gain_monotonic, gain_span and their mismatch rows)
     - 47
     - 49.8
     - 2,338
     - 25 s scaled
   * - noise, thd
     - 14
     - 2.0 and 10
     - 84
     - estimated at 1 s and 5 s on the schematic from the ac and startup runs, scaled
   * - faults check as now, its two spec faults scaled
     - 1
     - see Section 3
     - 106
     - measured, scaled
   * - fault code_reversed (gain_monotonic at the seven corners)
     - 7
     - 49.8
     - 348
     - 25 s scaled
   * - drc, lvs and pex of 15 cells
     - 1
     -
     - 310
     - 100 core-s scaled by area, about 39,000 µm² against the 12,600 µm² of the whole run in Section 3
   * - total
     -
     -
     - 3,810
     -

The estimate comes to about 3,810 core-seconds, or 32 minutes on two cores,
under the 40-minute budget. The codes bench and its fault take 70% of it. The
area of ccia is the estimate of Potwell CCIA block layouts, Section 5.

The estimate exceeds the budget on either of two counts. With the codes run
at the review's upper 37.8 s it reaches about 5,180 core-seconds (43
minutes). With the ratios of the check decks, 1,032 core-seconds for the
amplifier benches and the startup bench's 4.3 for the codes bench and its
fault, it reaches about 7,330 core-seconds (61 minutes). The codes bench and
ac_codes must therefore be timed on the extracted ccia as soon as it exists.

6. CI targets outside the sign-off run
======================================

CI also runs the unit tests, the own checks and the studies. The table gives
each target's time, measured with ``/usr/bin/time taskset -c 6,7 make
TARGET`` on commit 5f251f2, one after the other after the whole sign-off run
of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - target
     - wall, s
     - core-s (user and sys)
   * - ``make test``
     - 57.3
     - 57.6
   * - ``make fit``
     - 2.3
     - 4.1
   * - ``make loop-sizing``
     - 0.6
     - 0.7
   * - ``make sweeps``
     - 1.1
     - 1.8
   * - ``make checks``
     - 9.9
     - 9.8
   * - ``make loop-bench``
     - 3.7
     - 4.1
   * - ``make loop-extraction``
     - 5.7
     - 6.1
   * - ``make analysis``
     - 5.6
     - 6.6
   * - ``make blocks``
     - 20.6
     - 28.5
   * - ``make cmrr-corners``
     - 14.3
     - 25.0
   * - ``make power``
     - 35.0
     - 59.4
   * - ``make extraction``
     - 10.7
     - 13.6
   * - total
     - 166.7
     - 217.2

With the whole sign-off run these targets take 6 min 43 s on two cores. The
install steps of CI were not timed.
