THD at 0.5 Vpp, attempt 1: the design point
============================================

Change
------

The first cut's design point: c = 1 and k = 5, with the G_L tail at 275 nA,
the G_H tail at 24 nA and IbN at about ibias/98. The sinh damper makes third
harmonic in proportion to the compression it gives, and the bandpass filters
it by only about 3/(8Q).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Q
     - Compression
     - THD
     - Step down
   * - 2.84
     - 11.35 dB
     - 11.0% at tt (11.6% at ss_cold, 10.6% at ff_hot)
     - 3.8 periods

Run
---

Levels and step benches of the first cut at tt, ss_cold and ff_hot,
schematic (``signoff run signoff/sinh_bandpass.toml``). This design point is
the one kept.
