==============================================
Potwell CCIA amplifier
==============================================

This document describes the amplifier cell ccia, its pins, its benches and
the figures of the specification's rows. The amplifier is drawn from
commit 6ebdb3c (Potwell CCIA block layouts, Section 7), and every row is
judged on its netlist extracted with R and C; Section 3.2 gives those
figures. Section 3.3 and Sections 4 to 7 give figures on the schematic from
the runs that they name, mostly ``make signoff`` (``signoff run
signoff/ccia.toml`` after the build) on commit 2abe84a. Section 3.4 gives
the 500 mismatch samples on the extracted amplifier. Sections 8 and 9 give
the crossings of supply, temperature and process and the gain over VC on the
extracted amplifier. Section 11 keeps the record of earlier runs.

1. Design
=========

1.1 Function
------------

The CCIA is a current-conveyor instrumentation amplifier with a differential
output. Two current-controlled conveyors take the inputs on their Y
terminals. Their X terminals are joined, so the differential input voltage
lies across the two X resistances and sets the current ix = (INP - INN)/(2 Rx).
Each conveyor copies its X current to its Z output, and each Z output drives
one device of a matched triode pair returned to REF. OUTP carries +ix and
OUTN carries -ix, so OUTP - OUTN = 2 ix RA and the differential gain is
RA/Rx. The input and output common mode is REF (1.65 V).

1.2 Blocks
----------

cells/ccia.spice is written by ``make cells`` from the instance tables of
potwell/sizing.toml. The table lists its instances. The blocks themselves
are described in Potwell CCIA blocks at schematic level.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - instance
     - block
     - connections
   * - XC1
     - cccii
     - Y at INP, Z at OUTP, X on the shared net X, rails PB and NB from XB
   * - XC2
     - cccii
     - Y at INN, Z at OUTN, X on the shared net X, rails PB and NB from XB
   * - XR
     - active_res
     - the triode pair between OUTP and OUTN, sources at REF, gates at VC
   * - XB
     - bias_gen
     - the reference, the DAC and the distribution, with REF, PD and CODE0 to CODE3, driving the rails PB (ISS sources) and NB (ISS sinks)

The sizing reader takes an instance only in a cell whose generator is ccia,
ties every port of the placed cell to a port or net of the amplifier, and
refuses ``m`` on an instance, so a repeated block is a repeated instance
(tests/test_sizing.py).

1.3 Gain setting
----------------

The gain is set in two ways. The 4-bit code sets the conveyors' bias ISS
through the bias generator's binary DAC, ISS = (1 + code) Iref/5, and so
sets Rx (gain by current). The control voltage VC sets the gate drive of the
triode pair and so sets RA (gain by voltage). RB in the bias generator is a
triode device at the gate drive of the triode pair at VC = VDD, so RA and Rx
track over process, temperature and supply at nominal VC. At mid code (8)
and VC = VDD the gain is 20.22 dB at tt. Section 6 gives the gain at every
code.

2. Pins
=======

The table lists the pins of ccia in the order of its subcircuit line. They
are those of Potwell CCIA architecture, Section 1.4.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 50

   * - pin
     - direction
     - level
     - function
   * - VDD
     - supply
     - 3.3 V
     - positive supply
   * - VSS
     - supply
     - 0 V
     - ground, also the substrate
   * - INP
     - input
     - analog, common mode at REF
     - non-inverting input, Y terminal of XC1
   * - INN
     - input
     - analog, common mode at REF
     - inverting input, Y terminal of XC2
   * - OUTP
     - output
     - analog, about REF
     - positive output, Z output of XC1 into the triode pair
   * - OUTN
     - output
     - analog, about REF
     - negative output, Z output of XC2 into the triode pair
   * - REF
     - input
     - 1.65 V from a low-impedance source
     - mid-rail reference, which returns the output current and feeds the bias generator's reference
   * - VC
     - input
     - analog, VDD for nominal gain
     - gain control voltage at the gates of the triode pair
   * - PD
     - input
     - 3.3 V CMOS, active high
     - power-down of the bias generator (Section 7.1)
   * - CODE0 to CODE3
     - input
     - 3.3 V CMOS
     - gain code, CODE0 the least significant bit

Note that REF carries the output current and the reference's current, so it
counts in the supply current.

3. Specification figures
========================

3.1 Rows
--------

The specification holds every row at VDD = 3.3 V and VC = VDD, with 1 pF
from each output to VSS. Each binding row is judged at the seven corners
without mismatch, and its row named ROW_mismatch holds the same figure in
each of 40 fixed-seed mismatch samples at tt. The cmrr row and the stretch
row cmrr_stretch take their 40 samples at every corner, because the
common-mode gain exists only through mismatch. The shutdown_current row is
judged at each process corner at 27 C.

Because the specification now holds every binding row at the seven corners,
the project's own rows gain_mid_corners, bandwidth_mid_corners,
supply_current_corners and startup_time_corners are gone from commit
2abe84a. The sign-off ac bench sweeps the mid code alone. Gain and bandwidth
at every code have their own deck, benches/ac_codes.sp, held by the stretch
row bandwidth_codes of the project's own (the least bandwidth over the 16
codes at least 500 kHz, at the seven corners). The project's own stretch row
psrr holds the 40 tt samples to 40 dB, because the specification has no
PSRR row (Section 7.4).

3.2 Figures of the rows
-----------------------

The table gives every row of the specification and the project's own rows
with the figure nearest its limit, its corner or sample, and the least and
greatest, on the amplifier extracted with R and C, from the CI run on commit
ed70c88 (``make signoff``). The table is written by ``make rows``
(potwell/analysis/rows_table.py) from that run's values. Every binding row
is met, and so are the stretch rows thd and area and the project's own
stretch rows bandwidth_codes, psrr and ib. The stretch rows cmrr_stretch
(122 of the 280 samples under 80 dB) and noise (all seven corners over
100 nV/rtHz) are missed.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 20 20

   * - row
     - limit
     - judged
     - worst
     - least to greatest
   * - gain_mid
     - 17 dB to 23 dB
     - seven corners
     - 19.43 dB (ss_cold, layout)
     - 19.43 dB (ss_cold) to 20.31 dB (ff_hot)
   * - gain_mid_mismatch
     - 17 dB to 23 dB
     - 40 tt samples
     - 18.6 dB (tt sample 39, layout)
     - 18.6 dB (tt sample 39) to 20.62 dB (tt sample 30)
   * - bandwidth_mid
     - at least 500 kHz
     - seven corners
     - 983 kHz (ss_hot, layout)
     - 983 kHz (ss_hot) to 1973 kHz (ff_cold)
   * - bandwidth_mid_mismatch
     - at least 500 kHz
     - 40 tt samples
     - 1314 kHz (tt sample 38, layout)
     - 1314 kHz (tt sample 38) to 1373 kHz (tt sample 22)
   * - cmrr
     - at least 50 dB
     - 40 samples at each of 7 corners
     - 70.34 dB (ss_cold sample 6, layout)
     - 70.34 dB (ss_cold sample 6) to 135.2 dB (ss_hot sample 8)
   * - gain_monotonic
     - at least 0.01 dB
     - seven corners
     - 0.3391 dB (ff_cold, layout)
     - 0.3391 dB (ff_cold) to 0.3872 dB (ss_hot)
   * - gain_monotonic_mismatch
     - at least 0.01 dB
     - 40 tt samples
     - 0.3412 dB (tt sample 22, layout)
     - 0.3412 dB (tt sample 22) to 0.3863 dB (tt sample 39)
   * - gain_span
     - at least 8 dB
     - seven corners
     - 17.84 dB (ff_cold, layout)
     - 17.84 dB (ff_cold) to 19.86 dB (ss_hot)
   * - gain_span_mismatch
     - at least 8 dB
     - 40 tt samples
     - 18.54 dB (tt sample 34, layout)
     - 18.54 dB (tt sample 34) to 19.64 dB (tt sample 39)
   * - supply_current
     - at most 60 uA
     - seven corners
     - 32.84 uA (ff_cold, layout)
     - 21.22 uA (ss_cold) to 32.84 uA (ff_cold)
   * - supply_current_mismatch
     - at most 60 uA
     - 40 tt samples
     - 28.58 uA (tt sample 30, layout)
     - 21.65 uA (tt sample 39) to 28.58 uA (tt sample 30)
   * - shutdown_current
     - at most 1 uA
     - seven corners, at temp = 27
     - 3.977e-05 uA (ff_cold temp=27, layout)
     - 6.732e-06 uA (ss_cold temp=27) to 3.977e-05 uA (ff_hot temp=27)
   * - startup_time
     - at most 100 us
     - seven corners
     - 7.292 us (ss_cold, layout)
     - 4.224 us (ff_hot) to 7.292 us (ss_cold)
   * - startup_time_mismatch
     - at most 100 us
     - 40 tt samples
     - 6.661 us (tt sample 9, layout)
     - 4.44 us (tt sample 4) to 6.661 us (tt sample 9)
   * - cmrr_stretch (stretch)
     - at least 80 dB
     - 40 samples at each of 7 corners
     - 70.34 dB (ss_cold sample 6, layout)
     - 70.34 dB (ss_cold sample 6) to 135.2 dB (ss_hot sample 8)
   * - noise (stretch)
     - at most 100 nV/rtHz
     - seven corners
     - 226.6 nV/rtHz (ss_hot, layout)
     - 163.9 nV/rtHz (ff_cold) to 226.6 nV/rtHz (ss_hot)
   * - thd (stretch)
     - at most 1 %
     - seven corners
     - 0.04235 % (ss_cold, layout)
     - 0.02435 % (ff_hot) to 0.04235 % (ss_cold)
   * - area (stretch)
     - at most 50,000 um2
     - the drawn cell
     - 44,945 um2 (the bounding box of ccia, layout)
     - 44,945 um2 (the bounding box of ccia) to 44,945 um2 (the bounding box of ccia)
   * - conveyor_ix_ratio
     - 0.9 to 1.1
     - seven corners
     - 0.9275 (ss_cold, layout)
     - 0.9275 (ss_cold) to 1.028 (ff_hot)
   * - conveyor_iz_ratio
     - 0.9 to 1.1
     - seven corners
     - 1.033 (ff_cold, layout)
     - 1.025 (ss_hot) to 1.033 (ff_cold)
   * - conveyor_rx
     - 6.8 kOhm to 17 kOhm
     - seven corners
     - 9.02 kOhm (ff_cold, layout)
     - 9.02 kOhm (ff_cold) to 12.34 kOhm (ss_hot)
   * - conveyor_x_offset
     - -2 mV to 2 mV
     - seven corners
     - 0.5165 mV (ff_hot, layout)
     - -0.4005 mV (ss_cold) to 0.5165 mV (ff_hot)
   * - conveyor_bandwidth
     - at least 2.5 MHz
     - seven corners
     - 19.47 MHz (ss_hot, layout)
     - 19.47 MHz (ss_hot) to 25.23 MHz (ff_cold)
   * - reference_iref
     - 0.5 uA to 1.6 uA
     - seven corners
     - 0.7222 uA (ss_hot, layout)
     - 0.7222 uA (ss_hot) to 1.109 uA (ff_cold)
   * - reference_iss_mid
     - 0.9 uA to 3 uA
     - seven corners
     - 1.348 uA (ss_hot, layout)
     - 1.348 uA (ss_hot) to 2.075 uA (ff_cold)
   * - bandwidth_codes (stretch)
     - at least 500 kHz
     - seven corners
     - 870.5 kHz (ss_hot, layout)
     - 870.5 kHz (ss_hot) to 1765 kHz (ff_cold)
   * - psrr (stretch)
     - at least 40 dB
     - 40 tt samples
     - 44.05 dB (tt sample 6, layout)
     - 44.05 dB (tt sample 6) to 87.68 dB (tt sample 16)
   * - ib (stretch)
     - at most 20 nA
     - seven corners
     - 17.5 nA (ff_hot, layout)
     - 5.007 nA (fs) to 17.5 nA (ff_hot)
   * - resistor_ra
     - 55 kOhm to 178 kOhm
     - seven corners
     - 158.8 kOhm (ss_hot, layout)
     - 79.19 kOhm (ff_cold) to 158.8 kOhm (ss_hot)

The shutdown row runs at 27 C, so ff_cold and ff_hot read the same
39.8 pA. In the startup bench the powered-down operating point of tt samples
18, 32, 34, 37 and 40 converged only through ngspice's transient fallback,
which signoff notes, so those samples' start-up times (5.28 µs to 6.21 µs)
start from the state where the fallback ended. Every corner of the startup
and shutdown benches and the worst startup sample (9) converged without it.
Both benches give every node 1e15 Ω to ground and allow up to 1000 direct
iterations for that operating point (Potwell CCIA run budget, Section 3).

3.3 Figures per corner
----------------------

The table gives the rows without samples at each corner on the schematic,
from ``make signoff`` on commit 2abe84a, with the input bias current (ib_na,
the larger input current at code 8) that the supply bench prints beside
them. The input bias current predates the cascode MNC of the bias
generator's distribution, which cut it to 5.0 nA to 17.5 nA after
extraction (Section 3.2).

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (kHz)
     - least bandwidth over the codes (kHz)
     - supply current (µA)
     - start-up (µs)
     - input bias current (nA)
   * - tt
     - 20.22
     - 1373
     - 1239
     - 26.40
     - 3.88
     - 107.2
   * - ss_hot
     - 20.36
     - 1009
     - 908
     - 21.80
     - 4.66
     - 74.1
   * - ss_cold
     - 19.73
     - 1458
     - 1315
     - 21.86
     - 4.95
     - 124.8
   * - ff_hot
     - 20.52
     - 1335
     - 1203
     - 30.82
     - 2.84
     - 98.4
   * - ff_cold
     - 19.93
     - 2025
     - 1832
     - 33.84
     - 3.11
     - 168.3
   * - sf
     - 20.26
     - 1276
     - 1151
     - 24.11
     - 4.26
     - 96.0
   * - fs
     - 20.19
     - 1482
     - 1338
     - 29.07
     - 3.55
     - 120.8

The gain spreads 0.80 dB over the corners. The bandwidth is least at ss_hot,
where RA is greatest, and the least bandwidth over the codes lies at code 0
at every corner.

3.4 500 mismatch samples
------------------------

The rows with samples are judged in 40 fixed-seed samples. ``make
mismatch-500`` runs the cmrr, ac and codes benches in 500 samples at tt on the
amplifier extracted with R and C (``signoff sim signoff/ccia.toml cmrr ac
codes --corner tt --samples 500 -j 2``), pinned to two cores, and holds each
sample to the limits of every row with samples whose figure these benches
print. Sample k takes seed k, so the first 40 samples are those of ``make
signoff`` on the same netlist. The study is run outside CI and gates
nothing, because the rows themselves are judged in their 40 samples.

The table gives each row's worst sample, which is the one nearest its
limit, with the mean and the standard deviation (divided by N - 1) of the
figure over the 500 samples and the count of samples under the row's min
and over its max. The rows cmrr and cmrr_stretch hold the same figure. The
report (``build/mismatch_500/report.md``) lists every sample that misses a
row with its figure, and gives the run count and the one-core seconds. The
seconds of a run are the time from the write of its command file to the
last write of its log, summed over the runs.

The figures come from ``signoff sim signoff/ccia.toml cmrr ac codes --corner
tt --samples 500 -j 6 --out RUN`` on commit 8a930a0, whose cells and
sizes are those of ed70c88 (the CI run of Section 3.2) and whose ac bench
adds the parameter vc of Section 9 at its default, VDD, with the report
written by ``python -m potwell.analysis.mismatch_500 --run RUN``. The run
took six cores in place of the target's two, so that it ended within the
working day, and the CI run of commit 4cb29fc held the other two cores
meanwhile: six runs at a time on six cores, so no two shared a core, but
with every core of the machine busy the summed seconds are likely above a
quiet machine's. It made 1,506 runs in 31,384 one-core seconds (88 min
wall), of which the codes bench took 28,028 s, about 56 s a run; on two
cores the target would take about 4.4 h. signoff sim's own summary of the
same run prints the same range of each row (for example 18.601 dB to
20.94 dB for gain_mid_mismatch and 67.587 dB to 129.34 dB for cmrr, 226
samples outside cmrr_stretch), so the worst figures and the miss count were
read twice.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst sample
     - mean
     - standard deviation
     - under the min
     - over the max
   * - gain_mid_mismatch
     - 17 dB to 23 dB
     - 18.6012 dB (sample 39)
     - 19.98 dB
     - 0.3988 dB
     - 0
     - 0
   * - bandwidth_mid_mismatch
     - at least 500 kHz
     - 1296.38 kHz (sample 81)
     - 1338 kHz
     - 14.86 kHz
     - 0
     - no max
   * - cmrr
     - at least 50 dB
     - 67.5873 dB (sample 144)
     - 83.21 dB
     - 9.256 dB
     - 0
     - no max
   * - gain_monotonic_mismatch
     - at least 0.01 dB
     - 0.33433 dB (sample 280)
     - 0.3642 dB
     - 0.01044 dB
     - 0
     - no max
   * - gain_span_mismatch
     - at least 8 dB
     - 18.1803 dB (sample 151)
     - 19.11 dB
     - 0.3476 dB
     - 0
     - no max
   * - cmrr_stretch (stretch)
     - at least 80 dB
     - 67.5873 dB (sample 144)
     - 83.21 dB
     - 9.256 dB
     - 226
     - no max

Every binding row holds in every one of the 500 samples. The least margin
is the cmrr row's, 17.6 dB above its 50 dB at sample 144 (67.59 dB), against
the least of the first 40 samples, which are those of ``make signoff`` at tt,
of 72.04 dB (sample 6). The CMRR in dB is the log of a difference of
mismatches and is not normal, so its mean and standard deviation only
locate the spread; the count is the figure that tells: 226 of the 500
samples (45%) read under the 80 dB of the stretch row cmrr_stretch, which
stays in signoff/pending. The report lists all 226 with their figures; the
ten lowest are samples 144 (67.59 dB), 216 (68.44 dB), 41 (69.05 dB), 331
(69.23 dB), 259 (69.42 dB), 329 (70.40 dB), 43 (70.49 dB), 274 (71.07 dB),
186 (71.27 dB) and 461 (71.54 dB). The gain at mid code spreads 0.40 dB
(one standard deviation) about 19.98 dB, so its worst sample, 18.60 dB at
sample 39, lies 3.5 standard deviations below the mean and 1.6 dB above the
row's 17 dB.
The same sample with the same figure, 18.6 dB, is the worst of the 40 of
``make signoff`` (Section 3.2), as the shared seeds would have it.
The bandwidth at mid code, the least step and the span lie far from their
limits in every sample.

4. Benches
==========

Each bench is a plain ngspice deck that reads only source voltages, source
currents and node voltages, and refuses a code outside 0 to 15
(tests/test_block_benches.py). The table lists the amplifier's benches.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - bench
     - drive and load
     - prints
   * - benches/ac.sp
     - 0.5 V AC on each input in opposition about REF (1 V differential), VC at VDD unless the bench parameter vc sets it (Section 9), 1 pF from each output to VSS, the code by DC sources at 3.3 V levels, mid code (8) alone
     - gain_mid_db at 1 kHz and bw_mid_khz
   * - benches/ac_codes.sp
     - as ac.sp, stepped over the 16 codes with alterparam
     - gain_db_codeN and bw_khz_codeN at every code, and bw_least_khz, the least bandwidth over the codes
   * - benches/codes.sp
     - the register rtl/gain_reg.v through d_cosim, with analog-to-digital bridges on its clock, reset, enable and data and digital-to-analog bridges to 3.3 V levels on CODE0 to CODE3 and PD; a wake-up write and then each code 0 to 15 written in turn, and a 10 mV differential DC step 3 µs after each write, read 2 µs later, in one 86.1 µs transient with Gear integration and steps of at most 200 ns
     - gain_db_codeN, the output step over the input step at every code, step_min_db, the least step between adjacent codes, and span_db, code 15 less code 0
   * - benches/cmrr.sp
     - 1 V AC on both inputs in phase, then 0.5 V on each in opposition, at 1 kHz and code 8
     - cmrr_1k_db, the differential output per volt of differential input over that per volt of common mode
   * - benches/supply.sp
     - operating points at codes 0, 15 and 8 with the inputs at REF
     - idd_0_ua, idd_15_ua, idd_mid_ua and idd_max_ua, each the current drawn out of VDD plus that drawn out of REF, a source that absorbs current counting zero, and ib_na, the larger input current at code 8
   * - benches/shutdown.sp
     - operating points with PD at VDD at codes 0 and 15
     - idd_pd_0_ua and idd_pd_15_ua, counted as in supply.sp, and idd_pd_ua, the larger
   * - benches/startup.sp
     - release of PD from the powered-down operating point with a 10 mV differential input, at codes 0, 8 and 15
     - t_settle_us, the longest settling time of the three codes, and the distance from the final value at the stop
   * - benches/psrr.sp
     - 1 V AC on VDD alone at 1 kHz and code 8, VC on its own still source, then the differential drive
     - psrr_1k_db, the differential gain over the supply's gain to the differential output

Without mismatch the two conveyors are alike and the common-mode output is
solver residue of about 1e-12 V/V, so the cmrr bench floors the common-mode
gain at 1e-12 of the differential gain and reads 240 dB at a corner without
mismatch. The figure means something only in a mismatch sample, and the same
holds for psrr.

5. Hand comparisons
===================

Each figure below is held to a hand form or a second simulation by ``make
blocks``, ``make cmrr-corners`` or ``make power``. Each of them runs in CI
and fails when a figure departs beyond its limit. The table gives the figures of those
runs on commit f9961aa, whose sizes stand unchanged at commit 2abe84a.

.. list-table::
   :header-rows: 1
   :widths: 20 38 12 15 15

   * - figure
     - hand form or second simulation
     - limit
     - bench
     - hand or second figure
   * - gain at tt, code 8
     - RA at VDS = 0 over the conveyor's Rx at the reference's ISS (Potwell CCIA loop hand analysis, Section 7)
     - 1 dB
     - 20.22 dB
     - 20.08 dB
   * - supply current at code 15, tt
     - 2 (ISS source + 2 IX) + 2 ISS + 3 Iref from the block benches
     - 5%
     - 26.40 µA
     - 25.94 µA
   * - input bias current, tt
     - ISS source less ISS sink at code 8 from the reference bench
     - 10%
     - 107.2 nA
     - 107.8 nA
   * - CMRR, tt sample 27
     - (K1 + K2) / (2 (K1 - K2)), the reference paper's Eqs. (16) and (17), with each conveyor's K solved from the gm, gds and gmb of that sample
     - 6 dB, same sign
     - 71.3 dB
     - 73.4 dB
   * - shutdown current at code 15, tt
     - the blocks alone at the levels that power-down gives them (benches/shutdown_blocks.sp)
     - 25%
     - 7.95 pA
     - 7.95 pA
   * - start-up at code 0, tt
     - the DAC's unit current charging the gates on NB and PB (Section 7.2)
     - factor of 2
     - 3.88 µs
     - 5.48 µs
   * - PSRR, tt sample 27
     - a 10 mV step on VDD in a transient, read at the output 40 µs later (benches/psrr_step.sp)
     - 3 dB
     - 47.30 dB
     - 47.32 dB

The budget of Potwell CCIA architecture, Section 4.2, gives 28.6 µA at code
15 at tt with ILSB = 0.2 µA and Iref = 1 µA. The conveyors draw ISS source +
2 IX each, because the Y branch takes the ISS source's current from VDD, and
the X branch and its Z copy take IX each. The ISS source carries 5.5% to
8.2% more than the sink over the corners (Potwell CCIA blocks at schematic
level, Section 3.3), and that difference is the input bias current.

In the CMRR hand form K1 - K2 sets the common-mode gain. ``make
cmrr-corners`` prints the form in every tt sample and holds the worst one.
How far it departs in the other samples was read on commit d839538 (Section
9.2).

6. Gain over the codes
======================

The table gives the ac_codes bench at tt (``make signoff`` on commit
2abe84a) at the codes 0, 8 and 15, and the span and smallest step at the
seven corners.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (dB)
     - code 8 (dB)
     - code 15 (dB)
     - span (dB)
     - smallest step (dB)
   * - tt
     - 4.46
     - 20.22
     - 23.60
     - 19.14
     - 0.364
   * - ss_hot
     - 4.02
     - 20.36
     - 23.91
     - 19.89
     - 0.382
   * - ss_cold
     - 4.27
     - 19.73
     - 23.04
     - 18.77
     - 0.357
   * - ff_hot
     - 4.66
     - 20.52
     - 23.93
     - 19.27
     - 0.366
   * - ff_cold
     - 5.23
     - 19.93
     - 23.07
     - 17.84
     - 0.340
   * - sf
     - 4.35
     - 20.26
     - 23.68
     - 19.34
     - 0.368
   * - fs
     - 4.59
     - 20.19
     - 23.53
     - 18.93
     - 0.359

Every step is positive, and the smallest lies between codes 14 and 15 at
every corner. The bandwidth rises with the code, from 1239 kHz at code 0 to
1399 kHz at code 15 at tt.

The rows gain_monotonic and gain_span are judged on the codes bench, which
writes each code through the register (Section 4). The table gives its
figures at the seven corners, from ``signoff run signoff/ccia.toml -j 2`` on
the tree that adds the bench (parent commit b9a3afe).

.. list-table::
   :header-rows: 1

   * - corner
     - smallest step (dB)
     - span (dB)
   * - tt
     - 0.366
     - 19.16
   * - ss_hot
     - 0.383
     - 19.90
   * - ss_cold
     - 0.359
     - 18.78
   * - ff_hot
     - 0.367
     - 19.28
   * - ff_cold
     - 0.341
     - 17.85
   * - sf
     - 0.370
     - 19.35
   * - fs
     - 0.361
     - 18.94

In the 40 tt samples the smallest step reads 0.347 dB (sample 15) to
0.381 dB, and the span 18.56 dB (sample 35) to 19.96 dB. The gain of each
code lies 0.007 dB to 0.022 dB above the ac_codes figure at 1 kHz at tt, the
gap growing with the code, against the 0.2 dB that ``make codes-check``
allows (``make codes-check`` on the same tree). With either settling time of
a slot lengthened from 3 µs or 2 µs to 20 µs (``signoff sim
signoff/ccia.toml codes --schematic --samples 0 --at tcode=20e-6``, and
likewise tinput), each figure of the bench moved by less than 0.001 dB at
every corner.

7. Power-down, start-up and supply rejection
============================================

7.1 Power-down
--------------

PD (active high, 3.3 V levels) drives switches in the bias generator alone,
and every switch is in the sizing file. In power-down each bias rail goes towards
the source and well of the devices on it, so no junction is forward-biased
and no path runs from VDD into REF (CCIA design review, case S1). The table
lists the switches.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - switch
     - gate
     - in power-down
   * - MQN
     - PD
     - pulls NG, the reference's nmos mirror gate, to VSS
   * - MQB
     - PD
     - pulls NB, the ISS sinks' and distribution's gate rail, to VSS
   * - MQP
     - PDB
     - pulls PB, the ISS sources' gate rail, to VDD
   * - MQM
     - PDB
     - pulls PM, the DAC's gate rail, to VDD
   * - MQG
     - PD
     - pulls PG, the reference pair's gate rail, to REF, where that pair's sources and well sit
   * - MSE
     - PD
     - opens the supply of the start-up device MS
   * - MKE
     - PDB
     - opens the source of the start-up kick MK
   * - MKU
     - PDB
     - holds the kick's gate KX at VDD, ready for the release
   * - MXP, MXN
     - PD
     - the inverter that gives PDB

The triode pair stays on through VC, which holds OUTP and OUTN at REF.

7.2 Start-up
------------

The bias generator has two start-up paths. In power-down MKU holds KX at
VDD. When PD falls, MKE closes and MK (gate KX) pulls PG down, which turns
the pmos pair on. As NG rises, MKD pulls KX to VSS and MK opens. Once the
reference runs KX stays at VSS, and no branch of the kick carries current.
The start-up device MS (0.3/10 µm, from VDD through MSE into NG with its
gate at PG) stays for a power-on with PD low, where the kick does not act.
No bench covers that case yet, and at ss_cold MS alone did not start the
reference within the 119 µs simulated (Section 11.3).

The startup bench (benches/startup.sp) starts from the PD = 1 operating point
with a fixed 10 mV differential input, releases PD at 1 µs and stops at
120 µs with steps of at most 0.1 µs, at codes 0, 8 and 15. The final value of
each code is the operating point at that code with PD = 0, and the settling
time is the last time the differential output lies outside 1% of it, less
the release. A run that never enters the band reads 119 µs, the time
simulated after the release. t_settle_us is the longest of the three codes.
Beside it the bench prints the differential output's distance from its final
value at the end of the run, the largest of the three codes, in percent
(error_end_pct) and in millivolts (error_end_mv). A circuit that never starts
reads 119 µs and 100% in every sample, but its distance in millivolts is the
final value, which mismatch moves from sample to sample, so signoff judges
startup_time_mismatch as a plain fail and not as 40 equal samples.
The table gives each code at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (µs)
     - code 8 (µs)
     - code 15 (µs)
   * - tt
     - 3.88
     - 1.06
     - 0.99
   * - ss_hot
     - 4.66
     - 1.41
     - 1.21
   * - ss_cold
     - 4.95
     - 1.20
     - 1.01
   * - ff_hot
     - 2.84
     - 0.96
     - 0.83
   * - ff_cold
     - 3.11
     - 0.77
     - 0.63
   * - sf
     - 4.26
     - 1.19
     - 0.97
   * - fs
     - 3.55
     - 1.03
     - 0.88

The 40 tt samples read 3.48 µs to 4.17 µs (startup_time_mismatch), against
100 µs. Code 0 is the slowest at every corner, because the DAC's unit current
alone charges the rails. The hand estimate charges NB from VSS with the unit
current into MND and then pulls PB from VDD with MNP's copy, each through
2/3 Cox W L of the gates on its rail. On commit f9961aa it gives 5.48 µs at
tt, code 0, against 3.88 µs simulated (``make power``).

7.3 Shutdown
------------

The shutdown bench (benches/shutdown.sp) takes operating points with PD at
VDD at codes 0 and 15 and counts the current drawn out of VDD plus that drawn
out of REF, a source that absorbs current counting zero. The row runs at
27 C at each process corner, so the hot and cold corners of a process read
alike. The table gives both codes.

.. list-table::
   :header-rows: 1

   * - process corner
     - code 0 (pA)
     - code 15 (pA)
   * - tt
     - 2.68
     - 7.95
   * - ss
     - 0.85
     - 0.94
   * - ff
     - 18.41
     - 99.81
   * - sf
     - 4.88
     - 26.22
   * - fs
     - 2.62
     - 3.17

The largest, 0.1 nA at ff, lies four orders under the 1 µA row. As a second
simulation, benches/shutdown_blocks.sp puts each block alone at the levels
that power-down gives it, on sources of its own. At tt and code 15 the
blocks sum to the amplifier's 7.95 pA (``make power`` on commit f9961aa).

7.4 Supply rejection
--------------------

The psrr bench (benches/psrr.sp) drives VDD alone with 1 V AC at 1 kHz and
code 8, with VC on its own still source, and then the inputs differentially.
psrr_1k_db is the differential gain over the supply's gain to the
differential output. As for CMRR, without mismatch the supply reaches the
differential output only as solver residue, so the figure means something
only in a mismatch sample. The 40 tt samples read 47.3 dB (sample 27) to
76.4 dB against the 40 dB of the stretch row psrr.

The supply reaches the output through ISS. RB has its gate at VDD, so that it
tracks RA with VC at VDD, and ISS rises with VDD. The differential output
offset of a sample scales with ISS, so the supply's gain is about the
magnitude of the offset times dlnISS/dVDD. On commit f9961aa dlnISS/dVDD is
1.95 /V from the reference bench at 3.0 V and 3.6 V at tt, and the output
offset's spread over the 40 samples is σ = 16.5 mV. At three times that
spread the form gives 40.5 dB, the bound from which the stretch row's 40 dB
is taken. A 10 mV step on VDD in a transient, read at the output 40 µs later
(benches/psrr_step.sp), gives 47.32 dB at sample 27 against 47.30 dB from the
AC run (``make power`` on commit f9961aa).

7.5 Supply range
----------------

The shutdown and startup benches run at 3.0 V and 3.6 V at tt, ss_cold and
ff_hot with the amplifier's other benches in ``make crossings``, which
replaces ``make supply-range`` (Section 8). On the extracted amplifier the
shutdown current reads 6.2 pA to 59.7 pA and the start-up takes 17.99 µs at
most (ss_cold, 3.0 V, code 0).

8. Crossings of supply, temperature and process
===============================================

8.1 Runs
--------

The specification binds every row at 3.3 V and studies VDD from 3.0 V to
3.6 V (Potwell CCIA architecture, Section 2). ``make crossings``
(potwell/analysis/crossings.py, outside CI) runs the ac, codes, supply,
startup, shutdown, reference and conveyor benches once and the cmrr bench in
the 40 samples of its rows at tt, ss_cold and ff_hot, each at 3.0 V and
3.6 V. Every bench runs on the extracted netlist of its cell, the conveyor
and reference benches on the drawn cccii and bias_gen. The study reads each
row's limits from signoff/ccia.limits.toml and signoff/ccia.toml and judges
every figure against its row. The shutdown_current row runs at 27 C, as at
3.3 V, and the cmrr rows are judged in their worst sample. The mismatch rows
of the other benches hold the same limits as their rows without samples, so
they are not repeated. A corner outside the specification's corners or a
supply outside 3.0 V to 3.6 V stops the study before any run, with a message
that names it.

A miss of a binding row or of a row of the project's own fails the study
unless a row plan:crossing:ROW_3v0_CORNER of signoff/pending keeps it, and
such a pending row under which nothing misses fails too. A miss of a stretch
row is listed and gates nothing. The report (build/crossings/report.md) also
gives ISS, the codes bench's gain and the start-up time at the ends of the
code, the check of the resistor and capacitor corners (Section 8.5) and the
gain over VC (Section 9).

On commit ed70c88 with this change, ``taskset -c 6,7 make crossings`` made
300 ngspice runs in 2,454 one-core seconds, extraction included, and passed.
Every figure of Sections 8 and 9 is from that run unless another command is
named. An earlier run on the same tree gave the same figures to the printed
digits but for the shutdown and startup rows, which moved by up to 0.6 µs
(startup at tt and 3.0 V, 10.31 µs against 10.89 µs) and 0.01 pA. Both
benches start from the powered-down operating point, and the cause of the
move was not traced. A third run, ``taskset -c 4,5 make crossings`` on a
clean clone of commit 527b756 (the same cells and benches), made 300 runs in
2,697 one-core seconds and passed; it gave the same figures to the printed
digits but again for shutdown and startup, which read 6.20 pA to 59.55 pA
and 3.02 µs to 17.99 µs (startup at tt and 3.0 V 10.97 µs, shutdown at tt
and 3.6 V 11.76 pA against 11.88 pA).

8.2 Figures
-----------

The table gives each row at each crossing on the extracted cells. The cmrr
rows give the worst of the 40 samples with its number in brackets, and a
figure in bold misses its row.

.. list-table::
   :header-rows: 1
   :widths: 19 13 11 11 11 11 11 11

   * - row
     - limit
     - tt, 3.0 V
     - tt, 3.6 V
     - ss_cold, 3.0 V
     - ss_cold, 3.6 V
     - ff_hot, 3.0 V
     - ff_hot, 3.6 V
   * - gain_mid
     - 17 dB to 23 dB
     - 20.26
     - 19.78
     - 19.80
     - 19.15
     - 20.57
     - 20.14
   * - bandwidth_mid
     - at least 500 kHz
     - 729.9
     - 1927
     - 638.2
     - 2209
     - 794.4
     - 1791
   * - cmrr
     - at least 50 dB
     - 67.66 (36)
     - 76.41 (14)
     - 64.98 (6)
     - 68.65 (40)
     - 69.74 (36)
     - 78.02 (17)
   * - gain_monotonic
     - at least 0.01 dB
     - 0.302
     - 0.337
     - 0.272
     - 0.296
     - 0.396
     - 0.340
   * - gain_span
     - at least 8 dB
     - 20.39
     - 18.00
     - 73.46
     - 17.22
     - 20.35
     - 18.28
   * - supply_current
     - at most 60 µA
     - 12.61
     - 40.73
     - 8.25
     - 37.23
     - 16.99
     - 44.72
   * - shutdown_current (pA)
     - at most 1 µA
     - 7.09
     - 11.88
     - 6.18
     - 7.24
     - 26.24
     - 59.67
   * - startup_time
     - at most 100 µs
     - 10.89
     - 3.76
     - 17.99
     - 4.26
     - 7.27
     - 3.02
   * - cmrr_stretch (stretch)
     - at least 80 dB
     - **67.66** (36)
     - **76.41** (14)
     - **64.98** (6)
     - **68.65** (40)
     - **69.74** (36)
     - **78.02** (17)
   * - conveyor_ix_ratio
     - 0.9 to 1.1
     - 0.916
     - 1.051
     - **0.847**
     - 1.005
     - 0.968
     - 1.087
   * - conveyor_iz_ratio
     - 0.9 to 1.1
     - 1.029
     - 1.028
     - 1.029
     - 1.028
     - 1.029
     - 1.029
   * - conveyor_rx
     - 6.8 kΩ to 17 kΩ
     - 10.93
     - 10.55
     - 9.71
     - 9.35
     - 12.04
     - 11.66
   * - conveyor_x_offset
     - -2 mV to 2 mV
     - -1.46
     - 1.48
     - **-2.04**
     - 1.20
     - -0.89
     - 1.88
   * - conveyor_bandwidth
     - at least 2.5 MHz
     - 21.72
     - 22.25
     - 24.32
     - 24.96
     - 19.58
     - 20.03
   * - reference_iref
     - 0.5 µA to 1.6 µA
     - **0.427**
     - 1.377
     - **0.284**
     - 1.294
     - 0.567
     - 1.491
   * - reference_iss_mid
     - 0.9 µA to 3 µA
     - **0.799**
     - 2.576
     - **0.532**
     - 2.410
     - 1.063
     - 2.798
   * - ib (stretch)
     - at most 20 nA
     - 4.31
     - 11.02
     - 0.80
     - **24.93**
     - 9.11
     - **27.27**

Every binding row is met at every crossing. The bandwidth is least at
ss_cold and 3.0 V (638.2 kHz), where ISS at mid code is 0.53 µA. The supply
current is greatest at ff_hot and 3.6 V (44.7 µA). A run of the supply bench
at ff_cold and 3.6 V, outside the crossings, reads 55.0 µA against 60 µA
(``signoff sim signoff/ccia.toml supply ac_codes --corner ff_cold --samples 0
--at vdd=3.6`` on the same tree). Start-up is slowest at ss_cold and 3.0 V
(17.99 µs at code 0), where Iref and so the DAC's unit current are 0.39 of
their 3.3 V values. The least CMRR sample reads 64.98 dB (ss_cold, 3.0 V,
sample 6) against 70.34 dB at 3.3 V (ss_cold, sample 6, Section 3.2). The stretch row
cmrr_stretch misses at every crossing, as it does at 3.3 V, and the stretch
row ib misses at
3.6 V at ss_cold and ff_hot, where ISS and so the difference between the
ISS source and sink are greatest. Six figures of the project's own block
rows miss at 3.0 V, and each is kept as a listed case (Section 8.3).

The codes bench steps its input 3 µs after each write and reads it 2 µs
later, which suits the 3.3 V corners (Section 6). At 3.0 V ISS settles more
slowly after a write, because Iref is about half of its 3.3 V value. At
ss_cold the slot of code 0, which the bench reads 8 µs to 10 µs after the
wake-up write, also comes before the amplifier has started at code 0
(17.99 µs), so the bench reads -49.88 dB at code 0 and a span of 73.46 dB.
Both rows are met either way. The table gives the bench's figures at 3.0 V
beside a run with the input stepped 20 µs after each write (``signoff sim
signoff/ccia.toml codes --samples 0 --at vdd=3.0 --at tcode=2e-5`` with
``--corner ss_cold`` and with ``--corner tt,ff_hot``, on the same tree).

.. list-table::
   :header-rows: 1

   * - corner at 3.0 V
     - code 0 (dB)
     - code 0, settled (dB)
     - smallest step (dB)
     - smallest step, settled (dB)
     - span (dB)
     - span, settled (dB)
   * - tt
     - 3.59
     - 3.52
     - 0.302
     - 0.396
     - 20.39
     - 20.47
   * - ss_cold
     - -49.88
     - 3.06
     - 0.272
     - 0.401
     - 73.46
     - 20.53
   * - ff_hot
     - 3.89
     - 3.89
     - 0.396
     - 0.392
     - 20.35
     - 20.35

8.3 Kept cases
--------------

The table lists the misses of the project's own rows, each kept as a row of
signoff/pending with its figure and cause. No design change was made for
them (Section 8.4).

.. list-table::
   :header-rows: 1
   :widths: 38 14 14 34

   * - pending row
     - figure
     - limit
     - cause
   * - plan:crossing:reference_iref_3v0_tt
     - 0.427 µA
     - at least 0.5 µA
     - RB's gate overdrive, 0.45 V at 3.0 V against 0.75 V at 3.3 V
   * - plan:crossing:reference_iref_3v0_ss_cold
     - 0.284 µA
     - at least 0.5 µA
     - RB's gate overdrive, 0.33 V at 3.0 V against 0.64 V at 3.3 V
   * - plan:crossing:reference_iss_mid_3v0_tt
     - 0.799 µA
     - at least 0.9 µA
     - ISS at mid code follows Iref (1.87 Iref)
   * - plan:crossing:reference_iss_mid_3v0_ss_cold
     - 0.532 µA
     - at least 0.9 µA
     - ISS at mid code follows Iref (1.87 Iref)
   * - plan:crossing:conveyor_ix_ratio_3v0_ss_cold
     - 0.847
     - at least 0.9
     - the top Z diode leaves M2 0.51 V from drain to source against M1's 1.09 V
   * - plan:crossing:conveyor_x_offset_3v0_ss_cold
     - -2.04 mV
     - at least -2 mV
     - the X port carries M2's shortfall against M6, about 205 nA over Rx

8.4 Causes and mends
--------------------

The study deck benches/crossings_probe.sp reads the operating points on the
schematic (``signoff sim signoff/ccia.toml crossings_probe --schematic
--corner tt,ss_cold,ff_hot --at vdd=3.0,3.3,3.6`` on the same tree). Its
Iref at 3.0 V is 0.42694 µA at tt and 0.28418 µA at ss_cold, within 0.1% of
the extracted figures above. bias_gen runs at code 15 with the testbench of
the reference bench. One conveyor hangs on its rails, and a second sits on
ideal rails at 1.8 µA, as in the conveyor bench.

RB sets Iref as the drop across it, the ΔVGS of the pmos pair, over its
resistance. Its gate sits at VDD and its source near REF, so its overdrive
falls by 0.3 V from 3.3 V to 3.0 V while the drop moves by 5 mV. The table
gives RB's operating point.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - RB overdrive (V)
     - RB drop (mV)
     - RB (kΩ)
     - Iref (µA)
   * - tt
     - 3.0
     - 0.449
     - 43.1
     - 100.9
     - 0.427
   * - tt
     - 3.3
     - 0.752
     - 48.4
     - 55.5
     - 0.871
   * - tt
     - 3.6
     - 1.055
     - 53.4
     - 38.8
     - 1.379
   * - ss_cold
     - 3.0
     - 0.334
     - 32.9
     - 115.8
     - 0.284
   * - ss_cold
     - 3.3
     - 0.637
     - 38.4
     - 52.5
     - 0.732
   * - ss_cold
     - 3.6
     - 0.941
     - 44.0
     - 34.0
     - 1.295
   * - ff_hot
     - 3.0
     - 0.564
     - 52.3
     - 92.2
     - 0.567
   * - ff_hot
     - 3.3
     - 0.867
     - 57.3
     - 56.9
     - 1.006
   * - ff_hot
     - 3.6
     - 1.169
     - 62.2
     - 41.7
     - 1.492

RB's resistance rises nearly as its overdrive falls, so Iref at 3.0 V is
about half of its 3.3 V value, and ISS at mid code follows. The gain holds at
3.0 V (Section 8.2), because RA's overdrive at VC = VDD falls in the same
way. A mend must lift Iref at ss_cold and 3.0 V by 1.76 times. A wider RB
lifts Iref by that factor at every supply, and the gain with it, because Rx
falls as ISS rises. The gain span over the codes gives about 0.8 dB of gain
per dB of ISS (19.14 dB for 16 times ISS at tt, Section 6), so gain_mid at
3.3 V would rise by about 3.9 dB to about 23.6 dB to 24.4 dB at the seven
corners, against its 23 dB. A triode pair made wider in step holds the gain,
but then the supply current at ff_cold and 3.3 V rises from 33.7 µA to about
59 µA against the 60 µA of supply_current, and Iref at ff_cold reads about
1.95 µA against the 1.6 µA of reference_iref. A gate level for RB that does
not follow VDD keeps Iref, but RB then no longer tracks RA at VC = VDD, and
the gain moves with VDD. Each mend therefore misses a row at 3.3 V or leaves
supply_current under 1 µA of margin, so the reference cases are kept.
These figures are estimates from the runs above, and no mend was simulated.

The conveyor bench derives IX/ISS from the block's VDD current. M1 is
diode-connected, so its drain sits a gate-source voltage above Y. M2's drain
is the drain and gate of the top Z diode MZT1, which sits VSG(MZT1) below
VDD, so M2 has VDD - VSG - REF from drain to source. Both devices lie well
above their saturation voltage, and M2's current falls under M1's by its
output conductance as its drain-source voltage falls under M1's. The table gives the conveyor on ideal
rails at 1.8 µA.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - VSG of MZT1 (V)
     - M1 VDS (V)
     - M2 VDS (V)
     - M2 saturation voltage (V)
     - M2 over M1 current
     - IX/ISS
   * - tt
     - 3.0
     - 0.723
     - 0.997
     - 0.627
     - 0.117
     - 0.920
     - 0.917
   * - tt
     - 3.3
     - 0.728
     - 0.997
     - 0.922
     - 0.118
     - 0.984
     - 0.985
   * - ss_cold
     - 3.0
     - 0.838
     - 1.088
     - 0.512
     - 0.095
     - 0.853
     - 0.847
   * - ss_cold
     - 3.3
     - 0.844
     - 1.088
     - 0.806
     - 0.096
     - 0.929
     - 0.928
   * - ss_cold
     - 3.6
     - 0.849
     - 1.088
     - 1.101
     - 0.097
     - 1.003
     - 1.006
   * - ff_hot
     - 3.6
     - 0.617
     - 0.903
     - 1.333
     - 0.138
     - 1.082
     - 1.088

At ss_cold M2 loses about 0.25 of ISS for each volt under M1's
drain-source voltage. On the rails that the reference gives at code 15 at
ss_cold and 3.0 V (ISS 0.945 µA, the most at that crossing) IX/ISS reads
0.856, so the case is reached in the amplifier at every code there. The X
port carries the difference between the M2 and M6 branches, about 205 nA on
ideal rails, which over Rx (9.7 kΩ) reads -2.04 mV. Both conveyors carry the
same shortfall and their X terminals are joined, so it does not reach the
differential output, and the amplifier's rows at ss_cold and 3.0 V are met.

IX/ISS reaches 0.9 at ss_cold and 3.0 V when M2 has about 0.70 V from drain
to source, or when its output conductance falls to about two thirds. MZT1
sits 0.05 V above its threshold of 0.79 V at ss_cold, so a wider top Z pair
lowers VSG by only about n VT ln of the width ratio, some 40 mV for four
times the width at -40 C. Longer M1 and M2 (1 µm today) lower the
output conductance, and by hand, with the conductance falling in proportion
to length, 2 µm would give about 0.93 at ss_cold and 3.0 V and about 1.04 at
ff_hot and 3.6 V, where it reads 1.087 today. At 3.3 V the longer pair adds
gate capacitance at the conveyors' inner nodes, whose poles lie at 19.5 MHz
or more against the amplifier's bandwidth of about 1 MHz, and moves Rx a
little where M1 and M5 sit in moderate inversion. By hand no binding row at
3.3 V would lose more than a small part of its margin, but the mend changes
the drawn conveyor and needs a new layout, extraction, the whole sign-off and
the 500-sample study again, so it was not made, and the conveyor cases are
kept.

8.5 Resistor and capacitor corners
----------------------------------

The corners ss_hot and ss_cold take the kit's res and cap sections wcs, and
ff_hot and ff_cold take bcs, as the limits file sets them. The crossing of
the resistor and capacitor corners against the opposite MOS corner does not
act on this design, because the design holds no kit resistor or capacitor
and the corners' res and cap sections set only those models' parameters.

``make crossings`` checks both on every run, and tests/test_crossings.py
holds the check on case files and on the kit with the schematics. The study
reads the sections of cornerRES.lib and cornerCAP.lib under
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models. They set rsh_rhigh,
rsh_rppd, rsh_rsil, res_area, res_rpara, cap_carea and cap_cpara, and the
same names with _norm in the statistical sections. It reads the libraries
that those sections include (resistors_mod.lib, resistors_mod_mismatch.lib,
resistors_stat.lib, capacitors_mod.lib, capacitors_mod_mismatch.lib and
capacitors_stat.lib), which define 13 subcircuits and models, among them
rsil, rppd, rhigh, ptap1, ntap1, cap_cmim, cap_rfcmim, Rparasitic and
cparasitic. It searches every other library of that folder (cornerMOShv.lib,
cornerMOSlv.lib, the hv and lv MOS model, parameter and mismatch files,
cornerDIO.lib, diodes.lib, cornerHBT.lib, and the HBT, ESD, Schottky, varicap
and bondpad files) for the parameters, and the schematics under cells/ and
the extracted netlists of bias_gen, cccii and ccia for the models. None is
found. The extracted wiring is 11,355 resistors and 1,692 capacitors whose
values are plain numbers. The kit's Rparasitic and cparasitic would scale
wiring by res_rpara, which is 1.0 in every section, and by cap_cpara (0.9 to
1.1), but the extraction writes plain elements, so the wiring capacitance
stays at its extracted value at every corner.

9. Gain over VC
===============

The ac bench drives VC from its bench parameter vc, which is VDD unless a
run sets it, and it refuses a level outside 0 to VDD. At tt on the extracted
amplifier the bench reads 19.9776 dB and 1340.221 kHz both before and after
that change (``signoff sim signoff/ccia.toml ac --corner tt --samples 0`` on
commit ed70c88 and with this change). ``make crossings`` runs it at mid code
for VC from 2.8 V to VDD (3.3 V) in 0.1 V steps at tt, ss_hot and ff_cold.
The figures are reported and not held against the rows, which bind at
VC = VDD. The table gives the gain in dB and the bandwidth in kHz.

.. list-table::
   :header-rows: 1

   * - VC (V)
     - tt gain
     - tt bandwidth
     - ss_hot gain
     - ss_hot bandwidth
     - ff_cold gain
     - ff_cold bandwidth
   * - 2.8
     - 30.11
     - 418.9
     - 30.12
     - 313.1
     - 30.10
     - 595.3
   * - 2.9
     - 27.29
     - 579.7
     - 27.33
     - 432.8
     - 27.24
     - 827.6
   * - 3.0
     - 24.94
     - 759.2
     - 25.01
     - 565.0
     - 24.81
     - 1094.8
   * - 3.1
     - 22.99
     - 949.5
     - 23.09
     - 703.6
     - 22.78
     - 1380.8
   * - 3.2
     - 21.36
     - 1145.2
     - 21.50
     - 844.2
     - 21.08
     - 1676.4
   * - 3.3
     - 19.98
     - 1340.2
     - 20.15
     - 983.0
     - 19.63
     - 1972.6

Lowering VC raises RA, so the gain rises and the bandwidth falls in
proportion. From 3.3 V to 2.8 V the gain rises by 10.0 dB to 10.5 dB and the
bandwidth falls 3.1 to 3.3 times, so the gain-bandwidth product holds within
1%. The bandwidth falls under 500 kHz at VC = 2.8 V at tt and at 2.9 V and
under at ss_hot. The gain lies above 23 dB from VC = 3.1 V down at ss_hot and
from 3.0 V down at tt and ff_cold.

10. Faults
==========

Every fault entry of signoff/ccia.toml is applied to a copy of the sources
and built from its patch, and signoff judges the named check on the copy.
The table gives the entries aimed at the amplifier's rows and the two wiring
cuts, from the CI run on commit ed70c88 (``make signoff``), on the
extracted amplifier.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 36

   * - entry
     - patch
     - build
     - caught by
   * - m5_quarter
     - tests/faults/m5_quarter.patch narrows M5 of the conveyor_p group to 2 of its 8 fingers in the sizing file
     - ``make cells gds``
     - spec:gain_mid, 23.62 dB (ss_cold) to 24.63 dB (ff_hot) at the seven corners, each above 23 dB
   * - startup_removed
     - tests/faults/startup_removed.patch removes MS and MK, the two devices that start the reference, from the sizing file
     - ``make cells gds``
     - spec:startup_time, 119 µs at each of the seven corners
   * - code_reversed
     - tests/faults/code_reversed.patch makes the register load its code bits in reversed order
     - ``make rtl``
     - spec:gain_monotonic, -13.95 dB (ss_hot) to -12.37 dB (ff_cold) at the seven corners
   * - z_cut_lvs, z_cut_gain
     - tests/faults/z_cut.patch leaves the first conveyor's Z port off the OUTP track in the amplifier generator
     - ``make gds``
     - lvs:ccia, 38 nets in the layout against 37 in the schematic; spec:gain_mid, 13.41 dB (ss_cold) to 14.29 dB (ff_hot) at the seven corners
   * - z_open
     - tests/faults/z_open.patch cuts the Z strap of the drawn conveyor
     - ``make gds``
     - lvs:cccii, 12 nets in the layout against 11 in the schematic, port Z lacking one pmos source/drain

In that run every fault entry built and was caught, 9 of 9, and
ring_removed was caught by the own guard-ring check on the conveyor. In the
run on commit 1a67301 the builds of z_open and ring_removed stopped in the
amplifier generator: the conveyor without its Z strap moved its Z label, so
the OUTP and OUTN tracks met, and the conveyor without its ring labels no
VSS. From commit 0b71f32 the generator moves a track clear of another net's
and places a block without a VSS label, whose ring the own checks judge, and
both patched copies build.

Both sizing faults build the layouts as well as the schematics, so that the
netlist extracted from a drawn cell carries the fault too (CCIA design
review, case U2). The faulted reference's start-up figures are held to a
second simulation by tests/test_faults.py. It applies the startup_removed
patch to a copy and runs the startup bench at tt, which reads 119 µs, 100%
and 153.0 mV. The gain at code 15 of the ac_codes bench on the clean design,
23.60 dB, gives 151.4 mV for the 10 mV input, 1.0% from the dead circuit's
distance (pytest of tests/test_faults.py on commit 0b3d7a9).

11. Record of earlier runs
==========================

This section keeps the centring of the gain and the figures of earlier
commits, in the order they were made. Every figure names its commit. None of
them is current where Sections 1 to 8 give a later one.

11.1 Centring
-------------

The gain was centred on the ac bench at the seven corners, and the sizing
attempts are recorded in Potwell CCIA loop hand analysis, Section 8. The
sizes of commit d839538 gave 20.20 dB at tt, within 0.5 dB of 20 dB, and a
spread of 0.93 dB over the corners, against about 1 dB in the second
simulation of the loop with a tracking reference that the plan quotes.

11.2 Figures on commit d839538
------------------------------

These figures are from runs on commit d839538: ``make signoff`` (the rows'
items on the schematic), ``make blocks`` (the corners without mismatch and
the hand comparisons) and ``make cmrr-corners`` (40 mismatch samples at every
corner). signoff run then judged a row with samples in its 40 tt samples
alone, and the project's own rows gain_mid_corners, bandwidth_mid_corners and
supply_current_corners held the same figures to the same limits at the seven
corners. The table gives the binding rows.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 40 tt samples
     - seven corners
   * - gain_mid
     - 17 dB to 23 dB
     - 19.26 dB (sample 24) to 20.89 dB (sample 26)
     - 19.60 dB (ss_cold) to 20.53 dB (ff_hot), 20.20 dB at tt
   * - bandwidth_mid
     - at least 500 kHz
     - 1399 kHz (sample 31) to 1486 kHz
     - 1054 kHz (ss_hot) to 2135 kHz (ff_cold)
   * - cmrr
     - at least 50 dB
     - 68.2 dB (sample 7) to 125.0 dB
     - see the table below
   * - supply_current
     - at most 60 µA
     - 25.4 µA to 31.6 µA (sample 34)
     - 22.8 µA (ss_cold) to 37.0 µA (ff_cold)

Each row was met on the schematic. The stretch row cmrr_stretch (80 dB) was
missed in 20 of the 40 tt samples. The table gives the cmrr bench in the 40
samples at every corner (``make cmrr-corners``).

.. list-table::
   :header-rows: 1

   * - corner
     - worst sample
     - worst CMRR (dB)
     - greatest (dB)
   * - tt
     - 7
     - 68.2
     - 125.0
   * - ss_hot
     - 7
     - 69.1
     - 109.0
   * - ss_cold
     - 7
     - 66.7
     - 127.1
   * - ff_hot
     - 7
     - 69.9
     - 109.2
   * - ff_cold
     - 7
     - 67.6
     - 116.4
   * - sf
     - 7
     - 68.0
     - 118.3
   * - fs
     - 7
     - 68.5
     - 127.4

Every sample at every corner held 50 dB, with 16.7 dB to spare at ss_cold.

The ac bench then swept every code. At tt the gain rose from 4.89 dB at code
0 through 20.20 dB at code 8 to 23.55 dB at code 15, a span of 18.66 dB, and
each step was positive. The bandwidth rose from 1308 kHz to 1479 kHz.

The hand comparisons of ``make blocks`` and ``make cmrr-corners`` on that
commit are listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - simulated
     - hand
   * - gain at tt, code 8
     - 20.20 dB
     - 20.09 dB
   * - supply current at code 15, tt
     - 28.88 µA
     - 28.40 µA
   * - input bias current, tt
     - 110.0 nA
     - 110.3 nA
   * - CMRR, tt sample 7
     - 68.2 dB, sign -
     - 66.9 dB, sign -

The reference then gave ISS = 3.168 µA at code 15 and Iref = 0.954 µA, and
the amplifier drew 28.88 µA, 1.0% above the budget of Potwell CCIA
architecture, Section 4.2. In the CMRR hand form K was 0.9924 to 0.9929 in
sample 7, and K1 - K2 = -4.5e-4 set the common-mode gain. The form read
within 3 dB of the simulation in the worst five tt samples and within 6.2 dB
in the 18 samples under 79 dB. In the samples from 79 dB up it departed by
up to 47 dB either way. Those samples lay 29 dB or more above the row.

tests/faults/m5_quarter.patch was then built with ``make cells`` alone, and
its entry expected spec:gain_mid to fail. In ``make signoff`` signoff caught
it on the schematic item, which ran in the tt samples alone: the gain read
23.60 dB to 25.27 dB in the 40 tt samples, above 23 dB in each. The same
patch gave 24.46 dB at tt and 23.77 dB to 24.82 dB at the seven corners in a
``signoff sim ac --samples 0`` run on a patched copy of the working tree.

11.3 Figures on commit 9199089
------------------------------

Commit 9199089 adds the PD pin, the power-down switches and the start-up
kick. The figures below are from ``make power``, ``make supply-range``,
``make blocks`` and ``make signoff`` on that commit. ``make blocks`` gave the
corner figures of Section 11.2 to the printed digits. The mismatch samples
moved a little, because the kit draws mismatch for the new devices too. In
``make signoff`` the gain read 19.26 dB to 20.90 dB, the bandwidth 1399 kHz
to 1486 kHz, the supply current 25.4 µA to 31.5 µA and the CMRR 68.2 dB
(sample 7) to 124.6 dB, and ``make cmrr-corners`` gave the same worst sample
and worst figure at every corner as in Section 11.2.

Before the kick, the start-up device MS alone could lift NG only while PG
stood a threshold above it, with its source at NG and its body at VSS. At
ss_cold PG starts at REF after the release, and in a run at code 8 MS held
NG at 0.48 V to 0.57 V, under its running level of 0.77 V. The reference
crept out of its zero state in subthreshold, and the startup bench read
119 µs, the whole simulated time, at every code. Wider MS devices settled at
ss_cold in 91 µs (2/1 µm), 66 µs (10/1 µm) and 58 µs (20/1 µm), and the
widest raised Iref at ff_hot by 2.7% through its leakage once running. Those
runs were ``signoff sim startup --samples 0`` on uncommitted variants of the
sizing file. With the kick, Iref and the supply current read as before to
the printed digits.

The table gives the startup bench at every corner on that commit.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (µs)
     - code 8 (µs)
     - code 15 (µs)
   * - tt
     - 3.64
     - 1.02
     - 0.85
   * - ss_hot
     - 4.46
     - 1.34
     - 1.17
   * - ss_cold
     - 4.70
     - 1.29
     - 1.03
   * - ff_hot
     - 2.65
     - 0.89
     - 0.65
   * - ff_cold
     - 2.99
     - 0.70
     - 0.61
   * - sf
     - 3.90
     - 1.10
     - 0.91
   * - fs
     - 3.14
     - 0.95
     - 0.80

The 40 tt samples read 3.24 µs to 4.04 µs. The hand estimate at tt, code 0,
charged NB from VSS with the unit current (0.206 µA) into MND and then pulled
PB from VDD with MNP's copy (0.219 µA). With 2/3 Cox W L of the gates on each
rail (Cox 4.65 fF/µm² from the kit's hv nmos oxide, 4.97 fF/µm² for the
pmos), NB held 480 µm² of gate, 1.49 pF, and swung 0.505 V in 3.64 µs, and
PB held 120 µm², 0.40 pF, and swung 0.688 V in 1.25 µs. The estimate was
4.89 µs against 3.64 µs simulated, a ratio of 1.34.

The table gives the shutdown bench on that commit.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (pA)
     - code 15 (pA)
   * - tt
     - 2.83
     - 8.10
   * - ss_hot, ss_cold
     - 1.03
     - 1.12
   * - ff_hot, ff_cold
     - 18.61
     - 99.98
   * - sf
     - 5.05
     - 26.38
   * - fs
     - 2.77
     - 3.33

At tt and code 15 the bias generator alone drew 7.045 pA, the two conveyors
1.051 pA and the triode pair 0.002 pA, 8.098 pA in all, which equalled the
amplifier's 8.098 pA to the printed digits.

The psrr bench's 40 samples read 42.2 dB (sample 4) to 92.4 dB, and the step
on VDD gave 42.18 dB at sample 4 against 42.18 dB from the AC run.
dlnISS/dVDD was 2.15 /V at tt, and the output offset's spread σ = 24.7 mV.
At three times that spread the hand form gave 36.0 dB, then the stretch
row's bound. Sample by sample it read about 3 dB under the simulation
(39.0 dB against 42.2 dB at sample 4), because only part of the offset
scales with ISS.

The table gives ``make supply-range`` on that commit.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - shutdown (pA)
     - start-up, code 0 (µs)
     - code 8 (µs)
     - code 15 (µs)
   * - tt
     - 3.0
     - 4.55
     - 7.21
     - 1.94
     - 1.68
   * - tt
     - 3.6
     - 14.80
     - 2.34
     - 0.68
     - 0.53
   * - ss_cold
     - 3.0
     - 0.97
     - 12.59
     - 3.21
     - 2.95
   * - ss_cold
     - 3.6
     - 1.41
     - 3.07
     - 0.70
     - 0.51
   * - ff_hot
     - 3.0
     - 58.00
     - 4.50
     - 1.42
     - 1.13
   * - ff_hot
     - 3.6
     - 164.18
     - 1.71
     - 0.63
     - 0.48

tests/faults/startup_removed.patch removes MS and MK. No run then settles,
and every sample and corner read 119 µs. signoff called 40 equal samples an
error of the bench ("all 40 samples at tt gave the same"), not a fail of
startup_time, so the entry startup_removed was not caught and stood in the
pending list as a 'tool:' row. The same patch against the own row
startup_time_corners (entry startup_removed_corners) was caught. From commit
2abe84a startup_time is judged at the seven corners without samples, and
the entry startup_removed is caught there (Section 10).

11.4 Figures with the drawn fingers, commit f9961aa
---------------------------------------------------

From commit f9961aa the schematics carry each device's drawn fingers as ng,
and the triode pair and RB are drawn in 0.3 µm fingers at 6 µm (Potwell CCIA
block layouts, Section 3; Potwell CCIA loop hand analysis, Section 8, attempt
2). The table gives the rows on that commit: ``make signoff`` for the 40 tt
samples, ``make blocks`` and ``make power`` for the corners, and ``make
cmrr-corners`` for CMRR. ``make signoff`` on commit 2abe84a, which judges
the corners itself, gives the same figures to the printed digits (Section
3.2).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 40 tt samples
     - seven corners
   * - gain_mid
     - 17 dB to 23 dB
     - 19.41 dB (sample 40) to 20.94 dB
     - 19.73 dB (ss_cold) to 20.52 dB (ff_hot), 20.22 dB at tt
   * - bandwidth_mid
     - at least 500 kHz
     - 1349 kHz (sample 25) to 1416 kHz
     - 1009 kHz (ss_hot) to 2025 kHz
   * - cmrr
     - at least 50 dB
     - 71.3 dB (sample 27) to 121.8 dB
     - worst 70.5 dB (ss_cold, sample 27) over the 280 samples of the seven corners
   * - supply_current
     - at most 60 µA
     - 23.7 µA to 29.7 µA (sample 32)
     - 21.8 µA (ss_hot) to 33.8 µA (ff_cold)
   * - shutdown_current
     - at most 1 µA at 27 C
     - no samples
     - 0.85 pA (ss) to 100 pA (ff)
   * - startup_time
     - at most 100 µs
     - 3.48 µs to 4.17 µs (sample 5)
     - 2.84 µs (ff_hot) to 4.95 µs (ss_cold)
   * - psrr (own stretch row)
     - at least 40 dB
     - 47.3 dB (sample 27) to 76.4 dB
     - no corners, because without mismatch it is solver residue

11.5 Figures of the rows on the schematic
-----------------------------------------

The table gives every row of the specification and the project's two
amplifier stretch rows on the schematic, before ccia was drawn, with the
worst corner or sample and the range, from ``make signoff`` on commit
2abe84a, but for gain_monotonic and gain_span, which come from the first run
with the codes bench (Section 6).

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 22 24

   * - row
     - limit
     - judged
     - worst
     - least to greatest
   * - gain_mid
     - 17 dB to 23 dB
     - seven corners
     - 20.52 dB (ff_hot)
     - 19.73 dB (ss_cold) to 20.52 dB
   * - gain_mid_mismatch
     - 17 dB to 23 dB
     - 40 tt samples
     - 20.94 dB (sample 32)
     - 19.41 dB (sample 40) to 20.94 dB
   * - bandwidth_mid
     - at least 500 kHz
     - seven corners
     - 1009 kHz (ss_hot)
     - 1009 kHz to 2025 kHz (ff_cold)
   * - bandwidth_mid_mismatch
     - at least 500 kHz
     - 40 tt samples
     - 1349 kHz (sample 25)
     - 1349 kHz to 1416 kHz (sample 3)
   * - cmrr, tt
     - at least 50 dB
     - 40 samples
     - 71.3 dB (sample 27)
     - 71.3 dB to 121.8 dB
   * - cmrr, ss_hot
     - at least 50 dB
     - 40 samples
     - 71.3 dB (sample 9)
     - 71.3 dB to 111.8 dB
   * - cmrr, ss_cold
     - at least 50 dB
     - 40 samples
     - 70.5 dB (sample 27)
     - 70.5 dB to 114.1 dB
   * - cmrr, ff_hot
     - at least 50 dB
     - 40 samples
     - 72.1 dB (sample 9)
     - 72.1 dB to 107.5 dB
   * - cmrr, ff_cold
     - at least 50 dB
     - 40 samples
     - 71.3 dB (sample 27)
     - 71.3 dB to 121.0 dB
   * - cmrr, sf
     - at least 50 dB
     - 40 samples
     - 70.8 dB (sample 27)
     - 70.8 dB to 121.9 dB
   * - cmrr, fs
     - at least 50 dB
     - 40 samples
     - 71.8 dB (sample 27)
     - 71.8 dB to 114.0 dB
   * - gain_monotonic
     - at least 0.01 dB
     - seven corners
     - 0.341 dB (ff_cold)
     - 0.341 dB to 0.383 dB (ss_hot), codes bench run (Section 6)
   * - gain_monotonic_mismatch
     - at least 0.01 dB
     - 40 tt samples
     - 0.347 dB (sample 15)
     - 0.347 dB to 0.381 dB (sample 25), codes bench run (Section 6)
   * - gain_span
     - at least 8 dB
     - seven corners
     - 17.85 dB (ff_cold)
     - 17.85 dB to 19.90 dB (ss_hot), codes bench run (Section 6)
   * - gain_span_mismatch
     - at least 8 dB
     - 40 tt samples
     - 18.56 dB (sample 35)
     - 18.56 dB to 19.96 dB (sample 4), codes bench run (Section 6)
   * - supply_current
     - at most 60 µA
     - seven corners
     - 33.84 µA (ff_cold)
     - 21.80 µA (ss_hot) to 33.84 µA
   * - supply_current_mismatch
     - at most 60 µA
     - 40 tt samples
     - 29.69 µA (sample 32)
     - 23.67 µA (sample 40) to 29.69 µA
   * - shutdown_current
     - at most 1 µA
     - each process corner at 27 C
     - 99.8 pA (ff)
     - 0.94 pA (ss) to 99.8 pA
   * - startup_time
     - at most 100 µs
     - seven corners
     - 4.95 µs (ss_cold)
     - 2.84 µs (ff_hot) to 4.95 µs
   * - startup_time_mismatch
     - at most 100 µs
     - 40 tt samples
     - 4.17 µs (sample 5)
     - 3.48 µs (sample 32) to 4.17 µs
   * - cmrr_stretch (stretch)
     - at least 80 dB
     - 40 samples at every corner
     - 70.5 dB (ss_cold, sample 27)
     - missed in 80 of the 280 samples
   * - noise (stretch)
     - at most 100 nV/rtHz
     - seven corners
     - not measured
     - the noise bench is not built
   * - thd (stretch)
     - at most 1%
     - seven corners
     - not measured
     - the thd bench is not built
   * - area (stretch)
     - at most 50,000 µm²
     - the drawn cell
     - not measured
     - ccia is not drawn
   * - bandwidth_codes (own stretch)
     - at least 500 kHz
     - seven corners, least of 16 codes
     - 908 kHz (ss_hot, code 0)
     - 908 kHz to 1832 kHz (ff_cold)
   * - psrr (own stretch)
     - at least 40 dB
     - 40 tt samples
     - 47.3 dB (sample 27)
     - 47.3 dB to 76.4 dB (sample 23)

Every CMRR sample at every corner holds 50 dB, with 20.5 dB to spare at
ss_cold. A sample draws the same mismatch at each corner, so sample 27 is
the worst at five corners and sample 9 at the other two.
