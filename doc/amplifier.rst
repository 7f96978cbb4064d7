==============================================
Potwell CCIA amplifier at schematic level
==============================================

This document describes the amplifier cell ccia, its three benches and the
figures of its four binding rows on the schematic. Every figure below is from
runs on commit d839538: ``make signoff`` (the rows' items on the schematic),
``make blocks`` (the corners without mismatch and the hand comparisons) and
``make cmrr-corners`` (40 mismatch samples at every corner). The amplifier is
not drawn yet, so no figure here is after extraction.

1. Cell
=======

cells/ccia.spice is written by ``make cells`` from the instance tables of
potwell/sizing.toml. It holds two conveyors (C1 with Y at INP and Z at OUTP,
C2 with Y at INN and Z at OUTN) with their X terminals joined on the net X,
the triode pair R between OUTP and OUTN with its sources at REF and its gates
at VC, and the bias generator B, whose rails PB and NB feed both conveyors.
Its pins are those of Potwell CCIA architecture, Section 1.4, less PD, which
comes with the power-down switches.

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
