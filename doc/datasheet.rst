sinh_bandpass datasheet
=======================

sinh_bandpass is one channel of a hearing-aid filter bank, a hard macro on
SKY130 (sky130A). It is a second-order gm-C bandpass centred near 1 kHz whose
Q falls as the level at its centre frequency rises, so the channel compresses
by about 12 dB between 5 mVpp and 0.5 Vpp at its input. A sinh
transconductor across the output node does the compression inside the
filter, with no envelope detector and no gain control loop. The channel runs
from 1.62 V to 1.98 V and from 0 C to 70 C on about 1 uA.

.. image:: compression.png

The curves are the behavioural model's, fitted at each corner from block
simulations (``make sweep``), and the points are the transistors with the
extracted core at tt (model bench). The figures in this datasheet come from
three sources, each named where it is used: the sign-off run with the drawn
core extracted by Magic (``signoff run signoff/sinh_bandpass.toml``), the
same benches on the schematic (``signoff sim ... --schematic``), and the
behavioural model (``make fit``, ``make sweep``, ``make burst``).

Pins
----

======================  =============  =====================================================
Pin                     Direction      Level
======================  =============  =====================================================
vdd, vss                supply         1.62 V to 1.98 V
vin                     input          vref ± 0.25 V, from a source of 10 kΩ or less
vref                    input          0.9 V at every supply, sources and sinks the replica currents
iref                    input          20 nA × T/300.15 K (PTAT), into a diode to vss
out                     output         buffered vout, vx while probe is high or vref while probe_ref is high, about vref - 0.54 V
outref                  output         buffered vref, about vref - 0.54 V
fcode[2:0]              static input   f0 scales with the code, 0 turns the channel off
gh_trim[4:0]            static input   offset binary, code 16 is near zero
gl_trim[4:0]            static input   offset binary, code 16 is near zero
probe                   static input   high puts vx on out for the trim
probe_ref               static input   high puts vref on out for the trim, whatever probe is
settle                  static input   high resets every floating gate and holds C1 on vref
======================  =============  =====================================================

The channel has no logic. Its codes, probe, probe_ref and settle are static
levels from the SoC's register file, so there is no reset, no clock and no
timing arc. The sign-off checks of logic (a reset test, a digital flow and a
planted logic fault) therefore do not apply to it.

Operating conditions
--------------------

=====================================  ==========================================
Condition                              Value
=====================================  ==========================================
supply                                 1.62 V to 1.98 V
temperature                            0 C to 70 C
reference current                      20 nA at 27 C, proportional to T
vref                                   0.9 V, low impedance
load on out and outref                 the next channel's C1, 3 pF to vref each
input level for the specified figures  5 mVpp to 0.5 Vpp at f0
=====================================  ==========================================

Power-up and trim
-----------------

Hold settle high for at least 5 ms after the channel is enabled, after every
change of fcode and after every change of a trim code. While settle is high
every floating gate sits on its node, and the input switch holds C1's plate
on vref, so a tone already present at vin stores no charge on the gates. While
settle is low every gate switch is held where its gate sits, so a tone
feeds the gates no charge (section Gate hold). Settle may fall as fast as a
register drives it; the channel releases G_H's gates first and the rest
after them by itself. A floating gate that is
disturbed without a settle pulse returns through its pseudo-resistor stack
in seconds to hours.

The production trim runs at 27 C with vin on vref and reads only pins, with
settle high for every reading:

1. Set both trim codes to 16, probe and probe_ref low, and read out - outref.
2. Set probe high (out then carries vx) and search gl_trim, from its top bit
   down, for the reading of step 1. vout does not move with gl_trim, and both
   readings pass the same follower, so its offset drops out.
3. Set probe low and probe_ref high (out then carries vref), and read
   out - outref.
4. Set probe_ref low and search gh_trim, from its top bit down, for the
   reading of step 3, then read the next code up too and keep the nearer of
   the two. vref does not move with gh_trim, and vout and vref pass the same
   follower, so the mismatch of the replica on outref stays out of vout, and
   vout ends within half a step (about 0.3 mV) of vref.
5. Write both codes and pulse settle.

The production program is ``python3 -m sinh_bandpass.tester``, and every bench
runs the same search before it measures. After the trim at 27 C the offset of
vout stays within 2.8 mV over 0 C to 70 C (trim bench, 20 samples at
each corner, extracted core).

Centre frequency codes
----------------------

.. image:: response.png

f0 rises by about 233 Hz a code at tt. The curves are the small-signal
response at out with the extracted core, after the trim at code 4 (response
bench, ``make response``). Code 4 is the design point at which every figure
below is taken.

=====  ==========  ===============  ==============
fcode  f0 at tt    f0 at ss_cold    f0 at ff_hot
=====  ==========  ===============  ==============
1      258 Hz      212 Hz           298 Hz
2      502 Hz      413 Hz           578 Hz
3      739 Hz      609 Hz           851 Hz
4      971 Hz      800 Hz           1119 Hz
5      1201 Hz     990 Hz           1383 Hz
6      1429 Hz     1179 Hz          1645 Hz
7      1654 Hz     1367 Hz          1904 Hz
=====  ==========  ===============  ==============

Level steps
-----------

.. image:: step.png

The output envelope follows a 20 dB step up within two periods of f0 and a
20 dB step down within four (step bench, extracted core). The step down is
the slower because the Q rises again as the level falls.

Figures at each corner
----------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, high resistors and
capacitors, 1.62 V, 0 C) and ff_hot (ff devices, low resistors and
capacitors, 1.98 V, 70 C), and the channel also signs off at ff_hot_low (ff
devices, low resistors and capacitors, 1.62 V, 70 C), where the wells leak
most and the output stages have least headroom. Rows with samples give the worst of 20
fixed-seed mismatch samples at each corner. The tables are generated by
``make datasheet`` (doc/plots.py) from the runs that they name. Every row is
judged on the extracted core. The schematic carries no wiring capacitance,
so its f0 runs about 10% higher and misses the limit at ff_hot, and the model
row runs with the extracted core only. The schematic run covers the three
sign-off corners and not the leakage bench, so its table reads "not run" at
ff_hot_low and on the leakage rows.

.. include:: datasheet_tables.rst

HD2 budget
----------

HD2 at 0.5 Vpp follows the distance between vout's mean and the null of the
sinh element's second harmonic, which lies below its zero-current point
because the pfet half's source slope is about 10% steeper than the nfet's.
The pfet replica's 24 copies put that null near vref, and the G_H trim puts
vout within half a step of vref through one follower. At 70 C the stack
wells' leakage, balanced by its pockets, moves vout by the leakage bench's
figure in the table. At 27 C and 0 C that figure is the bench's numerical
floor over a 0.1 s tone, and under a tone longer than the stacks' time
constant the hold bench estimates that vout moves down by about 1.5 mV
(section Gate hold). The table below takes each term at each
corner from the sign-off run with the extracted core: the null, the floor and
the slope come from a fit of HD2 against vout's held offset over the 21 runs
(nominal and 20 samples) of the levels bench, of the form
sqrt(floor² + (slope (v - null))²). The samples' scatter about that fit holds
the spread of the null itself, which the fit cannot separate from vout's. At
ss_cold the held offset also carries about a millivolt of uncertainty from the
solver (doc/failures.rst).

.. include:: datasheet_budget.rst

Rows that are not met
---------------------

THD at 0.5 Vpp (at most 5%) is 11% to 13%. The sinh damper makes third
harmonic in proportion to the compression it gives, and the bandpass filters
only part of it. The ideal node equations give at least 10.4% wherever
compression reaches 10 dB and a 20 dB step down settles in five periods, so
the row is out of reach for this technique. It stays printed with its best
figure.

Input-referred noise meets its limit of 1.5 mVrms at every corner but misses
the stretch goal of 0.7 mVrms at tt and ff_hot.

HD2 at 0.5 Vpp (at most 2%) is met over the samples at every corner in the
held state, after a release, and late in a tone held for 0.1 s with the
wells' leakage. Under a tone held for longer than the stacks' time constant,
tens of seconds at 27 C and minutes at 0 C, no bench measures it. There the
hold bench's first-order estimate lowers vout by about 1.5 mV, which at the
HD2 budget's slope takes the worst samples above 2% at 27 C and 0 C
(section Gate hold). It is an estimate, not a measurement.

Layout
------

.. image:: core_layout.png

The drawn core (G_H and G_L with their attenuators, stacks, gate switches and
hold networks, their leakage pockets, the sinh element with its replicas, and
C1, Cw and CL) is
407 um by 306 um, 124,493 um² (LVS figure of ``signoff run
signoff/core.toml``). All of its ports are on metal3 at its left edge. The
trim DACs, the bias mirror, the buffer and the input switch are not part of
the drawn core and stay schematic. Density and antenna rules were not run on
the core.

Gate hold
---------

While settle is low, each floating gate's switch is held so that no current
rectified from a tone reaches the gate. G_H's hold nodes follow a copy of
their gate's divider and G_L's sit on vref. Settle releases the gates in two
phases inside the channel: G_H's gate-side switches open first, while vout
still sits on its trim, and every other switch after them. vout then stays
within a few tenths of a millivolt of its trimmed value through the release
(tone_release_offset_mv, levels bench, extracted core), and HD2 at 0.5 Vpp
over periods 10 to 20 after a release with the tone present stays below 2% at
every corner over the samples (release_hd2_pct).

Every pfet of a pseudo-resistor stack sits in its own nwell, so each gate and
each inner stack node carries nwells that leak to the substrate (the kit's
ps2nw diode, about 73 fA for a W 8 well at 70 C). Each of these nodes also
carries a p-well pocket in a deep nwell on vdd, tied to the node and sized so
that its reverse current into the node (the kit's pw2dn diode) equals the
nwells' at 65 C. The pocket leaves 6% of the wells' current at 70 C and
overbalances it by 60% at 27 C and 130% at 0 C, where the wells leak 500 and
50,000 times less. Both currents are figures of the kit's models, which give
the two diodes no process corners.

Under a 0.5 Vpp tone held from the held state for at least 110 periods and
0.1 s, with every well's and pocket's reverse current in the channel, HD2 is
at most 1.46%, 1.47%, 1.23% and 1.84% at tt, ss_cold, ff_hot and ff_hot_low
over 20 samples (sustained_hd2_pct, leakage bench, extracted core). At 70 C
the wells move vout's mean by at most 0.019 mV and HD2 by at most 0.011
points against the same tone without them (hold_shift_mv). At 27 C and 0 C
the bench reads up to 0.37 mV and 0.19 mV, which is its numerical floor
there, set by the tolerance to which ngspice solves each tone's held state.

Where the stacks' own resistance rules, on silicon at 27 C and 0 C, the hold
bench's first-order estimate puts vout's shift under such a tone at 1.55 mV
and 1.48 mV, from the pockets' overbalance, and at 0.67 mV at ff_hot. vout
moves down, because G_H's vout gate lifts more than its + gate (5.33 against
3.78 mV at tt, 3.64 against 2.15 mV at ss_cold). The shift builds up only
under a tone that lasts longer than the stacks' time constant, tens of
seconds at 27 C and minutes at 0 C. No channel bench can show it there,
because the benches' gmin shunts the stacks.

At the HD2 budget's slope (0.63% and 0.81% a millivolt at tt and ss_cold)
this takes the worst samples above 2% at 27 C and 0 C: 1.5 mV is about 1.0
and 1.2 points of HD2, on worst samples of 1.49% and 1.58%, and the samples
whose held vout lies lowest, 1.9 and 1.6 mV below the null, would sit where
the budget's fit gives 2.2% and 2.5%. It is an estimate, not a measurement.
