Design failures
===============

Each entry is a failure met while the channel was designed, with its cause
and the fix. Entries that record an attempt at a row that is still missed say
so and give the best figure of that attempt.

Gate switch junction rectified the stack swing
----------------------------------------------

The first settle switch was one nfet per floating gate with its body on the
input node, in an isolated p-well. Its drain junction then sat across the
whole swing between the gate and its input (up to 0.28 V on G_L's vx input)
and rectified it. At ff_hot with a 0.5 Vpp tone the charge pumped into G_L's
+ gate moved vx's mean by -344 mV, vx clipped at 0.30 V and HD2 reached 26%
(levels bench, schematic). Tying the body to the gate instead reversed the
sign of the error, which located it. Each switch is now two nfets in series,
each with its body on its outer node, so the two junctions are back to back
like a pseudo-resistor unit and the stack's I-V stays odd. HD2 at ff_hot fell
to 2.0% and vx's mean moved by -64 mV.

Centre frequency low at the slow corner
---------------------------------------

With the planned tails (215 nA in G_L, 19 nA in G_H) f0 was 759 Hz at tt and
630 Hz at ss_cold, below the specification's 750 Hz (ac bench, schematic).
The input pairs' sources sit about 0.44 V above the substrate, which raises
their slope factor to about 1.65, so gm was about 20% below the plan. Both
tails and the sinh current were raised by 1.28 (G_L 275 nA, G_H 24 nA, IbN
ibias/98), which keeps Q and c and moved f0 to 947 Hz at tt, 776 Hz at
ss_cold and 1127 Hz at ff_hot.

No operating point with the gate switches open
----------------------------------------------

With gmin at 1e-15 S ngspice found no DC operating point of an OTA with its
settle switches open at any corner but ff_hot. It fell back to a transient
operating point, which left the gates of ota_gl at 0.32 V instead of 0.9 V at
tt, and at ss_cold it failed even with the switches closed. A floating gate
then has less than 1e-14 S to any node, below the solver's pivot tolerance.
The benches run with gmin at 1e-13 S, which converges at every corner with
the gates within 1 mV of their nodes. Because every junction on a floating
gate now lies between stack nodes, gmin shunts the stacks but pulls no gate
towards a rail. The powerup bench then failed at ss_cold in every form
that started from a powered-down state (uic from 0 V, a supply ramp from
0 V, gmin of 1e-14 or 1e-15 S), because a circuit with no current in it is
just as ill-conditioned. It now starts from the operating point with settle
high and vx held on a rail by an initial condition.

Transient stopped at the release of settle
------------------------------------------

At ss_cold the levels transient stopped with a time step too small at vx
while settle fell (10 us edge at 0.5 ms). The benches use Gear integration,
which passes the edge at every corner.

THD at 0.5 Vpp above the specification
--------------------------------------

The THD row (at most 5%) is missed at every corner. The sinh damper makes
third harmonic in proportion to the compression it gives, and the bandpass
filters it by only about 3/(8Q). The ideal node equations
(shared analysis script, Q 3, 27 C) give THD of 9.2% or more at every point
of c from 1 to 8 and k from 5 to 20 whose compression reaches 10 dB, for
example 13.0% at c 1, k 5 and 9.2% at c 8, k 12. Three designs were run on
transistors at tt (levels and step benches, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Q
     - Compression
     - THD
     - Step down
   * - 1
     - design point, c 1, k 5 (G_L tail 275 nA, G_H 24 nA, IbN ibias/98)
     - 2.84
     - 11.35 dB
     - 11.0% (11.6% at ss_cold, 10.6% at ff_hot)
     - 3.8 periods
   * - 2
     - Q raised towards the settling limit so that the filter takes more
       of the third harmonic: G_L tail 225 nA, G_H 30 nA, IbN about ibias/120
     - 3.53
     - 11.57 dB
     - 9.9%
     - 4.75 periods
   * - 3
     - attempt 2 with more damping, c 1.5: G_L tail 180 nA, G_H 38 nA,
       IbN ibias/98
     - 3.44
     - 10.42 dB
     - 8.6%
     - 4.75 periods

Attempt 3 bought 2.4 points of THD with 0.9 dB of compression and leaves
no margin for the 0.4 dB that the compression loses at ff_hot, and both
later attempts sit within 0.25 periods of the settling limit. The design
point of attempt 1 is kept. The row stays pending with its best figure on
the kept design, 10.6% at ff_hot.

HD2 at the slow corner
----------------------

HD2 at 0.5 Vpp is 0.51% at tt and 1.43% at worst over 20 mismatch samples,
but 3.26% at ss_cold and 1.90% at ff_hot with no mismatch (levels bench,
schematic). The sinh_gm block bench shows why: at ss_cold the pfet half
gives 0.59 of the ideal sinh current at +100 mV and the nfet half 0.70 at
-100 mV, and at ff_hot the imbalance turns the other way (0.90 against
0.78). The pfet was sized to balance the two halves at tt, and no single
size balances both corners. The first buffer followers (W4 L4) also put
1.26 mV sigma into out - outref, which the trim copies onto vout, and HD2
then reached 2.2% in 2 of 20 samples at tt. The followers are now W10 L10
with W8 L16 sinks (0.51 mV sigma), which brought the worst sample to 1.43%.
HD2 at ss_cold stays listed as missed.
