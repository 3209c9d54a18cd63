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
towards a rail. The powerup bench returns to 1e-15 S for its transients,
which start from uic.

Transient stopped at the release of settle
------------------------------------------

At ss_cold the levels transient stopped with a time step too small at vx
while settle fell (10 us edge at 0.5 ms). The benches use Gear integration,
which passes the edge at every corner.
