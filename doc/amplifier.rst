==============================================
Potwell CCIA amplifier at schematic level
==============================================

This document describes the amplifier cell ccia, its benches and the figures
of its binding rows on the schematic. Sections 1 to 6 give the figures of
runs on commit d839538: ``make signoff`` (the rows' items on the schematic),
``make blocks`` (the corners without mismatch and the hand comparisons) and
``make cmrr-corners`` (40 mismatch samples at every corner). Section 7 gives
power-down, start-up and supply rejection from runs on commit 9199089, which
adds the PD pin, the power-down switches and the start-up kick. On that
commit ``make blocks`` gives the corner figures of Section 5 to the printed
digits. The mismatch samples move a little, because the kit draws mismatch
for the new devices too: in ``make signoff`` the gain reads 19.26 dB to
20.90 dB, the bandwidth 1399 kHz to 1486 kHz, the supply current 25.4 µA to
31.5 µA and the CMRR 68.2 dB (sample 7) to 124.6 dB, and ``make
cmrr-corners`` gives the same worst sample and worst figure at every corner
as the table of Section 3. The amplifier is not drawn yet, so no figure here
is after extraction.

1. Cell
=======

cells/ccia.spice is written by ``make cells`` from the instance tables of
potwell/sizing.toml. It holds two conveyors (C1 with Y at INP and Z at OUTP,
C2 with Y at INN and Z at OUTN) with their X terminals joined on the net X,
the triode pair R between OUTP and OUTN with its sources at REF and its gates
at VC, and the bias generator B, whose rails PB and NB feed both conveyors.
Its pins are those of Potwell CCIA architecture, Section 1.4. PD, added on
commit 9199089, reaches the bias generator alone (Section 7).

The sizing reader takes an instance only in a cell whose generator is ccia,
ties every port of the placed cell to a port or net of the amplifier, and
refuses ``m`` on an instance, so a repeated block is a repeated instance
(tests/test_sizing.py).

2. Benches
==========

Each bench is a plain ngspice deck that reads only source voltages, source
currents and node voltages, and refuses a code outside 0 to 15
(tests/test_block_benches.py).

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - bench
     - drive and load
     - prints
   * - benches/ac.sp
     - 0.5 V AC on each input in opposition about REF (1 V differential), VC at VDD, 1 pF from each output to VSS; the code by DC sources at 3.3 V levels, stepped with alterparam
     - gain_mid_db at 1 kHz and bw_mid_khz at code 8, and gain_db_codeN and bw_khz_codeN at every code
   * - benches/cmrr.sp
     - 1 V AC on both inputs in phase, then 0.5 V on each in opposition, at 1 kHz and code 8
     - cmrr_1k_db, the differential output per volt of differential input over that per volt of common mode
   * - benches/supply.sp
     - operating points at codes 0, 15 and 8 with the inputs at REF
     - idd_0_ua, idd_15_ua, idd_mid_ua and idd_max_ua, each the current drawn out of VDD plus that drawn out of REF, a source that absorbs current counting zero; ib_na, the larger input current at code 8

Without mismatch the two conveyors are alike and the common-mode output is
solver residue of about 1e-12 V/V, so the cmrr bench floors the common-mode
gain at 1e-12 of the differential gain and reads 240 dB at a corner without
mismatch. The figure means something only in a mismatch sample.

3. Figures of the binding rows
==============================

signoff run judges a row with samples in its 40 tt samples alone and runs
none of the seven corners for it (the pending row plan:tool:sampled_rows). The
rows gain_mid_corners, bandwidth_mid_corners and supply_current_corners of the
project's own hold the same figures to the same limits at the seven corners,
and ``make cmrr-corners`` runs the cmrr bench in the 40 samples at every
corner.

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

Each row is met on the schematic. The stretch row cmrr_stretch (80 dB) is
missed in 20 of the 40 samples.

The table gives the cmrr bench in the 40 samples at every corner (``make
cmrr-corners``).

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

Every sample at every corner holds 50 dB, with 16.7 dB to spare at ss_cold.
The same seed is worst at every corner, because a sample draws the same
mismatch at each corner.

The gain at tt over the codes, from the ac bench at tt, rises from 4.89 dB at
code 0 through 20.20 dB at code 8 to 23.55 dB at code 15, a span of 18.66 dB,
and each step is positive; the bandwidth rises from 1308 kHz to 1479 kHz. The
rows gain_monotonic and gain_span are judged through the register on the
codes bench, which is not built yet, so these figures hold no row.

4. Centring
===========

The gain was centred on the ac bench at the seven corners; the sizing
attempts are recorded in Potwell CCIA loop hand analysis, Section 8. The
sizes of commit d839538 give 20.20 dB at tt, within 0.5 dB of 20 dB, and a
spread of 0.93 dB over the corners, against about 1 dB in the second
simulation of the loop with a tracking reference that the plan quotes.

5. Hand comparisons
===================

.. list-table::
   :header-rows: 1
   :widths: 22 40 19 19

   * - figure
     - hand form or second simulation
     - simulated
     - hand
   * - gain at tt, code 8
     - RA at VDS = 0 over the conveyor's Rx at the reference's ISS (Potwell CCIA loop hand analysis, Section 7); held within 1 dB
     - 20.20 dB
     - 20.09 dB
   * - supply current at code 15, tt
     - 2 (ISS source + 2 IX) + 2 ISS + 3 Iref from the block benches; held within 5%
     - 28.88 µA
     - 28.40 µA
   * - input bias current, tt
     - ISS source less ISS sink at code 8 from the reference bench; held within 10%
     - 110.0 nA
     - 110.3 nA
   * - CMRR, tt sample 7
     - (K1 + K2) / (2 (K1 - K2)), the reference paper's Eqs. (16) and (17), with each conveyor's K solved from the gm, gds and gmb of that sample; held within 6 dB and the same sign
     - 68.2 dB, sign -
     - 66.9 dB, sign -

The budget of Potwell CCIA architecture, Section 4.2, gives 28.6 µA at code
15 at tt with ILSB = 0.2 µA and Iref = 1 µA. The reference gives ISS =
3.168 µA at code 15 and Iref = 0.954 µA, and the amplifier draws 28.88 µA,
1.0% above the budget. The conveyors draw ISS source + 2 IX each because the
Y branch takes the ISS source's current from VDD, and the X branch and its
Z copy take IX each. The ISS source carries 6% more than the sink, and that
difference is the input bias current.

In the CMRR hand form K is 0.9924 to 0.9929 in sample 7, 0.7% below 1 from
the source and body conductances of the loop; K1 - K2 = -4.5e-4 sets the
common-mode gain. ``make cmrr-corners`` prints the same form in every tt
sample. It reads within 3 dB of the simulation in the worst five samples and
within 6.2 dB in the 18 samples under 79 dB. In the samples from 79 dB up it
departs by up to 47 dB either way: there K1 - K2 is small, and mismatch that
Eq. (17) leaves out sets the common-mode gain. Which mismatch that is has not
been traced. Those samples lie 29 dB or more above the row.

Each hand figure is printed by ``make blocks`` or ``make cmrr-corners``,
which fail when it departs beyond its limit; both run in CI.

6. M5 fault
===========

tests/faults/m5_quarter.patch narrows M5 of the conveyor_p group to 2 of
its 8 fingers in a copy of the sizing file, and ``make cells`` writes the
conveyor again. The [[fault]] entry m5_quarter expects spec:gain_mid to fail.
In ``make signoff`` on commit d839538 signoff caught it on the schematic
item: the gain reads 23.60 dB to 25.27 dB in the 40 tt samples, above 23 dB
in each. signoff runs the fault's row in the tt samples alone; the same patch
gave 24.46 dB at tt and 23.77 dB to 24.82 dB at the seven corners in a
``signoff sim ac --samples 0`` run on a patched copy of the working tree.

7. Power-down, start-up and supply rejection
============================================

Figures in this section are from ``make power``, ``make supply-range`` and
``make signoff`` on commit 9199089.

7.1 Power-down
--------------

PD (active high, 3.3 V levels) drives switches in the bias generator alone;
every switch is in the sizing file. In power-down each bias rail goes towards
the source and well of the devices on it, so no junction is forward-biased
and no path runs from VDD into REF (CCIA design review, case S1).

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
     - pulls PG, the reference pair's gate rail, to REF: that pair's sources and well sit at REF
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

The first start-up device, MS (0.3/10 µm, from VDD into NG with its gate at
PG), can lift NG only while PG stands a threshold above it, and its source
sits at NG with its body at VSS. At ss_cold PG starts at REF after the
release, and in a run at code 8 MS held NG at 0.48 V to 0.57 V, under its
running level of 0.77 V: the reference crept out of its zero state in
subthreshold, and the startup bench read 119 µs, the whole simulated time,
at every code. Wider MS devices settled at ss_cold in 91 µs (2/1 µm), 66 µs
(10/1 µm) and 58 µs (20/1 µm), and the widest raised Iref at ff_hot by 2.7%
through its leakage once running. Those runs were ``signoff sim startup --samples 0`` on
uncommitted variants of the sizing file.

The bias generator now has a kick. In power-down MKU holds KX at VDD. When PD
falls, MKE closes and MK (gate KX) pulls PG down, which turns the pmos pair
on; as NG rises, MKD pulls KX to VSS and MK opens. Once the reference runs KX
stays at VSS, and no branch of the kick carries current: Iref and the supply
current read as before to the printed digits. MS stays for a power-on with PD low,
where the kick does not act; no bench covers that case yet, and at ss_cold
MS alone would start the reference as slowly as above.

The startup bench (benches/startup.sp) starts from the PD = 1 operating point
with a fixed 10 mV differential input, releases PD at 1 µs and stops at
120 µs with steps of at most 0.1 µs, at codes 0, 8 and 15. The final value of
each code is the operating point at that code with PD = 0, and the settling
time is the last time the differential output lies outside 1% of it, less
the release. A run that never enters the band reads 119 µs, the time
simulated after the release. t_settle_us is the longest of the three codes.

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

The 40 tt samples read 3.24 µs to 4.04 µs (startup_time), against 100 µs.
Code 0 is the slowest, because the DAC's unit current alone charges the rails.

Hand estimate at tt, code 0: NB is charged from VSS by the unit current
(0.206 µA) into MND, and PB is then pulled from VDD by MNP's copy (0.219 µA).
With 2/3 Cox W L of the gates on each rail (Cox 4.65 fF/µm² from the kit's
hv nmos oxide, 4.97 fF/µm² for the pmos), NB holds 480 µm² of gate,
1.49 pF, and swings 0.505 V, 3.64 µs; PB holds 120 µm², 0.40 pF, and swings
0.688 V, 1.25 µs. The estimate is 4.89 µs against 3.64 µs simulated, a ratio
of 1.34, within the factor of 2 that ``make power`` holds it to.

7.3 Shutdown
------------

The shutdown bench (benches/shutdown.sp) takes operating points with PD at
VDD at codes 0 and 15 and counts the current drawn out of VDD plus that drawn
out of REF, a source that absorbs current counting zero. The row runs at
27 C at each process corner.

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

The largest, 0.1 nA at ff, is four orders under the 1 µA row. As a second
simulation, benches/shutdown_blocks.sp puts each block alone at the levels
that power-down gives it, on sources of its own: at tt and code 15 the bias
generator draws 7.045 pA, the two conveyors 1.051 pA and the triode pair
0.002 pA, 8.098 pA in all, which equals the amplifier's 8.098 pA to the
printed digits.

7.4 Supply rejection
--------------------

The psrr bench (benches/psrr.sp) drives VDD alone with 1 V AC at 1 kHz and
code 8, with VC on its own still source, and then the inputs differentially;
psrr_1k_db is the differential gain over the supply's gain to the
differential output. As for CMRR, without mismatch the supply reaches the
differential output only as solver residue, so the figure means something
only in a mismatch sample. The specification has no PSRR row; the stretch
row psrr of the project's own holds the 40 tt samples to 36 dB.

The 40 samples read 42.2 dB (sample 4) to 92.4 dB. A 10 mV step on VDD in a
transient, read at the output 40 µs later (benches/psrr_step.sp), gives
42.18 dB at sample 4 against 42.18 dB from the AC run.

The supply reaches the output through ISS. RB has its gate at VDD, so that it
tracks RA with VC at VDD, and ISS rises with VDD: dlnISS/dVDD is 2.15 /V
from the reference bench at 3.0 V and 3.6 V at tt. The differential output
offset of a sample (σ = 24.7 mV over the 40 samples) scales with ISS, so the
supply's gain is about |offset| × 2.15 /V. At three times the offset's
spread that form gives 36.0 dB, the stretch row's bound. Sample by sample it
reads about 3 dB under the simulation (39.0 dB against 42.2 dB at sample 4),
because only part of the offset scales with ISS.

7.5 Supply range
----------------

``make supply-range`` (outside CI) runs the shutdown and startup benches at
3.0 V and 3.6 V at tt, ss_cold and ff_hot.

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

Every case meets the shutdown_current and startup_time rows. The start-up is
slowest at 3.0 V, where Iref and so the unit current are less than half of
their 3.3 V values.

7.6 Start-up fault
------------------

tests/faults/startup_removed.patch removes MS and MK, the two devices that
start the reference, from a copy of the sizing file. No run then settles, and
every sample and corner reads 119 µs. signoff calls 40 equal samples an error
of the bench ("all 40 samples at tt gave the same"), not a fail of
startup_time, so the fault entry startup_removed is not caught and stands in
the pending list as ccia:faults:startup_removed with a reason that starts
with 'tool:'. The same patch against startup_time_corners (fault entry
startup_removed_corners) is caught by signoff, and tests/test_faults.py
applies the patch to a copy, runs the startup bench at tt and holds it above
the row.

8. Figures with the drawn fingers
=================================

From commit f9961aa the schematics carry each device's drawn fingers as ng,
and the triode pair and RB are drawn in 0.3 µm fingers at 6 µm (Potwell CCIA
block layouts, Section 3; Potwell CCIA loop hand analysis, Section 8, attempt
2). The figures of Sections 3 to 7 are those of the earlier commits they
name. The table gives the rows on commit f9961aa: ``make signoff`` for the
40 tt samples, ``make blocks`` and ``make power`` for the corners, and
``make cmrr-corners`` for CMRR.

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
     - no corners: without mismatch it is solver residue

The hand comparisons hold on this commit: the gain at tt reads 20.22 dB
against 20.08 dB from RA/Rx; the supply current at code 15 at tt 26.40 µA
against 25.94 µA from the blocks; the input bias current 107.2 nA against
107.8 nA; CMRR at tt sample 27 71.3 dB against 73.4 dB from K1 - K2, with the
same sense; the blocks alone in power-down sum to the amplifier's 7.95 pA;
the start-up hand estimate at code 0 is 5.48 µs against 3.88 µs; and a 10 mV
step on VDD gives 47.32 dB against 47.30 dB at sample 27. The hand bound of
PSRR (Section 7.4) is now 40.5 dB, with dlnISS/dVDD = 1.95 /V and an output
offset spread of 16.5 mV, and the stretch row psrr holds 40 dB. ``make
supply-range`` gives 0.85 pA to 164 pA in shutdown and 12.2 µs at most to
start up (ss_cold at 3.0 V, code 0).

