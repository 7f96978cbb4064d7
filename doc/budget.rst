==========================
Potwell CCIA run budget
==========================

This document counts the ngspice runs of a whole sign-off run
(``make signoff``, which runs ``signoff run signoff/ccia.toml``) and the time
they take on one core, against the budget of 40 minutes on two cores (4,800
core-seconds). CI does not gate on time. It prints the minutes of the
sign-off run and of its whole run, pinned to cores 0 and 1.

From commit 6ebdb3c the amplifier ccia is drawn, so every bench of the
amplifier runs on its netlist extracted with R and C. The whole sign-off run
of ``make signoff`` on commit 1a67301, pinned to cores 0 and 1, took 46 min
57 s, over the budget by 17%. Commit ed70c88 adds the noise and thd
benches. The CI run on a clean clone of commit 5d1c8d4, with an empty HOME
and nothing else running on the machine, took 74 min 47 s in the sign-off
run and 84 min 16 s in all on cores 0 and 1. Neither the 40 minutes of the
sign-off run nor the plan's 60 minutes for the whole CI run on a 2-core
machine is met, and both stay open in signoff/pending
(plan:budget:signoff_time and plan:budget:ci_time).

1. Counting
===========

The spec check runs a row's bench once for each of the row's corners and
samples. Rows that share a bench share its runs. Each binding row holds at
the seven corners without samples and again, as its ``*_mismatch`` row, in 40
samples at tt, so the ac, supply, startup and codes benches run 47 times
each. The cmrr and cmrr_stretch rows take 40 samples at each of the seven
corners, 280 runs of the cmrr bench. The stretch row psrr takes 40 samples at
tt. shutdown_current runs at 27 C at each corner. The block rows and the
stretch rows bandwidth_codes, noise and thd run at the seven corners. The
stretch row ib reads the supply bench's runs and adds none.

The table gives the runs of each bench in one spec check. The spec check of
the CI run on commit ed70c88 (``make signoff``) wrote exactly these 557 run
folders.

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
     - bias_gen, extracted
     - 7
   * - ac
     - gain_mid, bandwidth_mid and their mismatch rows
     - ccia, extracted
     - 47
   * - ac_codes
     - bandwidth_codes (stretch)
     - ccia, extracted
     - 7
   * - codes
     - gain_monotonic, gain_span and their mismatch rows
     - ccia, extracted
     - 47
   * - cmrr
     - cmrr, cmrr_stretch (stretch)
     - ccia, extracted
     - 280
   * - supply
     - supply_current and its mismatch row, ib (stretch)
     - ccia, extracted
     - 47
   * - shutdown
     - shutdown_current, at 27 C
     - ccia, extracted
     - 7
   * - startup
     - startup_time and its mismatch row
     - ccia, extracted
     - 47
   * - psrr
     - psrr (stretch)
     - ccia, extracted
     - 40
   * - noise
     - noise (stretch)
     - ccia, extracted
     - 7
   * - thd
     - thd (stretch)
     - ccia, extracted
     - 7
   * - total
     -
     -
     - 557

A fault costs its build and the runs on its patched copy. The faults check
plants each fault in a copy of the project, runs the fault's build there and,
for a fault that names a spec row, runs that row alone on the copy at the
row's seven corners. The table gives the cost of each fault.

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
   * - code_reversed
     - spec:gain_monotonic
     - ``make rtl``
     - 7 runs of the codes bench
   * - z_cut_gain
     - spec:gain_mid
     - ``make gds``
     - 7 runs of the ac bench
   * - z_cut_lvs, z_open
     - lvs:ccia, lvs:cccii
     - ``make gds``
     - LVS of the copy
   * - centroid_broken, ring_removed, ring_strap_cut
     - own checks
     - ``make gds``
     - the own check's command

2. Seconds per run
==================

The figures of this section were taken on the extracted amplifier of commit
1a67301, before the distribution's cascode MNC was added. That netlist held
7,273 resistors and 869 capacitors around its 225 devices (the one of the CI
run on commit ed70c88 holds 7,211 resistors and 941 capacitors, Potwell CCIA
block layouts, Section 7). 5,190 of the resistors join 322 pieces of VSS, 60 of which meet
more than 50 others, and 1,110 more join 208 pieces of VDD. A Newton
iteration costs about 10 ms on this netlist. With the VSS pieces merged into one node (a
copy made for the measurement alone, not signed off) the startup bench's
code 8 took 8.6 s in place of 37.6 s, so the dense VSS mesh sets most of the
cost. The VSS bridges between the blocks' rings are not its cause: with only
one bridge from each block to the bias generator and one to the own ring, the
extraction still held 5,226 VSS resistors.

Each deck was timed with ``taskset -c N ngspice -b run.sp`` in a copy of its
tt run folder of ``make signoff`` on commit 1a67301, with the kit's
.spiceinit and one thread, one run each, while other cores carried other
work. The decks of cmrr, shutdown and startup were changed in the copy as
commit 0b71f32 changes them, and the codes deck's figure is that of its
options in 0b71f32. The table gives each bench's seconds a run before and
after the shortening of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - bench
     - first timed, s
     - now, s
     - what changed
   * - conveyor
     - 0.32
     - 0.32
     - nothing
   * - resistor
     - 0.16
     - 0.16
     - nothing
   * - reference
     - 1.91
     - 1.91
     - nothing
   * - ac
     - 3.79
     - 2.01
     - gmin stepping first, 10 points a decade
   * - ac_codes
     - 60.48
     - 32.15
     - gmin stepping first, 10 points a decade
   * - codes
     - 74.18
     - 37.78
     - gmin stepping first, Gear at steps of at most 200 ns with a charge tolerance of 1e-12 C, edges of 100 ns
   * - cmrr
     - 6.56
     - 2.28
     - gmin stepping first, the differential drive altered in place without reading the circuit again
   * - supply
     - 9.72
     - 4.36
     - gmin stepping first
   * - shutdown
     - 6.12
     - 6.12
     - nothing
   * - startup
     - about 112
     - 32.44
     - Gear at steps of at most 1 µs; the first figure is three times the 37.6 s of code 8 alone
   * - psrr
     - 9.10
     - 4.19
     - gmin stepping first

The first figures were timed on the working trees of commits 6ebdb3c to
1a67301 before the changes of Section 3, that of shutdown on 1a67301's deck
as run, and that of startup from one code of the deck.

3. Shortening
=============

Each change keeps the corners, samples and codes of every row and holds the
figures that it moves within the accuracy given here. Each comparison is one
run at tt on the extracted amplifier.

- Direct iteration failed at every operating point of the powered-on
  benches at tt, and gmin stepping followed. ``.option noopiter`` starts with
  gmin stepping, which gives the same operating point (cmrr 123.21 dB
  either way, supply 16.115 µA) in about half the time. The shutdown and
  startup benches keep direct iteration: started with gmin stepping, the
  powered-down operating point fell back at ss_cold and ss_hot to a
  transient whose end read 0.38 µA of leakage, against 1.76 pA by direct
  iteration at ss_cold. A later extraction of the same layout, whose pieces
  of REF were numbered otherwise, fell back by direct iteration too and read
  15 µA, because the powered-down amplifier holds some nodes by leakage
  alone. With every node given 1e15 Ω to ground (``.option rshunt``, commit
  d7bb169) the ss corners converged and sf fell back instead (1.67 µA). Both
  benches now add up to 1000 direct iterations (``itl1``). On the extracted
  netlist of that run the shutdown bench then converged at all seven corners
  without the fallback, 6.0 pA (ss_cold, ss_hot) to 39.3 pA (ff_cold,
  ff_hot), and the startup bench at tt, sf, ss_cold and ff_cold, 4.15 µs
  to 6.37 µs.
- The ac sweeps take 10 points a decade in place of 20. In the ac_codes
  bench the bandwidth at code 8 moved from 1338.7 kHz to 1341.5 kHz, and
  the least over the codes from 1191.9 kHz to 1192.8 kHz.
- The startup bench integrates with Gear's method at steps of at most 1 µs
  in place of the trapezoidal rule at 0.1 µs. Against a run at 0.02 µs
  (1.324 µs trapezoidal, 1.327 µs Gear, code 8), Gear at 1 µs read
  1.125 µs and the trapezoidal rule at 0.1 µs read 1.621 µs, because the
  trapezoidal rule left the output 0.8% low 2.6 µs after the release.
  Either error is under 0.5 µs against the 100 µs row. The trapezoidal rule
  at 1 µs rang and read 21.6 µs.
- The codes bench integrates with Gear's method at steps of at most 200 ns,
  with a charge tolerance of 1e-12 C, and its sources and code bridges have
  edges of 100 ns. The gain of each code moved by 0.04 dB at most against
  the trapezoidal rule at 100 ns with 10 ns edges, and the least step from
  0.3631 dB to 0.3629 dB. At steps of 1 µs the gains came to depend on the
  order of writing, by 0.003 dB to 0.02 dB at code 0 on the schematic,
  which the codes bench's test refuses above 0.001 dB, so the step stays at
  200 ns.
- The cmrr bench alters the input sources' AC values in place for the
  differential drive, so ngspice does not read the circuit again; the
  figures are unchanged (77.80 dB at tt sample 1).

Some changes were tried and left out, each on the same runs. KLU in place of
ngspice's sparse solver took 33.9 s for the cmrr bench against 6.2 s and
failed to find the startup bench's operating point by gmin or source
stepping. Backward Euler (Gear of order 1) made the codes bench slower
(44.5 s) and the startup bench too (13.4 s for code 8 against 9.2 s). A
larger transient tolerance (trtol = 30) changed nothing, and a charge
tolerance of 1e-11 C saved a further 10% at 0.01 dB more error. Edges of
200 ns without the charge tolerance left the codes bench at 1,635 time
points and 69.7 s, and edges of 500 ns with the events of a slot further
apart took 36.9 s against 35.1 s at 100 ns (both at steps of 1 µs).

4. Budget of the sign-off run
=============================

The table gives the runs and core-seconds of a whole sign-off run with the
seconds of Section 2.

.. list-table::
   :header-rows: 1
   :widths: 30 10 16 14

   * - run
     - runs
     - s per run, one core
     - core-s
   * - conveyor, resistor, reference
     - 21
     - 0.32, 0.16, 1.91
     - 17
   * - ac
     - 47
     - 2.01
     - 94
   * - ac_codes
     - 7
     - 32.15
     - 225
   * - codes
     - 47
     - 37.78
     - 1,776
   * - cmrr
     - 280
     - 2.28
     - 638
   * - supply
     - 47
     - 4.36
     - 205
   * - shutdown
     - 7
     - 6.12
     - 43
   * - startup
     - 47
     - 32.44
     - 1,525
   * - psrr
     - 40
     - 4.19
     - 168
   * - faults with spec rows: m5_quarter, z_cut_gain (ac), startup_removed, code_reversed
     - 28
     - 2.01, 2.01, 32.44, 37.78
     - 520
   * - total of the runs
     -
     -
     - 5,210

The runs count 5,210 core-seconds, 43 minutes on two cores, before the
builds, extractions and LVS runs of the faults and the drc, lvs and pex
checks. In ``make signoff`` on commit 1a67301 the spec check took 2,390 s,
the faults check 422 s and drc, lvs and pex 110 s, 46 min 57 s in all. The
codes and startup benches take 63% of the runs' time, 73% with their
faults.

The table does not count the 14 runs of the noise and thd benches. Their
seconds on the extracted amplifier are given in Potwell CCIA noise and
distortion, Section 7. In the CI run on commit ed70c88 the spec check took
4,715 s, the faults check 514 s and drc, lvs and pex 134 s, and the whole
sign-off run 87 min 10 s. Other runs loaded the machine at the time (a
500-sample study on four other cores), so these times are not a budget
figure. The quiet CI run on commit 5d1c8d4 took 74 min 47 s for the whole
sign-off run. Its split between the checks was not kept.

5. CI targets outside the sign-off run
======================================

CI also runs the unit tests, the own checks and the studies: ``make test``,
``make fit``, ``make loop-sizing``, ``make sweeps``, ``make checks``, ``make
loop-bench``, ``make loop-extraction``, ``make analysis``, ``make blocks``,
``make power``, ``make extraction``, ``make cmrr-corners``, ``make
codes-check``, ``make rows`` and ``make model-check``. On commit 5f251f2
these took 2 min 47 s. From commit cba0072 CI also runs ``make datasheet``,
and from commit ed70c88 ``make noise``. Neither was timed alone. ``make
extraction`` now also runs the amplifier's ac, supply, shutdown and startup
benches at the seven corners on the
schematic and extracted with C alone, and the cmrr bench in its 280 samples
on the schematic; its amplifier figures with R and C are read from the run
of ``make signoff``. ``make test`` took 1 min 20 s on two cores on the working
tree after commit 1d9c6f6. The other targets were not timed
one by one on the drawn amplifier.
