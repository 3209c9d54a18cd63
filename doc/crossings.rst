Crossings
=========

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The crossings below pair them the other
ways that the specification's ranges allow. Each case ran once, on the
schematic, with ``make crossings`` (configuration crossings/crossings.toml,
outside CI), on 2026-12-24 with the two-phase release and MA's body on the
hold node in place. The levels bench of that run read its held-state tone
over periods 5 to 15; it now reads periods 15 to 25.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - 0 C
     - nominal
   * - fast_hot_low
     - ff
     - 1.62 V
     - 70 C
     - nominal
   * - ss_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - fast_cold_high
     - ff
     - 1.98 V
     - 0 C
     - nominal

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ota_gh
     - VSD of the output mirror, V
     - 0.131
     - 0.212
     - 0.131
     - 0.217
   * - ota_gh
     - gm of the pair, uS
     - 0.291
     - 0.308
     - 0.290
     - 0.310
   * - ota_gh
     - attenuator corner on the vout input, Hz
     - 0.075
     - 8.6
     - 0.086
     - 7.5
   * - ota_gl
     - VSD of the output mirror, V
     - 0.064
     - 0.133
     - 0.064
     - 0.136
   * - ota_gl
     - attenuator corner on the vout input, Hz
     - 0.23
     - 4.1
     - 0.28
     - 3.4
   * - sinh_gm
     - vp, V
     - 0.392
     - 0.627
     - 0.392
     - 0.627
   * - sinh_gm
     - vdd - vn, V
     - 0.256
     - 0.389
     - 0.256
     - 0.749
   * - sinh_gm
     - zero-current point above vref, mV
     - 5.78
     - 8.11
     - 5.78
     - 8.64
   * - sinh_gm
     - ratio asymmetry at 100 mV
     - -0.067
     - -0.128
     - -0.067
     - -0.160
   * - input_switch
     - on-resistance at 0.9 V, kohm
     - 64.5
     - 11.2
     - 64.5
     - 0.72
   * - trim_dac
     - largest DNL of the G_L DAC, LSB
     - 0.061
     - 0.029
     - 0.061
     - 0.047
   * - bias_mirror
     - cascode margin at fcode 7, V
     - 0.250
     - 0.512
     - 0.250
     - 0.872
   * - buffer
     - gain
     - 0.817
     - 0.817
     - 0.817
     - 0.817
   * - stability
     - phase margin of the G_L follower, degrees
     - 129.1
     - 135.6
     - 128.0
     - 136.3

G_L's block bench now finds its operating point with the switches open at ss
and 0 C, because each gate reaches vref through its hold switch; before the
hold it found none there.

G_H's attenuator has its corner at 8.6 Hz at fast_hot_low and 7.5 Hz at
ff_rc_high, under the plan's 10 Hz, since its stacks are the wide ones. G_L's
vout input has its corner at 4.1 Hz and 3.4 Hz. The corners at 0 C are set by
the benches' gmin and say nothing about silicon, where they are lower still.

The input switch's on-resistance of 64.5 kohm at 0.9 V, ss and 1.62 V stays
far below the 53 Mohm that would move the input corner into the band.

The pseudo-resistor stacks were not run at the crossings; their resistance
follows the temperature and the device corner, which the sign-off corners
already span (hold bench, section Gate hold of the README).

Whole channel at fast and hot with low supply
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - Limit
   * - f0
     - 1107 Hz
     - 750 Hz to 1250 Hz
   * - Q
     - 2.93
     - 1.5 to 4
   * - compression
     - 11.30 dB
     - at least 10 dB
   * - THD at 0.5 Vpp
     - 11.0%
     - at most 5% (out of reach)
   * - HD2 at 0.5 Vpp
     - 0.38%
     - at most 2%
   * - HD2 over periods 10 to 20 after the release
     - 0.35%
     - at most 2%

HD2 here is read from the held state, as in the levels bench, with vout's
mean 0.33 mV above vref. Before the gate hold it was 2.37%, because the gate
switches rectified the vout swing, and the case stood in signoff/pending; it
is met now and left the list. The f0 and Q of this table are the schematic's,
whose f0 runs 10% to 14% above the extracted core's.

Release at fast devices, high supply and 0 C
--------------------------------------------

The release of settle dumps the most channel charge with fast devices at the
top supply, and the stacks are slowest at 0 C, so the release ran there with
the extracted core (levels bench, no mismatch): at fcode 4, at fcodes 1 and 7
after the trim at fcode 4, and with gh_trim one step above the searched code,
as after a later change of code. vout before the release is its value with
settle high at 0 C, and the release figures are read over periods 10 to 20
after settle falls, with a 0.5 Vpp tone present.

.. list-table::
   :header-rows: 1

   * - Case
     - f0
     - vout before the release
     - vout's mean after it
     - HD2 after it
   * - fcode 4
     - 960 Hz
     - +0.22 mV
     - +0.13 mV
     - 0.71%
   * - fcode 1
     - 256 Hz
     - +0.16 mV
     - +0.07 mV
     - 0.65%
   * - fcode 7
     - 1632 Hz
     - +0.24 mV
     - +0.16 mV
     - 0.76%
   * - gh_trim one step up
     - 961 Hz
     - +0.91 mV
     - +0.90 mV
     - 0.33%

vout stays within 0.1 mV of its value before the release in every case, and
HD2 after the release stays below 1%. With gh_trim one step off its searched
code, vout sits 0.91 mV above vref with settle high and keeps that through the
release. In the held state of the same run at 0 C it moved to 4.1 mV and HD2
to 2.4%, because in the benches gmin across MA's junction pulls G_H's vout
gate towards its hold node on vref and so multiplies an untrimmed offset; a
channel whose code is changed must be trimmed again, as the power-up sequence
says. The cases stay outside CI as records; none of them misses a row that
applies to it.

