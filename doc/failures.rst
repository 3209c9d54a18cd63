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

Centre frequency low with the extracted core
--------------------------------------------

The drawn core put f0 at 880 Hz at tt, 726 Hz at ss_cold and 1015 Hz at
ff_hot (ac bench, extracted core), below the 750 Hz limit at ss_cold. The
wiring of the attenuators' top plates and the gates adds about 10% to each
ground side, so both attenuations grew, and vx and vout gained wiring
capacitance. The bias mirror's copies for G_H, G_L, the sinh element and
both trim DACs were raised by 1.128, which scales GH, GLf, GLd and IbN
alike, so Q and c stay. f0 is now 984 Hz at tt, 812 Hz at ss_cold and
1134 Hz at ff_hot (ac bench, extracted core), 8% and 9% inside the limits.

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

Transient stopped at the release of settle in one mismatch sample
-----------------------------------------------------------------

With the drawn core and the 5 ms settle pulse, sample 2 of the 20 ss_cold
samples of the levels bench stopped in its small-tone transient with a time
step too small at 5.00465 ms, with settle at 0.87 V on its way down. There
the middle nodes of the gate switch pairs follow settle down by gate
coupling (G_L's by 80 mV within 1.5 us) and the input switch's inverter
starts to turn, so vx moves by 10 mV within 1 us. The accepted point before
the failure left Newton's method with no solution at any step size; the
other 19 samples and the nominal run passed the same edge. A slower edge
(50 us) and first-order Gear did not help; a truncation error tolerance of
1 instead of ngspice's 7 makes the integrator take shorter steps into the
edge, and all 20 samples then run (HD2 from 0.34% to 1.87%, levels bench,
`signoff sim signoff/sinh_bandpass.toml levels --corner ss_cold --samples
20`, extracted core). Every bench now runs with trtol=1, which costs about
11% of the levels bench's time.

Sign-off run too long for continuous integration
------------------------------------------------

With the extracted core, the channel's sign-off run took 28 min 45 s on
8 cores (`signoff run signoff/sinh_bandpass.toml`), so CI with the core's run
and the setup passed 30 min. The levels bench (63 runs) and the trim bench
(180 runs) took nearly all of it, and with eight at once each run took
about 1.8 times as long as alone (the cause was not measured). A shorter
time step bought nothing (the large tone's transient at T/128 took as long as
at T/192, because the truncation error sets the step). ngspice's KLU solver
in place of Sparse 1.3 cut the simulation part of the run from 1689 s to
1128 s. ngspice runs no noise analysis on KLU, so the first run with it lost
all three noise runs ("Noise simulation is not (yet) supported with 'option
KLU'"); the noise bench now switches to Sparse 1.3 for its noise analysis.
It then gives 0.717, 0.679 and 0.820 mVrms at tt, ss_cold and ff_hot
(extracted core), within 0.001 mVrms of the run before at ss_cold and
ff_hot.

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
point of attempt 1 is kept, and each attempt has its own record in
doc/attempts. The row is locked as out of reach and stays pending with its
best figure on the kept design, now 11.1% at ff_hot with the extracted core
(levels bench).

HD2 at 0.5 Vpp over the corners
-------------------------------

HD2 at 0.5 Vpp (at most 2%) was missed at tt and ff_hot through three
attempts; the fourth, the gate hold with the held-state reading, meets it at
every corner. The first cut balanced the two sinh halves at tt alone: with no mismatch
HD2 was 0.51% at tt, 3.26% at ss_cold and 1.90% at ff_hot (levels bench,
schematic). The sinh block bench showed why. The pfet half's source slope,
with its body held on vref, rises from 0.68/UT at 0 C to 0.86/UT at 70 C,
while the nfet's stays near 0.87/UT, so no single size balances both ends.
A sweep of the two halves alone (drain currents against vout at five
corners, fed to the ideal node equations) found that a pfet at W/L 400 and
short L keeps one balance from 0 C to 70 C. Three designs built on it were
run on transistors:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - HD2 tt
     - HD2 ss_cold
     - HD2 ff_hot
   * - 1
     - sinh pfet W 400 L 1, replicas 2 nfet and 3 pfet copies at 0.27 nA
       each (ibias 2.7 nA)
     - 4.28%
     - 3.16%
     - 2.56%
   * - 2
     - sinh pfet W 200 L 0.5, replicas 15 nfet and 26 pfet copies at 2 nA,
       and a third switch that holds the middle of every gate switch pair
       on vref while settle is low
     - 0.53%, 2.30% worst of 20 samples
     - 1.00%, 10 of 20 samples stopped
     - 0.46%, 2.68% worst of 20 samples
   * - 3
     - attempt 2 without the hold switch, pfet replicas swept from 19 to 30
       copies, 22 kept
     - 1.98% schematic, 2.39% extracted
     - 0.66% schematic, 0.88% extracted
     - 2.26% schematic, 3.00% extracted
   * - 4 (kept)
     - the gate hold (section Gate switches pumped charge below), the G_H
       trim through one follower with the nearer code, HD2 read in the held
       state, pfet replicas of 25 copies
     - 0.92% schematic, 1.37% extracted
     - 1.83% schematic, 1.05% extracted
     - 1.46% schematic, 1.65% extracted

Attempt 1 balanced the static curves at every corner (ratio asymmetry at
100 mV within 0.014), but 0.27 nA leaves vn and vp so weakly driven that the
sinh devices' overlap capacitance couples about 0.5% of vout onto their
gates. Bypass capacitors of 10 pF brought tt to 0.96%, and would take 48 ms
to charge at power-up. Attempt 2 raised the replica currents to 2 nA with
more copies. It also showed what limits the rest. With an ideal, symmetric
sinh element the channel still gives 3.2% HD2 at ff_hot, because at 70 C
the junctions of G_H's gate switches rectify the vout swing and pump charge
onto the gate, which moves vout's mean by -4.7 mV within the 40 periods of
the bench. With those junction areas set to zero in a trial netlist HD2 fell
to 0.65%. The hold switch cut the pumping, but it tied each gate towards
vref through a junction whose leakage exceeds the stack's conductance: the
offset read at the operating point with settle low reached 7.9 mV over
5 samples at 27 C, and 10 of the 20 ss_cold samples stopped with a time step
too small at the release, so it was taken out. Attempt 3 picks the replica
count that balances the three corners, and vout's offset from the sinh
centre after the release (+1.8 mV at tt, +0.3 mV at ss_cold and -7.2 mV at
ff_hot with the extracted core, levels bench) decides the result. Runs: the
levels bench at each corner, schematic for attempts 1 and 2, schematic and
extracted core for attempt 3.

Attempt 4 removes the pumping and reads HD2 where the channel lives. In the
held state HD2 follows vout's distance from a null that lies below the sinh
element's zero-current point, because the pfet half's slope is steeper. With
22 pfet copies that null sat near -1.7 mV, with 24 copies within 0.3 mV of
vref on the schematic, and the extracted core then gave 1.96%, 1.74% and
1.90% worst of 20 samples, because its held offsets lie about 0.7 mV higher.
With 25 copies the null moved up by about 0.8 mV and the worst samples fell
to the figures in the table (levels bench, 20 samples at every corner,
extracted core for the last two steps).

Gate switches pumped charge under a sustained tone
--------------------------------------------------

Each floating gate's settle switch pair had two junctions facing each other
across the pair's middle node, and that node had only its own capacitance.
With a large swing on the input side the middle node charged to the swing's
peak through the forward junction, and the junction towards the gate then
passed its saturation current into the gate for as long as the tone lasted.
Held for 300 periods at ff_hot, vout's mean settled 21 mV below vref and HD2
reached 11.6% (extracted core). A third switch that held the middle node on
vref while settle was low stopped the pumping (HD2 attempt 2 above) but pulled
G_H's vout gate towards vref, because the gate-side junction conducts more
than the stack: 2.0e-14 S against 2.7e-15 S for three W 0.42 units at tt,
8.7e-16 S against 6.5e-17 S at ss_cold and 1.9e-12 S against 2.5e-13 S at
ff_hot (a lone device and a lone unit, gmin 1e-21 S and 1e-18 S).

The fix has three parts. Each gate's switch (gate_switch) is now three nfets
in series, and the node next to the gate is held while settle is low. The
node beyond it still peak-detects the input's swing, but what it leaks goes
into the held node, not the gate. On G_H both held nodes sit on a copy of the
gate's own 1:10 divider, tied to vref by a short pseudo-resistor, so the
held node follows the gate's swing and sits on vref in DC; on G_L a pfet
holds them on vref, which G_L's small gate swings allow. G_H's stacks are two
units of W 8 instead of three of W 0.42, twelve times the conductance, so
that the gate-side junction conducts 0.6 to 1.2 times as much as the stack
instead of 5 to 7 times. A 0.5 Vpp tone held for 300 periods at ff_hot with
gmin at 1e-15 S now leaves vout's mean within 0.7 mV of vref and HD2 at 0.5%
(sustain bench, schematic).

The wide stack raised G_H's gain
--------------------------------

The first two units of W 8 added about 6 fF across G_H's coupling unit
through their junction and overlap capacitance, so the attenuation fell from
11.5 to 10.4 and f0 rose by 5%, to 1333 Hz at ff_hot on the schematic
(ota_gh and ac benches). Each G_H divider now has 11 ground units instead of
10, which brings the attenuation back to 11.3 and f0 to within 1% of where
it was.

A hold network on one G_H gate moved vout at the release
--------------------------------------------------------

The first hold put the divider copy on G_H's vout gate alone, with the +
gate's switch on vref. The switch's channel charge then split differently
on the two gates when settle fell, and G_H's loop, which holds the two gates
together, turned the difference into 2.7 mV more of vout after the release
at tt (levels bench, schematic, +4.0 mV against +1.3 mV with the old
switches). Both gates now carry the same switch and the same hold network, so
their injected charge matches to first order, and vout after the release is
+1.4 mV again.

KLU missed the operating point with the gates released
------------------------------------------------------

With the hold switches, sample 13 of the 20 ss_cold samples of the levels
bench failed in the f0 search: KLU found no operating point with settle low,
and the transient fallback stopped with a time step too small. Sparse 1.3
found it, as did KLU at a gmin of 1e-12 S. Sparse 1.3 then missed the
operating point of the f0 search in four ss_cold samples with the extracted
core, where KLU found it. At 2e-13 S both solvers found both failing cases,
so every operating point with settle low now runs at 2e-13 S on Sparse 1.3.
KLU at 2e-13 S ran the held-state tones 30% faster but missed the held state
of ss_cold sample 17 with the extracted core, so it is not used there.

The held state depends on the solver at 0 C
-------------------------------------------

At ss_cold, KLU and Sparse 1.3 each report a converged operating point with
settle low, and vout differs between them by about 1 mV (−0.52 mV and
−1.90 mV, one deck, nominal). Every node on a gate, a hold node or a stack
has 1e-13 S or less to the rest there, so the Newton iteration stops within
its tolerance at a point the solver's rounding decides. A 300-period
transient at 27 C that KLU ran with ngspice's default tolerance left vx flat,
while Sparse 1.3, and KLU at a relative tolerance of 1e-5, both showed vx
rising by 20 mV in 250 ms (gmin 1e-15 S, next entry); the sustained-tone
record therefore runs on Sparse 1.3. Over the 40 periods of the levels bench
the two solvers differ by 0.11 mV in vout's held mean at tt. The held-state figures at ss_cold carry this uncertainty of about a
millivolt, which is written down beside the HD2 budget in the datasheet.

Stacks' inner nodes below the benches' gmin
-------------------------------------------

A 300-period tone at 27 C with gmin at 1e-15 S started from an operating
point that left G_L's stack nodes 0.25 to 0.31 V below their neighbours.
A stack unit at that voltage carries its saturation current whatever the
exact voltage is, so no current fixes those nodes, and vx then rose by
80 mV/s as the gates took up the units' current (sustain bench, schematic).
The sustained-tone record keeps 1e-15 S at ff_hot, where the stacks conduct
more, and the benches' 1e-13 S at tt and ss_cold.

The gate-side current read at the rounding floor
------------------------------------------------

The first hold figure read the switch's current on its gate side, in a
transient of the recorded waveforms. It gave about −6e-18 A on G_H's + gate
at every corner, which was the rounding of the drain and body terminals'
sum (a lone device at zero bias reads −1.73e-18 A, which is 2^-59 A) and
the residue of the capacitive current's integration. The
bench now reads the current on the hold side and replays the waveforms a
million times slower, and the + gate's current fell to −4e-20 A at tt.

The G_H trim ended below vref
-----------------------------

The G_H search kept the last code whose reading sat below zero, so vout ended
between one step and nothing below vref: −0.50 to −0.30 mV over five tt
samples (trim bench, schematic), and about three times that in the held state
of the benches. The search now also reads the next code and keeps the nearer
of the two, so the residual is at most half a step either way.

G_L's bias devices drawn with other widths than the schematic
-------------------------------------------------------------

The first fit of the behavioural model read GLf 8% below the channel's
(31.1 nS from ota_gl's schematic, 33.5 nS from the extracted channel at tt).
The drawn core builds G_L's bias diode as 2 nfets of W 4 and its tail as 5 of
W 22, where the schematic had 4 and 55 of W 2. LVS compares summed widths, so
it matched. At the same gate voltage and L 4, a W 2 nfet carries 2.57 nA/um
and a W 22 nfet 3.16 nA/um (tt, the kit's narrow-width effect), so the drawn
tail ran 9% above the schematic's. The schematic now uses the drawn devices.
G_H draws its diode and tail from the same W 4 device, so its ratio was kept.
Every extracted figure is unchanged; the schematic figures of Results were
run again.

The model missed the OTAs' mirror lag
-------------------------------------

With the schematic corrected, the model's small-signal gain was still 0.5 dB
below the channel's and its Q was 2.76 against 2.90 (model bench, tt). G_L's
GLd + goL read 7.4 nS on the lone block and 7.0 nS inside the schematic
channel (AC analysis, current through G_L's output). The current mirrors lag
GLf and GLd by 0.6 degrees and GH by 0.3 degrees at 1 kHz. vx and vout are in
quadrature at f0, so the lag puts a current in phase with vout that takes
about 0.5 nS, 3% of the damping, away. The model now passes each OTA's input
through one pole whose time constant comes from the phase of the block's gm
at 1 kHz (0.7 us for G_H, 1.6 us for G_L at tt). The largest gap between the
model's and the channel's compression curves fell from 0.53 dB to 0.17 dB.

Kick at the release of settle
-----------------------------

After every settle pulse vout sat 2 to 4 mV above its trimmed value and HD2
stayed above its held-state value for seconds. Each gate, hold node, vout and
vx was read through the release at tt and ff_hot, with and without a 0.5 Vpp
tone (extracted core, no mismatch). With no tone at tt, vout sat 0.263 mV above
vref before the release. At 2 us into the 10 us settle edge, when G_H's
gate-side fets stop conducting, vout had already fallen to 0.073 mV below vref
and vx by 1.4 mV, under the charge of the switches on vout and vx and of the
input switch, and G_H's vout gate followed vout down. Both G_H gates then fell
by about 2.4 mV, matched, from their own fets' charge. The loop restored gn -
gp to its trimmed value by moving vout, which settled 3.20 mV above vref (3.01
mV at ff_hot). This confirms the cause given by the review (F23). The release
now runs in two phases from a driver in the channel: G_H's two gate-side fets
open first, from a buffered copy of settle, and every other switch and the
input switch open once that phase has crossed mid-supply. With no tone vout
then settles within 0.014 mV of its trimmed value at tt and 0.11 mV at ff_hot
(schematic), and within 0.46 mV over eight mismatch samples at tt. With the
tone present, HD2 over periods 10 to 20 after the release fell from 1.67% to
0.52% at tt (schematic, no mismatch).

Transient stalled after the release on KLU
------------------------------------------

With the first phase driver, the transient after the release crept along at
steps of 3 ns at tt and did not finish within ten minutes, while the same deck
on Sparse 1.3 ran in seconds. The driver's inner nodes carried only a few fF
of gate capacitance. With the estimated wiring of its four nets in the
schematic (2 fF on each inner node, 20 fF on settle_gh and 50 fF on
settle_late) KLU runs the release at its usual pace.

Gate-end wells on the hold nodes (not kept)
-------------------------------------------

To take the wells' leakage off the floating gates, MA's p-well and the nwell
of each stack's gate-end pfet were tied to the gate's hold node. MA's move was
kept. The nwell move broke the held state: at tt vx sat at 1.65 V and vout
18 mV below vref (schematic). The W 8 pfet's own source and drain diffusions
then faced the hold node, and with the benches' gmin across each of them they
outweighed the stack, so G_L's gates no longer followed vx in DC and the
loop lost its DC path. The stack units were put back with each pfet's nwell on
its own end.

Well leakage lifts the gates
----------------------------

Counting every well on the gates and their stacks, the hold bench reads
hold_shift_mv at 3.94, 2.00 and 15.16 mV at tt, ss_cold and ff_hot (extracted
core), against the row's 1 mV. Each W 8 pfet's nwell leaks to the substrate,
about 73 fA at ff_hot, and each G_H gate is lifted by 10 to 45 mV through its
stack. The two gates' lifts differ because gn's stack carries vout's swing and
gp's does not, which changes a stack's resistance by about a third, so vout's
mean moves under a sustained tone. The review's estimate of MA's pocket was a
million times low, because the kit's diode models take their area in um², as
the nfet's own junctions do. The lift is about twice the thermal voltage times
the wells' leakage over the units' junction current, so neither the stack's
width nor its number of units changes it. Three attempts did not meet it:

1. The gate-end pfets' nwells on the hold nodes (the entry above): the held
   state broke in the benches, because the W 8 pfets' own diffusions then
   faced the hold node.
2. Shorter stack pfets, to raise the conductance per well area (unit bench,
   W 8 at L 1, 0.5, 0.25 and 0.15, at tt, ss_cold and ff_hot): down to L 0.25
   the unit's conductance stays set by its junctions (6.7e-14, 8.7e-14 S at
   tt for L 1 and 0.25), and at L 0.15 it rises 800 to 2000 times
   (1.35e-8 S at ff_hot), which would put the attenuator's corner inside the
   band.
3. G_H's stacks ending on their hold nodes, with each hold node's short
   pseudo-resistor going to its input node instead of vref, so that neither
   stack carries a swing. The row was then met at 0.06, 0.19 and 0.14 mV
   (extracted core, no mismatch), but the short pseudo-resistor on vout now
   carried vout's swing and rectified it wherever its two pfets (W 0.42
   L 0.25) mismatch. Under the levels bench's tone the hold node rose by up to
   8.5 mV within ten periods, vout's held mean moved by up to 8.5 mV, and HD2
   reached 3.8% and 6.1% after the release at ff_hot over the samples
   (sign-off run, extracted core). A unit bench put the hold node's shift over
   eight samples at -5.8 to +16 mV for W 0.42 L 0.25 and -0.4 to +1.3 mV for
   W 8 L 0.2, which still costs about a point of HD2 in the worst samples.
   The change was not kept, because it traded the project's own row for the
   binding HD2 rows.

The hold bench's figure was a first-order estimate. The channel itself, with
every well's reverse current from the kit's models in its netlist and a
0.5 Vpp tone held for 0.1 s from the held state (leakage bench), showed a
smaller shift and a worse case: over 20 samples at ff devices, 1.62 V and
70 C HD2 reached 2.13% in one sample against 1.82% without the wells, vout's
mean moved by -0.49 to +0.31 mV, and G_L's wells put vx 0.26 V above vref
(extracted core). Neither figure had been
simulated before, because Magic's capacitance-only extraction leaves the wells
out of every bench's netlist, and ff devices at 1.62 V and 70 C was no
sign-off corner.

4. Leakage pockets (kept): each gate and each inner stack node of both OTAs
   got an isolated p-well pocket in a deep nwell on vdd, with nothing in it
   but its tap, sized so that its pw2dn reverse current equals the ps2nw
   current of the nwells on that node at 65 C. Over the same 20 samples the
   wells then moved vout's mean by at most 0.019 mV and vx by 8 mV, and HD2
   read at most 1.84% with the wells against 1.83% without. The kit's two
   diodes differ in their temperature exponent, so at 27 C and 0 C the
   pockets overbalance the wells by 60% and 130% of their far smaller
   current. The benches' gmin hides that there, and the hold bench's
   first-order estimate puts vout's shift at 1.55 mV at tt and 1.48 mV at
   ss_cold (3.94 and 2.00 mV before), and 0.67 mV at ff_hot. vout moves
   down, and at the HD2 budget's slope that would take the worst samples
   above 2% under a tone held for longer than the stacks' time constant at
   27 C and 0 C, where no bench measures HD2. This stays open.

Release stopped with a time step too small at 0 C
-------------------------------------------------

With the phase driver, the levels bench stopped in 5 of the 20 ss_cold
samples, and the trim program in 8 of its 60 ss_cold runs, about 3 us into the
10 us settle edge. On that ramp the driver's first inverter sits in its linear
region for microseconds at 1.62 V and 0 C. All five levels samples ran with
settle falling in 100 ns, as a register drives it, and the channel benches now
use that edge.

Operating points of the trim search took a thousand iterations
---------------------------------------------------------------

Each operating point of the trim search took about 1,000 iterations of gmin
stepping (0.9 s with the extracted core), because Newton does not converge from
no guess. From the mid-scale solution, the devices' inner body nodes included,
it converges in 10 to 20. The trim program and the levels bench therefore
find that solution once and start every later operating point from it. Three
things had to be left out of the guess: the trim DACs' nodes, whose bit lines
swing from rail to rail between codes and then stop Newton, and the bench's
own nodes, which only a source drives and which KLU cannot hold. From so near
a start Newton stopped about 17 uV short of the solution that gmin stepping
finds, so the trim readings run at a tolerance of 2e-4, where they agree with
it to the printed digit. Where that fails, which happened once at ss_cold, the
reading falls back to gmin stepping at ngspice's default tolerance.

The model's f0 ran 4% above the channel's
-----------------------------------------

A small-signal run of the extracted channel at tt gave GH at 28.7 nS and a
gain of 0.0861 from vout to G_H's - gate, where the model had 31.3 nS and
0.0930. The model bench took G_H's coupling unit from the capacitance at the
gate's input node, which also carries the hold copy's unit, so the unit read
116 fF instead of 58 fF, and it folded the wide stack onto the gate. Each stack
transistor is now a capacitor on its own nodes, from pseudo_res and
pseudo_res_wide simulated alone, and vx's coupling into G_H's + gate is a term
of its own. Every capacitance of the model is now positive.

Q after the shield
------------------

The vss lane between gp and vx took out the coupling that had raised Q: at tt
Q fell from 2.99 to 2.81 and compression from 12.30 to 11.80 dB (extracted
core), still 1.8 dB above the limit, with 1.0 dB at ff_hot.
