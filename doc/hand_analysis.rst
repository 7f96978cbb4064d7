===============================
Potwell CCIA loop hand analysis
===============================

This document summarises the hand analysis of the conveyor loop, the sizes it
gives and how far its forms stand from ngspice. The figures come from two
targets of the CI run (``bash .ci/run`` on a clean clone) of commit 9930792:
``make sweeps`` (build/sweeps/report.md) and ``make analysis``
(build/analysis/report.md). Both reports are generated, and both are made
again from source by their targets.

1. Device table
===============

potwell/analysis/fit.py fits sg13_hv_nmos and sg13_hv_pmos at every corner of
the specification from DC sweeps of the kit's models (one 10/1 µm device,
saturation at VSB = 0 V to 1.65 V) and one nmos of the active resistor's size
(0.6/5 µm) in triode with its source at 1.65 V. The triode device is taken at
VDS = 0, from two sweeps with the drain 5 mV above and below the source,
because the triode pair sits at VDS = 0 in the amplifier and a 50 mV secant
reads 5% high. A narrow device stands about 13% above the RA that the 10/1 µm
fit predicts, so the triode form is fitted on the device that is used. The
script writes potwell/analysis/devices.toml, which is committed and says that
it is generated. ``make fit`` fits the table again and compares it with the
committed one.

The table holds µCox, Vth0, the body factor (gamma, phi), the slope factor n at
VSB = 0 V and at 1.65 V, and a triode µCox and Vth of its own for RA. It also
holds the gate-referred flicker noise Svg = (kf_a + kf_b q)/(W L f^ef) of the
10/1 µm device, diode-connected at VSB = 0 V from 0.18 µA to 18 µA and read at
10 Hz and 1 kHz, where q is the inversion charge (√(1 + 4 IC) − 1)/2. The hand
sum of the noise table uses it (Potwell CCIA noise and distortion, Section 3).

2. Forms
========

potwell/analysis/equations.py holds the reference paper's equations (2), (3),
(7), (10), (17) and (18) as given in *Voltage- and current-controlled high
CMRR instrumentation amplifier using CMOS current conveyors*, Sections 2 and 3,
and the single-supply forms used for sizing. The table lists the sizing forms.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - sizing form
   * - Rx
     - 1/(gms2 + gms6) with gms = (ID/VT) 2/(1 + sqrt(1 + 4 IC)), IC = ID/Is and Is = 2 n µCox (W/L) VT², taken at ID = ISS
   * - RA
     - 1/(µCox (W/L)(VC - VREF - Vth(VSB = VREF))), with the triode fit's µCox and Vth
   * - gain
     - RA/Rx, the differential gain of the two Z outputs into the triode pair
   * - node A, node B
     - VREF ± VGS of M1 and M5 from the inverted EKV form at VSB = VREF
   * - VDSsat
     - VT (2 sqrt(IC + 1/4) + 3), all-region

3. Loop sizing
==============

potwell/analysis/loop_sizing.py derives the loop and its ISS source and sink
from the gain_mid and bandwidth_mid rows and the device table, and writes them
into the sizing file between the lines ``# begin loop_sizing`` and
``# end loop_sizing``. ``make loop-sizing`` fails when the sizing file does not
hold the derived sizes. The derivation takes these steps:

1. RA is one triode device of the active resistor (0.6/5 µm) at VC = VDD and
   VDS = 0. Its largest value over the corners (154.3 kΩ at ss_hot) must keep
   the 1 pF pole above the bandwidth row's 500 kHz, which bounds it at
   318.3 kΩ.
2. (W/L)6 follows (W/L)2 at equal inversion, that is (W/L)6 n6 µCox6 =
   (W/L)2 n2 µCox2 at tt.
3. (W/L)2 is solved so that the middle of the hand gain's spread over the seven
   corners sits at 20 dB, the centre of the gain_mid row.
4. Each device is rounded to an even number of 5 µm fingers at L = 1 µm. M1
   equals M2, and M5 equals M6.
5. The ISS source (pmos) and sink (nmos) have L = 4 µm. Each is sized so that
   its VDSsat at mid code is at most half of its least headroom over the
   corners, rounded up to an even number of 5 µm fingers.

The table gives the sizes now in the sizing file.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - device
     - type
     - W/L (µm)
     - fingers
   * - M1, M2
     - nmos
     - 10/1
     - 2
   * - M5, M6
     - pmos
     - 40/1
     - 8
   * - ISS source
     - pmos
     - 10/4
     - 2
   * - ISS sink
     - nmos
     - 30/4
     - 6

The solved W/L of M2 is 13.5, which the even count of 5 µm fingers rounds to
10, and that of M6 is 37.3, rounded to 40. With RA at VDS = 0 on its own
device the hand RA rose from 101.5 kΩ to 112.6 kΩ at tt, so the solved loop
shrank from 20/1 µm and 50/1 µm. The re-sized cccii_loop passed drc, lvs and pex
with R and C in the CI run. The ISS source and sink are drawn with the whole
conveyor, which is not drawn yet.

4. Sweeps
=========

The Rx sweep runs the cccii_loop schematic at tt with an ideal ISS from 0.2 µA
(code 0) to 20 µA at 12 log-spaced points. The RA sweep runs one 0.6/5 µm
triode device at tt with VC from 2.8 V to 3.3 V. The sizing forms must agree
with simulation within 30% at every point, and ``make test`` holds them to it.
The table gives the largest error of each form from ``make sweeps``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - sweep
     - sizing form
     - paper's form
   * - Rx against ISS
     - +8.8% at ISS = 20 µA
     - Eq. (3), -66.6% at ISS = 0.2 µA
   * - RA against VC
     - +2.4% at VC = 2.80 V
     - Eq. (7), -90.1% at VC = 2.80 V

Before RA was taken at VDS = 0 on its own device, the worst errors were +11.2%
(Rx) and -14.0% (RA), with the loop at 20/1 µm and 50/1 µm and the X drains
held at fixed levels. With RA at VDS = 0, the new loop and 4/2 µm Z diodes
(CI run of commit c87b657) they were +4.8% (Rx, 5.7 µA) and +2.4% (RA). The
wider Z diodes of the conveyor raise the X current nearer to ISS, which
lowers the simulated Rx at high current, and the Rx error at 20 µA grows to
+8.8%. The paper's
square-law Eq. (3) misses simulation by more than 30% at 6 of the 12 points,
from 0.2 µA to 1.62 µA, where M2 and M6 are in weak or moderate inversion. The paper's Eq. (7) misses at every point,
because its VC - 2 Vth belongs to a resistor with both sources at ground, while
the project's triode pair has its source at REF and its body at VSS.

5. Loop at every corner
=======================

``make analysis`` extracts cccii_loop with R and C and runs the loop bench on
the schematic and on the extracted netlist at every corner of the
specification, with an ideal ISS of 1.8 µA and the conveyor's Z mirror diodes
(20/2 µm and 10/2 µm) on the X drains. The table gives the hand figures beside
the extracted loop's.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - hand Rx (kΩ)
     - extracted Rx (kΩ)
     - extracted IX/ISS
     - hand VA (V)
     - extracted VA (V)
     - hand VB (V)
     - extracted VB (V)
     - sink VDSsat (V)
   * - tt
     - 11.45
     - 10.67
     - 0.984
     - 2.646
     - 2.647
     - 0.389
     - 0.391
     - 0.146
   * - ss_hot
     - 13.08
     - 12.28
     - 0.986
     - 2.667
     - 2.668
     - 0.376
     - 0.377
     - 0.169
   * - ss_cold
     - 9.95
     - 9.38
     - 0.929
     - 2.737
     - 2.738
     - 0.257
     - 0.259
     - 0.126
   * - ff_hot
     - 12.81
     - 11.84
     - 1.026
     - 2.551
     - 2.553
     - 0.519
     - 0.521
     - 0.166
   * - ff_cold
     - 9.72
     - 8.97
     - 0.983
     - 2.621
     - 2.623
     - 0.404
     - 0.406
     - 0.123
   * - sf
     - 11.47
     - 10.68
     - 0.984
     - 2.674
     - 2.675
     - 0.425
     - 0.427
     - 0.147
   * - fs
     - 11.44
     - 10.67
     - 0.984
     - 2.616
     - 2.618
     - 0.353
     - 0.354
     - 0.146

The hand Rx stands 6.1% to 8.4% above the extracted loop. The hand IX/ISS is
the pair ratio (1.000), while the extracted loop carries 0.929 to 1.026 of ISS,
because the Z diodes hold M2 and M6 at other drain voltages than M1 and M5
(Conveyor loop: measurement on extraction, Section 2). The hand nodes agree
with the extracted ones within 2 mV. The sink keeps 0.134 V above its VDSsat
at ss_cold, its worst corner, and the source 0.332 V.

6. Gain with ideal bias
=======================

RA is one 0.6/5 µm triode device at VC = VDD and VDS = 0, simulated with
benches/ra_sweep.sp. The table gives the hand and simulated RA and the gain
RA/Rx with the extracted Rx, from the same CI run.

.. list-table::
   :header-rows: 1

   * - corner
     - hand RA (kΩ)
     - simulated RA (kΩ)
     - hand gain (dB)
     - simulated gain (dB)
   * - tt
     - 112.6
     - 110.1
     - 19.86
     - 20.27
   * - ss_hot
     - 154.3
     - 151.4
     - 21.43
     - 21.82
   * - ss_cold
     - 114.7
     - 107.0
     - 21.23
     - 21.14
   * - ff_hot
     - 113.2
     - 112.3
     - 18.93
     - 19.54
   * - ff_cold
     - 77.4
     - 74.8
     - 18.02
     - 18.43
   * - sf
     - 122.5
     - 119.1
     - 20.57
     - 20.94
   * - fs
     - 103.3
     - 101.4
     - 19.12
     - 19.56

The simulated gain spreads from 18.43 dB (ff_cold) to 21.82 dB (ss_hot), inside
the gain_mid row's 17 dB to 23 dB at every corner, and the hand gain stands
within 0.61 dB of it (ff_hot). Simulated RA at VDS = 0 agrees with the second
simulation of SG13G2 notes, Section 2 (110 kΩ, 151 kΩ and 75 kΩ at tt, ss_hot
and ff_cold) within 0.3%, and the unit tests hold it within 2%.

This is the loop with ideal bias and a single triode device. Section 7 takes
the bias from the reference.

7. RA/RB and gain with the reference
====================================

``make blocks`` (potwell/analysis/blocks_report.py) runs the conveyor and
reference block benches on the schematics with ``signoff sim`` and RA with
benches/ra_sweep.sp. RB is the reference's resistor at its operating point
(its drop over Iref), and Rx at real bias is the conveyor bench run again at
each corner's ISS at code 8 from the reference. The table gives the figures
of the CI run of commit 9930792.

.. list-table::
   :header-rows: 1

   * - corner
     - RA (kΩ)
     - RB (kΩ)
     - RA/RB
     - IX/ISS
     - ISS at code 8 (µA)
     - Rx, ideal bias (kΩ)
     - Rx, real bias (kΩ)
     - ideal-bias gain (dB)
     - predicted gain (dB)
   * - tt
     - 110.1
     - 51.8
     - 2.124
     - 0.984
     - 1.779
     - 10.79
     - 10.89
     - 20.17
     - 20.09
   * - ss_hot
     - 151.4
     - 71.1
     - 2.128
     - 0.986
     - 1.444
     - 12.38
     - 14.66
     - 21.75
     - 20.28
   * - ss_cold
     - 107.0
     - 51.3
     - 2.085
     - 0.929
     - 1.416
     - 9.59
     - 11.40
     - 20.95
     - 19.44
   * - ff_hot
     - 112.3
     - 52.5
     - 2.140
     - 1.028
     - 2.086
     - 11.90
     - 10.65
     - 19.50
     - 20.46
   * - ff_cold
     - 74.8
     - 35.5
     - 2.108
     - 0.984
     - 2.264
     - 9.12
     - 7.76
     - 18.28
     - 19.68
   * - sf
     - 119.1
     - 56.1
     - 2.121
     - 0.984
     - 1.604
     - 10.80
     - 11.77
     - 20.85
     - 20.10
   * - fs
     - 101.4
     - 47.7
     - 2.127
     - 0.985
     - 1.988
     - 10.79
     - 10.03
     - 19.46
     - 20.09

With ideal bias the gain spreads from 18.28 dB (ff_cold) to 21.75 dB
(ss_hot), 3.46 dB over the corners. With ISS from the reference it spreads
from 19.44 dB (ss_cold) to 20.46 dB (ff_hot), 1.02 dB, because ISS follows
1/RB and RA/RB stays within 2.085 to 2.140. Each gain is RA over the single
conveyor's Rx, the differential gain of the amplifier with its two conveyors,
the triode pair and no loading. It is a prediction, and the gain_mid row is
judged on the amplifier's ac bench (Section 8).

The same run compares three figures with a second calculation or simulation.
The conveyor's Rx at tt (10.795 kΩ) lies 0.4% above the loop bench on the
loop schematic with the same Z diodes and 5.7% below the hand form. Iref at
tt (0.954 µA) lies 2.2% above the weak-inversion form of the beta multiplier,
n VT ln(K)/RB with n = 1.363, K = 4 and RB from the triode form (0.934 µA).
Over the corners the form departs by -9.7% (ss_hot) to +21.5% (ff_cold),
because the pair leaves weak inversion at the higher currents. The X current
that the conveyor bench derives from its VDD current lies within 0.003 of M2's
drain current at every corner.

8. Centring the amplifier's gain
================================

The gain at mid code is centred on the amplifier's ac bench (benches/ac.sp on
cells/ccia.spice), not on the hand forms. The aim is tt within 0.5 dB of
20 dB, every corner and sample within the gain_mid row's 17 dB to 23 dB, and
the bandwidth at 500 kHz or more. Each attempt is recorded below with its
sizes, its worst corner and its figures.

Attempt 1, the sizes of commit d839538: M1 and M2 10/1 µm, M5 and M6
40/1 µm, the ISS source 10/4 µm and the ISS sink 30/4 µm, the top Z mirror
20/2 µm and the bottom Z mirror 10/2 µm, the triode pair 0.6/5 µm at
VC = VDD, and the reference with its pmos pair at 20/2 µm and 80/2 µm (K = 4)
and RB 1.2/5 µm. ``make blocks`` on that commit gives 20.20 dB at tt, 0.20 dB
above 20 dB, and 19.60 dB (ss_cold) to 20.53 dB (ff_hot) over the corners.
``make signoff`` gives 19.26 dB (sample 24) to 20.89 dB (sample 26) in the
40 tt samples. The figure nearest a limit is sample 24, 2.26 dB above 17 dB.
The bandwidth is least at ss_hot, 1054 kHz. Every aim was met.

Attempt 2, the sizes of commit f9961aa. From that commit the schematics carry
each device's drawn fingers as ng (Potwell CCIA block layouts, Section 3).
With the sizes of attempt 1, the triode pair in 0.3 µm fingers and RB in
0.6 µm fingers no longer tracked, and the ac bench gave 18.71 dB at tt and
17.54 dB at ss_cold (``signoff sim ac --samples 0`` on an uncommitted copy of
the working tree). RB is now drawn in four 0.3 µm fingers like the triode
pair, which restored the gain but raised Iref by 23% (1.17 µA at tt and
1.61 µA at ff_cold, over the reference_iref row), so both RB and the triode
pair went from 5 µm to 6 µm long: the triode pair is 0.6/6 µm in two fingers
and RB 1.2/6 µm in four. ``make blocks`` on commit f9961aa gives 20.22 dB at
tt, 0.22 dB above 20 dB, and 19.73 dB (ss_cold) to 20.52 dB (ff_hot) over
the corners; ``make signoff`` gives 19.41 dB (sample 40) to 20.94 dB (sample
32) in the 40 tt samples. The figure nearest a limit is sample 40, 2.41 dB
above 17 dB. The bandwidth is least at ss_hot, 1009 kHz. Every aim is met.

The spread over the corners, 0.93 dB in attempt 1 and 0.79 dB in attempt 2,
agrees with the second simulation of the loop with a tracking reference that
Potwell CCIA architecture, Section 4.3, quotes (about 1 dB). The predicted gain of Section 7 lies 0.07 dB to
0.16 dB under the ac bench at every corner. The ac bench adds the second
conveyor, the DAC and distribution, and the triode pair at its real drain
levels; the small, same-sign gap suggests that the blocks' figures carry
over to the amplifier without a term missing from the prediction.

