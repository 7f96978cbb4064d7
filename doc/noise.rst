==============================================
Potwell CCIA noise and distortion
==============================================

This document describes the noise, the distortion and the input bias current
of the amplifier ccia, the benches that measure them, the device noise table,
and the attempts to size the loop and the Z mirrors for the noise row. Every
run named here was made on an uncommitted working tree based on commit
1a67301, from which commit ed70c88 was made, unless another run is named. The
attempts of Section 4 ran on copies of that tree that differed from it in the
sizes of Section 4.2 alone. The extracted figures of the committed sizes
(the noise figure, the thd figures of Sections 1.3 and 6 and the ib figures
with five fingers of MNC in Section 5) were read again in the CI run on
commit ed70c88 (``make signoff``), which gives the same figures to the digits
shown.

1. Design
=========

1.1 Noise sources
-----------------

The input-referred noise of the amplifier is that of its two conveyors. A
noise current in a conveyor's X branch or in one of its Z mirrors reaches the
differential output as RA times itself, and the input as Rx times itself, so
each device adds its drain noise times Rx² in power. The diodes M1 and M5
and the ISS source and sink drive the gates of the X devices, so their noise
reaches the X branch through the gm ratio of the X device to the diode. The
two conveyors add in power. The noise of the bias generator reaches both
conveyors alike and cancels in the differential output. Each triode device of
the active resistor adds 4kT/RA.

At 1 kHz the flicker noise of the loop pairs (M1 and M2, M5 and M6) and of the
Z mirrors is 94.5% of the input power at tt. Flicker power falls as 1/(W L) at
the same W/L and current, so the noise row is a question of gate area.

1.2 Input bias current
----------------------

Each input draws the difference between its conveyor's ISS source and ISS
sink. The distribution of the bias generator copies ISS to the sources through
the nmos copy MNP and the pmos diode MPP, and to the sinks through the nmos
diode MND. MNP's drain sat at PB, near 2.44 V at tt, while the sinks' drains
(node B of the loop) sit near 0.40 V, so channel-length modulation made the
sources about 6% stronger than the sinks. The cascode MNC (five fingers of
0.3/10 µm, gate at REF) now holds MNP's drain NC near the level of B (Section
5).

1.3 Figures
-----------

The table gives the figures of the rows of this document at the seven corners
on the amplifier extracted with R and C, from the CI run on commit ed70c88
(``make signoff``), beside the same benches on the schematic (``signoff sim
signoff/ccia.toml noise thd supply --samples 0 --schematic`` on the working
tree).

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 18 28

   * - row
     - bound
     - extracted, worst
     - schematic, worst
     - state
   * - noise (stretch)
     - 100 nV/rtHz
     - 226.6 at ss_hot
     - 226.5 at ss_hot
     - missed at all seven corners
   * - thd (stretch)
     - 1%
     - 0.0424% at ss_cold
     - 0.0430% at ss_cold
     - met at all seven corners
   * - ib (own stretch row)
     - 20 nA
     - 17.5 nA at ff_hot
     - 14.5 nA at ss_cold
     - met at all seven corners

2. Benches
==========

2.1 Noise bench
---------------

benches/noise.sp drives the amplifier at mid code from one source VID, which
two noiseless controlled sources put on INP and INN in opposition about REF,
each with half of it. The output is v(OUTP, OUTN), with 1 pF on each output.
The deck runs three noise analyses:

- from 0.5 Hz to 150 Hz at 10 points a decade, whose integrated input noise
  is vn_rms_150_uv (µVrms)
- from 0.5 Hz to 10 kHz at 10 points a decade, for vn_rms_10k_uv
- at 1 kHz and 10 kHz alone, for the densities vn_1k_nv and vn_10k_nv
  (nV/rtHz)

ngspice integrates the density between points as a power law. Each figure is
checked where it is made. A figure that ngspice does not produce (a failed
analysis, a nan or an infinity) prints ``noise: figure NAME was not
produced``, and the run ends with exit 1 after all four are tried, so the row
reads not measured and never zero. tests/test_noise_report.py plants a nan, a
missing vector and a misspelt vector in copies of the deck and holds each run
to that message.

2.2 Distortion bench
--------------------

benches/thd.sp drives the same testbench with a 1 kHz sine of 10 mVpp
differential. The transient runs with Gear integration at a fixed largest step
of 5 µs, for a lead of 100 µs and one whole period. fourier reads the last
period on 200 points of the linearized 5 µs grid and gives thd_pct over ten
harmonics. The deck also prints the fundamental in mV (out_mv), which shows
that the gain was in place. A missing or non-finite figure ends the run with
its name, as in the noise bench. On the schematic at tt a step of 1 µs over
two periods moved thd_pct by 0.2% of itself (0.03195% against 0.03202%), and
the trapezoidal rule gave the same figure as Gear at 1 µs.

2.3 Rows and study decks
------------------------

The table lists the rows that the two benches and the supply bench feed.
noise and thd are stretch rows of the specification. ib is a stretch row of
the project's own in signoff/ccia.toml.

.. list-table::
   :header-rows: 1
   :widths: 14 24 14 48

   * - row
     - figure
     - bound
     - judged
   * - noise
     - noise.vn_1k_nv
     - at most 100 nV/rtHz
     - at the seven corners, extracted
   * - thd
     - thd.thd_pct
     - at most 1%
     - at the seven corners, extracted
   * - ib
     - supply.ib_na
     - at most 20 nA
     - at the seven corners, extracted; the larger of the two inputs' currents at mid code

``make noise`` (potwell/analysis/noise_report.py) runs on the schematics. It
takes the noise and thd benches at every corner, the supply bench, and two
study decks at tt: benches/noise_devices.sp, the noise bench's testbench with
each device's noise at 1 kHz and device probes for the operating point, and
benches/thd_sweep.sp, a DC sweep of the differential input over the thd
bench's peak. Device probes work only on the schematic, so the study decks
hold no row. It writes build/noise/report.md and fails when a second method
leaves its tolerance or an input is missing or garbled.

3. Device noise table
=====================

The table gives each matched group's noise at 1 kHz at tt on the schematic,
referred to the input through the gain of 10.03 (``make noise``). A group sums
its devices in both conveyors. The hand column is the hand sum's figure for
the same devices.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 12 12 12

   * - group
     - devices
     - noise (nV/rtHz)
     - share of power (%)
     - flicker (%)
     - hand (nV/rtHz)
   * - conveyor_n
     - C1.M1, C1.M2, C2.M1, C2.M2
     - 156.6
     - 62.9
     - 99.2
     - 173.1
   * - z_bottom
     - C1.MZB1, C1.MZB2, C2.MZB1, C2.MZB2
     - 91.2
     - 21.3
     - 97.8
     - 95.8
   * - conveyor_p
     - C1.M5, C1.M6, C2.M5, C2.M6
     - 57.4
     - 8.5
     - 92.8
     - 57.9
   * - z_top
     - C1.MZT1, C1.MZT2, C2.MZT1, C2.MZT2
     - 38.6
     - 3.8
     - 88.7
     - 41.5
   * - MSNK
     - C1.MSNK, C2.MSNK
     - 30.5
     - 2.4
     - 89.3
     - 31.9
   * - MSRC
     - C1.MSRC, C2.MSRC
     - 19.2
     - 1.0
     - 86.3
     - 20.9
   * - resistor
     - R.MN, R.MP
     - 6.2
     - 0.1
     - 4.0
     - 6.2

The 33 devices of the bias generator add 1.6e-10 nV/rtHz together, because
their noise reaches both conveyors alike. The five largest devices are C1.M2
and C2.M2 (78.7 nV/rtHz each, 15.9% of the power), C1.M1 and C2.M1
(77.8 nV/rtHz, 15.5%) and C1.MZB1 (45.8 nV/rtHz, 5.4%), each more than 97%
flicker. The devices' powers sum to the input noise within 0.01%.

The hand sum takes each conveyor device at the drain current of the operating
point. Its drain noise is gm² Svg + 4kT gms (1/2 + 2q/3)/(1 + q), with gm, gms
and the inversion charge q from the fitted device table, and Svg the table's
flicker form (Potwell CCIA loop hand analysis, Section 1). Rx is 1/(gms2 +
gms6) = 12.43 kΩ, and RA is the triode form at VC = VDD. The table gives the
hand sum against the bench at tt. Both lie within the 10% that the study
holds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand sum
     - bench
     - gap
   * - density at 1 kHz
     - 213.8 nV/rtHz
     - 197.3 nV/rtHz
     - +8.3%
   * - noise from 0.5 Hz to 150 Hz
     - 16.95 µVrms
     - 15.49 µVrms
     - +9.5%

The hand forms read gm within 10% of the simulator's. The sum lies 8% to 10%
high, near the tolerance. Its flicker form is fitted on a 10/1 µm device
diode-connected at VSB = 0, while the loop devices sit with their sources at
Y and X, near 1.65 V.

Some kit switches read negative noise when fully on, so the triode pair's
thermal noise is checked once. MP sits at VDS = 0 with gds = 8.569 µS
(116.7 kΩ). A current into OUTP reaches the differential output as 113.0 kΩ,
and MP's channel thermal noise there reads 1.848e-15 V²/Hz against
1.813e-15 V²/Hz from 4kT/R through that transimpedance (+1.9%, within 10%).

4. Noise sizing
===============

4.1 Method
----------

Five sizings of the loop pairs and the Z mirrors were tried, each at the
same current and nearly the same W/L, on the schematic with every binding row
(``signoff sim signoff/ccia.toml ac ac_codes codes cmrr supply shutdown startup
psrr noise thd conveyor reference resistor --schematic -j 4``, the 40
samples included). Each was drawn through the generators (``make cells gds``),
passed drc and lvs (``signoff run signoff/ccia.toml --only drc,lvs``), and its
area is the bounding box of the drawn ccia. Three bounds shaped them:

- The bias generator (149 µm wide) sets the width of ccia (154 µm), and the
  conveyors sit above it, so each µm of conveyor height costs 154 µm² of ccia. The area row
  leaves 33 µm over the 95 µm conveyor. A row of fingers wider than about
  62 µm widens ccia as well.
- Gate capacitance on A, B, ZT and ZB lowers the conveyor's inner poles about
  as the gate area grows. The conveyor_bandwidth row holds them above 2.5 MHz
  (21.0 MHz at ss_hot before the sizing).
- For the least area at a given noise, a group's area grows as the square root
  of its flicker power per µm² of gate. That weights the nmos pair first, then
  the bottom Z mirror.

The noise at ss_hot stayed 1.156 times that of tt in every attempt, so a
figure of 86.5 nV/rtHz at tt meets the row at ss_hot.

4.2 Attempts
------------

The table gives the sizes, W/L in µm with the fingers per device.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - attempt
     - M1, M2
     - M5, M6
     - MZT1, MZT2
     - MZB1, MZB2
   * - before
     - 10/1, 2
     - 40/1, 8
     - 20/2, 2
     - 10/2, 2
   * - 1
     - 22.48/2.25, 4
     - 90/2.25, 4
     - 45/4.5, 2
     - 22.5/4.5, 2
   * - 2
     - 26/2.6, 4
     - 100/2.5, 4
     - 32/3.2, 4
     - 36.5/7.3, 2
   * - 3
     - 30/3, 4
     - 88/2.2, 4
     - 32/3.2, 4
     - 36/7.2, 2
   * - 4
     - 32/3.2, 4
     - 72/1.8, 4
     - 32/3.2, 4
     - 36/7.2, 2
   * - 5
     - 34.8/2.9, 4
     - 72/1.8, 4
     - 32/3.2, 4
     - 36/7.2, 2

Attempt 1 scales W and L by 2.25 everywhere, as the design review's estimate
did. Attempt 2 spends the area by the square-root rule under the bandwidth
bound. Attempt 3 moves height from the pmos pair, whose flicker is the
cheapest to keep, into the nmos pair. Attempt 4 shortens the pmos pair further
and lengthens the nmos pair, to raise the least bandwidth over the codes. Attempt 5 is attempt 4 with the
nmos pair at the W/L of 12 that ``make loop-sizing`` rounds four fingers of
8.7 µm at 2.9 µm to, so the loop sizing can write it.

The table gives the noise at 1 kHz on the schematic in nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
   * - before
     - 197.3
     - 226.5
     - 175.2
     - 211.2
     - 163.8
     - 199.5
     - 195.3
   * - 1
     - 99.1
     - 114.5
     - 87.8
     - 106.3
     - 81.6
     - 100.4
     - 97.9
   * - 2
     - 88.1
     - 101.9
     - 78.2
     - 94.6
     - 72.7
     - 89.1
     - 87.1
   * - 3
     - 83.4
     - 96.5
     - 74.1
     - 89.5
     - 68.8
     - 84.3
     - 82.5
   * - 4
     - 82.9
     - 95.8
     - 73.9
     - 89.0
     - 68.7
     - 83.7
     - 82.2
   * - 5
     - 82.6
     - 95.5
     - 73.5
     - 88.6
     - 68.3
     - 83.5
     - 81.8

The table gives the area and the bandwidth figures, each the least over the
seven corners on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - attempt
     - ccia area (µm²)
     - conveyor_bandwidth (MHz)
     - bandwidth_mid (kHz)
     - bandwidth_codes (kHz)
     - noise row
   * - before
     - 44,945
     - 21.01 (ss_hot)
     - 1009 (ss_hot)
     - 908 (ss_hot)
     - missed
   * - 1
     - 50,619
     - 4.38 (ff_hot)
     - 905 (ss_hot)
     - 513 (ss_hot)
     - missed
   * - 2
     - 50,008
     - 3.81 (ff_hot)
     - 866 (ss_hot)
     - 445 (ss_hot)
     - missed
   * - 3
     - 49,639
     - 4.00 (ff_hot)
     - 881 (ss_hot)
     - 480 (ss_hot)
     - met
   * - 4
     - 49,100
     - 4.15 (ff_hot)
     - 892 (ss_hot)
     - 514 (ss_hot)
     - met
   * - 5
     - 49,208
     - 4.19 (ff_hot)
     - 893 (ss_hot)
     - 514 (ss_hot)
     - met

Every attempt met every binding row on the schematic at every corner and in
the 40 samples. The table gives the worst figure of each binding row over
the corners and samples.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - row
     - before
     - 1
     - 2
     - 3
     - 4
     - 5
   * - gain_mid (dB)
     - 19.48
     - 19.43
     - 19.43
     - 19.43
     - 19.44
     - 19.66
   * - gain_mid_mismatch (dB)
     - 19.21
     - 19.18
     - 19.19
     - 19.19
     - 19.20
     - 20.97
   * - bandwidth_mid_mismatch (kHz)
     - 1351
     - 1201
     - 1136
     - 1161
     - 1179
     - 1179
   * - cmrr (dB)
     - 70.4
     - 85.0
     - 84.6
     - 84.1
     - 83.9
     - 84.2
   * - gain_monotonic (dB)
     - 0.341
     - 0.353
     - 0.357
     - 0.358
     - 0.359
     - 0.361
   * - gain_monotonic_mismatch (dB)
     - 0.347
     - 0.364
     - 0.369
     - 0.370
     - 0.371
     - 0.374
   * - gain_span (dB)
     - 17.91
     - 18.10
     - 18.03
     - 18.13
     - 18.22
     - 18.39
   * - gain_span_mismatch (dB)
     - 18.56
     - 18.53
     - 18.58
     - 18.63
     - 18.71
     - 18.89
   * - supply_current (µA)
     - 32.95
     - 32.86
     - 32.80
     - 32.82
     - 32.82
     - 32.82
   * - supply_current_mismatch (µA)
     - 29.05
     - 29.25
     - 29.25
     - 29.27
     - 29.28
     - 29.28
   * - shutdown_current (µA)
     - 1.0e-4
     - 1.0e-4
     - 1.0e-4
     - 1.0e-4
     - 1.0e-4
     - 1.0e-4
   * - startup_time (µs)
     - 5.88
     - 17.24
     - 18.70
     - 16.02
     - 12.56
     - 12.33
   * - startup_time_mismatch (µs)
     - 5.31
     - 9.21
     - 9.50
     - 8.86
     - 9.24
     - 8.72

The larger gates also lower the mismatch, so the worst cmrr sample rises from
70.4 dB to about 84 dB, over the 80 dB of the cmrr_stretch row, in attempts 1
to 5. The codes bench of these runs read its step 2 µs after each input step
(Section 4.3).

4.3 Outcome
-----------

Attempt 5 meets the noise row at every corner with every binding row and the
area row on the schematic. It was written through ``make loop-sizing`` and run
through the whole sign-off (``signoff run signoff/ccia.toml -j 4 -v``) on the
amplifier extracted with R and C. After extraction the noise row reads
95.6 nV/rtHz at ss_hot, cmrr 83.3 dB, the area 49,208 µm² and ib 17.2 nA at
ff_hot, but three findings keep the sizing file at the earlier sizes:

- The shutdown bench's operating point at fs does not converge on the
  extracted amplifier. gmin stepping and source stepping fail, and ngspice's
  transient fallback ends at a state that reads 8.42 µA, against 1.0e-4 µA on
  the schematic, so the binding shutdown_current row fails. Attempts 3 and 4
  do the same. Attempt 1 and the earlier sizes converge. Longer transient
  fallbacks (``optran`` to 10 ms) and node shunts of 1e13 Ω did not converge
  either.
- The bandwidth_codes row of the project's own reads 481 kHz at code 0 at
  ss_hot after extraction, under its 500 kHz.
- At code 0 the codes bench settles slowly. Its gain read 2 µs after the input
  step lay 0.53 dB above the AC figure at tt, so ``make codes-check`` failed
  until the step was read 4 µs after it. The codes bench then takes 40% longer.

The noise row therefore stays unmet at 226.6 nV/rtHz at ss_hot after
extraction (the CI run on commit ed70c88, ``make signoff``). Attempt 5 is
the sizing to take up once the powered-down operating point converges on
the extracted amplifier. Its loop needs a length and a
finger width of its own for each pair in potwell/analysis/loop_sizing.py,
which now takes one of each for both.

5. Input bias current
=====================

The supply bench reads ib_na, the larger of the two inputs' currents at mid
code with both inputs at REF. At commit 1a67301 it read 74.1 nA to 168.3 nA
over the corners on the schematic and 66.5 nA to 146.9 nA extracted.

The cascode MNC lifts MNP's drain off PB. With four fingers of 0.3/10 µm it
held NC within a few millivolts of B, and the schematic read 0.8 nA to 10.5 nA.
The extracted amplifier read 1.2 nA to 23.3 nA, over the 20 nA of the ib row
at ff_hot and ff_cold, because its current moved by 7 nA to 20 nA against the
schematic in the same direction at every corner. An extraction with C alone
gives the schematic's figures to 0.01 nA, so the wiring resistance moves it.
The VDD wiring leaves the ISS sources' own sources at tt 1.51 mV under the VDD
pin and MPP's source 0.68 mV under it, so the sources see 0.83 mV less gate
drive than MPP and carry about 0.7% less current. The nmos side differs by
36 µV.

MNC now has five fingers, which hold NC at 0.445 V against 0.396 V at B at
tt, so the sources' copy is stronger by the share that the wiring takes away.
The table gives ib_na in nA at each corner, before the cascode (commit
1a67301) and with it (``signoff sim signoff/ccia.toml supply --samples 0``,
with ``--schematic`` for the schematic columns). The CI run on commit ed70c88
(``make signoff``) reads the figures of the extracted column with five
fingers at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - before, schematic
     - before, extracted
     - 4 fingers, schematic
     - 4 fingers, extracted
     - 5 fingers, schematic
     - 5 fingers, extracted
   * - tt
     - 107.2
     - 95.1
     - 1.2
     - 12.8
     - 3.0
     - 8.6
   * - ss_hot
     - 74.1
     - 66.5
     - 0.8
     - 8.3
     - 2.1
     - 5.4
   * - ss_cold
     - 124.8
     - 114.5
     - 10.5
     - 1.2
     - 14.5
     - 5.1
   * - ff_hot
     - 98.4
     - 84.6
     - 8.5
     - 22.0
     - 4.0
     - 17.5
   * - ff_cold
     - 168.3
     - 146.9
     - 3.1
     - 23.3
     - 3.6
     - 16.7
   * - sf
     - 96.0
     - 85.4
     - 4.9
     - 15.0
     - 1.2
     - 11.3
   * - fs
     - 120.8
     - 106.8
     - 3.8
     - 9.7
     - 8.5
     - 5.0

The row ib holds 20 nA at the seven corners after extraction, with 2.5 nA to
spare at ff_hot. ``make blocks`` holds ib at tt to the ISS source's current less
the sink's from the reference bench, within 10%. Since the two now differ by a
few nA on 1.6 µA, a few millivolts of drain level move the difference by about
0.5 nA: with the bench's copies at the earlier levels (0.39 V and VDD - 0.65 V)
the hand form read 3.50 nA against 3.01 nA on the supply bench (-14%). The
reference bench now holds its copies' drains at the levels of nodes B and A in
the amplifier at tt (0.3957 V and VDD - 0.6573 V, read by a probe deck on the
schematic), and the check keeps its 10%.

6. Distortion
=============

The table gives thd_pct at the seven corners, extracted and on the schematic
(``signoff sim signoff/ccia.toml thd --samples 0``, and with ``--schematic``).
The CI run on commit ed70c88 (``make signoff``) reads the extracted figures
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - corner
     - extracted (%)
     - schematic (%)
   * - tt
     - 0.0316
     - 0.0320
   * - ss_hot
     - 0.0321
     - 0.0324
   * - ss_cold
     - 0.0424
     - 0.0430
   * - ff_hot
     - 0.0243
     - 0.0247
   * - ff_cold
     - 0.0305
     - 0.0311
   * - sf
     - 0.0346
     - 0.0351
   * - fs
     - 0.0288
     - 0.0293

The second method fits a fifth-order polynomial in u = x/5 mV to the DC
transfer of benches/thd_sweep.sp, 101 points from -5 mV to 5 mV at tt. For
y = b1 u + b3 u³ and a sine of 5 mV peak, HD3 is b3/(4 b1). It gives 0.0318%
against 0.0320% from the thd bench (-0.6%, within 10%), and HD2 of 1.8e-5%,
so the third harmonic is nearly all of the distortion.

7. Run cost
===========

The table gives the time of each bench on the extracted amplifier on one core
(``taskset -c 2 signoff sim signoff/ccia.toml BENCH --corner tt --samples 0``).
A run extracts ccia first, which took 31 s to 33 s alone (``signoff extract
signoff/ccia.toml ccia``). The cost of each further corner comes from the same
command at all seven corners with ``-j 1``, less one extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - bench
     - one run at tt, with the extraction
     - each further corner
   * - noise
     - 48.3 s
     - 5.8 s
   * - thd
     - 40.8 s
     - 7.1 s

``make noise`` runs on the schematics in 6.2 s on four cores.

8. Not run
==========

- The noise and thd rows are judged at the seven corners without mismatch
  samples. No noise figure of the 40 samples was run.
- The faults of the sign-off were not run through ``signoff run`` on the
  working tree. The CI run on commit ed70c88 ran them, and each of the nine
  was caught.
- ``make extraction`` and ``make cmrr-corners`` were not run on the working
  tree, whose rows were judged by ``signoff run signoff/ccia.toml --only
  spec,rebuilt,lef -j 4``. The CI run on commit ed70c88 ran both.
- The run budget (Potwell CCIA run budget) counts the runs of the two
  benches but not yet their seconds.
