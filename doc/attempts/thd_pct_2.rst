THD at 0.5 Vpp, attempt 2: Q raised towards the settling limit
===============================================================

Change
------

Q was raised so that the filter takes more of the third harmonic: G_L tail
225 nA, G_H tail 30 nA and IbN about ibias/120, with c and k as in
attempt 1.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Q
     - Compression
     - THD
     - Step down
   * - 3.53
     - 11.57 dB
     - 9.9% at tt
     - 4.75 periods

Run
---

Levels and step benches at tt, schematic, first cut with these tails. THD
stays far above 5%, and the step down uses all but 0.25 periods of its
limit, so the change was not kept.
