Crossings
=========

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The crossings below pair them the other
ways that the specification's ranges allow. Each case ran once, on the
schematic, with ``make crossings`` (configuration crossings/crossings.toml,
outside CI). These runs predate the change of G_L's bias devices to the
drawn widths (doc/failures.rst), which raised G_L's tail in the schematic by
9%, and they were not run again.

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
     - 0.290
     - 0.308
     - 0.289
     - 0.309
   * - ota_gl
     - VSD of the output mirror, V
     - no operating point
     - 0.139
     - no operating point
     - 0.142
   * - ota_gl
     - attenuator corner on the vout input, Hz
     - no operating point
     - 17.6
     - no operating point
     - 14.6
   * - sinh_gm
     - vp, V
     - 0.389
     - 0.623
     - 0.389
     - 0.623
   * - sinh_gm
     - vdd - vn, V
     - 0.256
     - 0.389
     - 0.256
     - 0.749
   * - sinh_gm
     - ratio asymmetry at 100 mV
     - 0.028
     - -0.008
     - 0.028
     - -0.039
   * - input_switch
     - on-resistance at 0.9 V, kohm
     - 64.5
     - 11.2
     - 64.5
     - 0.72
   * - trim_dac
     - largest DNL of the G_L DAC, LSB
     - 0.061
     - 0.027
     - 0.061
     - 0.046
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
     - 126.1
     - 128.1
     - 125.2
     - 128.8

The lone G_L bench finds no operating point with its switches open at ss and
0 C, neither at these crossings nor at the ss_cold corner. ngspice reaches
that point only through its transient fallback, which fails here. G_L works
in the whole channel at ss and 0 C (levels and ac benches at ss_cold), so
this is a limit of the block bench and not of the block.

The G_L attenuator on the vout input has its corner at 17.6 Hz at
fast_hot_low and 14.6 Hz at ff_rc_high (21.2 Hz at the ff_hot corner), above
the plan's 10 Hz but well below the 100 Hz where the noise band starts. No
row depends on it.

The input switch's on-resistance of 64.5 kohm at 0.9 V, ss and 1.62 V stays
far below the 53 Mohm that would move the input corner into the band.

The pseudo-resistor bench has no supply, so its crossings are the
temperature and device corners that sign-off already runs: 3.3e14 ohm for a
stack of three at ss_cold and 3.6e12 ohm at ff_hot (10 mV per unit).

Whole channel at fast and hot with low supply
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - Limit
   * - f0
     - 972.5 Hz
     - 750 Hz to 1250 Hz
   * - Q
     - 2.80
     - 1.5 to 4
   * - compression
     - 11.11 dB
     - at least 10 dB
   * - THD at 0.5 Vpp
     - 11.2%
     - at most 5% (out of reach)
   * - HD2 at 0.5 Vpp
     - 2.37%
     - at most 2%

HD2 misses its limit here for the same reason as at ff_hot: at 70 C the
junctions of G_H's gate switches rectify the vout swing and move vout's mean
by -5.4 mV against the sinh element's centre. The case stands in
signoff/pending beside the HD2 row.
