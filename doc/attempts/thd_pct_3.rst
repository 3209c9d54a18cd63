THD at 0.5 Vpp, attempt 3: more damping at the raised Q
=======================================================

Change
------

Attempt 2 with more damping, c = 1.5: G_L tail 180 nA, G_H tail 38 nA and
IbN at ibias/98.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Q
     - Compression
     - THD
     - Step down
   * - 3.44
     - 10.42 dB
     - 8.6% at tt
     - 4.75 periods

Run
---

Levels and step benches at tt, schematic, first cut with these tails. It
bought 2.4 points of THD for 0.9 dB of compression, which leaves no margin for
the 0.4 dB that compression loses at ff_hot, and THD is still above 5%. The
ideal node equations give 10.4% or more wherever compression reaches 10 dB
and the step down settles in five periods (design review, A3 and F4), so the
row is out of reach for this technique.
