Design review
=============

The plan of the channel was reviewed before circuit work by working concrete
cases through it by hand and with the ideal node equations. Each finding below
names its failing case, how serious it was, what changed and which run covers
it. Findings A1 to A3 came from the plan's own budget analysis, R1 to R10 from
the first review, C1 to C4 from a second review of the plan, and F1 to F7
from the review of the first cut on transistors. F8 to F18, from the review
of the drawn core and of the gate hold, have a table of their own below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With equal attenuation on both G_L inputs the gain at f0 is C1/CT,
       below one. vout then reaches only about 9 UT at 0.5 Vpp and the sinh
       describing function caps compression at 5.2 dB.
     - Blocks the main row
     - G_L takes 5:500 on vx and 1:504 on vout (k = 5), 12.1 dB at 70 C in the
       ideal equations.
     - compression_tt_db, compression_db
   * - A2
     - A pseudo-resistor from each floating gate to a fixed bias leaves the
       G_H to vx path without DC feedback, so vx runs to a rail.
     - Blocks operation
     - Each stack goes to the node its coupling capacitor sees, so every
       attenuator passes DC with unity gain.
     - ac (prints the vout and vx offsets), trim
   * - A3
     - THD of an expansive damper grows with compression over Q. With 10 dB
       held at 70 C and Q up to 4 the ideal equations give 8.6% to 11%.
     - Row out of reach by analysis
     - thd_pct stays binding and pending. Each attempt to meet it is recorded
       in failures.rst.
     - thd_pct
   * - R1
     - A plain OTA output in weak inversion has an Early voltage of 9 V to
       190 V, so goL is 0.3 to 3 times GLd. Q drops to 1.1 to 1.7 and
       compression to 3.9 to 8 dB.
     - Blocks the main row
     - Both OTAs have cascoded output branches, goL below 0.1 GLd and goH
       below 0.1 GH.
     - q, compression_tt_db, the OTA block benches
   * - R2
     - The phase-margin row first named the resonator loop, whose margin is
       about 1/Q by design and never 60 degrees.
     - Row unmeasurable
     - The row judges the G_L follower loop with vx held at AC ground. The
       resonator's damping is judged by the q row and its large-signal
       behaviour by the step bench.
     - phase_margin_deg, q, settle rows
   * - R3
     - A 20 dB step down in the linear range decays in 1.43 Q periods, which
       is 5.0 at Q 3.5.
     - Row at zero margin
     - Q is designed at 3.0 and the step bench runs both level pairs.
     - settle_up_periods, settle_down_periods
   * - R4
     - HD2 grows about 0.7% per mV between vout's DC and the sinh centre,
       which the offset trim does not see.
     - Row fails in production
     - One current feeds both replicas, the sinh pair is sized for a centre
       sigma of 0.7 mV, and HD2 runs over 20 mismatch samples.
     - hd2_pct, sinh_gm block bench
   * - R5
     - A pfet replica with its nwell on vdd needs 0.86 V of gate drive at tt,
       so vp falls below ground at ss_cold and the pfet half of the sinh
       current collapses.
     - Row fails at a corner
     - The sinh pfet and its replica sit in their own nwell on vref.
     - hd2_pct at ss_cold, sinh_gm block bench (vp, vn)
   * - R6
     - The trim read vx and vout, which are not pins.
     - Procedure unworkable
     - The buffer has a matched follower on vref (outref) and a probe mux
       that puts vx on out. Both searches null out - outref.
     - trim
   * - R7
     - Pseudo-resistor stacks of 1e13 to 1e15 ohm leave the floating gates
       settling for minutes after power-up. ngspice's default gmin hides
       this.
     - Product unusable after power-up
     - The settle pin closes a reset switch across every stack. ngspice finds
       no operating point with the switches open below a gmin of 1e-13 S, so
       the benches run there. No junction on a floating gate goes to a rail,
       so gmin shunts the stacks but drags no gate.
     - powerup bench (error left without the pulse)
   * - R8
     - Kind models runs no DRC, LVS or extraction, and a layout fault of one
       CL unit is below LVS tolerance.
     - Layout never judged
     - The drawn core has a configuration of kind analog. Its layout fault
       draws the G_L vx coupling group with 4 units instead of 5.
     - core configuration (drc, lvs, pex, compression_core_db, fault)
   * - R9
     - Eleven minimum MIM units on G_H are about 100 fF, and the gate, stack
       and wiring add 30 to 80 fF, so f0 lands 11% to 25% low.
     - Row at risk
     - G_H's attenuators use the 58 fF unit, and the model takes GH from the
       extracted node capacitance.
     - f0_hz
   * - R10
     - Thermal noise alone is 0.5 mVrms and flicker 0.5 to 1.4 mVrms, so a
       0.4 mVrms budget was short.
     - Stretch row at risk
     - The budget is 1.0 mVrms with flicker counted. G_L mirror devices are
       at least 40 um2 and G_H devices at least 10 um2.
     - noise_mvrms, noise_stretch_mvrms
   * - C1
     - Releasing settle during a 0.5 Vpp tone stores about 17 mV on G_H's
       gate, which moves vout's mean by about 170 mV and drives vx to a rail
       for seconds to minutes.
     - Product unusable after enable with sound present
     - An input switch holds C1's input plate on vref while settle is high.
     - tone_release_offset_mv (levels bench, tone present as settle falls)
   * - C2
     - At fcode 1 and 0 C a 1 ms settle pulse ends before vx has slewed from
       a rail to vref, so the gates store a large offset.
     - Product unusable at low codes
     - The settle pulse is 5 ms. The powerup bench starts vx on vss and on
       vdd at fcode 1 and measures vout 30 ms after the pulse.
     - powerup_fcode1_offset_mv
   * - C3
     - With settle low during the trim, each code step moves vout by 11 times
       its DC size because the attenuators are capacitive, so the search stops
       at a wrong code.
     - Row fails in production
     - Every trim reading is taken with settle high, and a settle pulse
       follows every code write. The tester and the benches read DC
       operating points with settle high, and the offset is read 4 ms after
       the pulse.
     - trim (offset_mv, offset_range_mv)
   * - C4
     - Compression and noise are both required with the extracted core, but
       only one row was planned for the drawn core.
     - Rows never judged on layout
     - The core is drawn, and the channel configuration gives it its layout,
       so every channel row runs with the extracted core at every corner.
     - compression_db, noise_mvrms (extracted core), compression_core_db
   * - F1
     - The G_L search nulled vx against vref, but at DC vx sits one G_H
       offset plus one G_L offset away from vref, so gl_trim ended on 0 or 31
       in 10 of 20 samples at tt.
     - Trim does not do its job
     - gl_trim nulls vx against vout: each trial code reads out with probe
       high and with probe low, through the same follower. The trim bench
       reports the codes' distance from the rails.
     - trim_code_margin (20 samples at every corner)
   * - F2
     - With no mismatch, HD2 at 0.5 Vpp was 3.26% at ss_cold and 1.90% at
       ff_hot, and the row ran its samples at tt only.
     - Binding row missed at a corner
     - The sinh pfet was redesigned (W 200 L 0.5, 22 replica copies) so that
       its source slope tracks the nfet's over temperature. At ff_hot the
       gate switches of G_H rectify the vout swing, which moves vout off the
       sinh centre. The row stays open (failures.rst).
     - hd2_pct (20 samples at every corner), pending
   * - F3
     - The levels bench took its transient operating point with settle low,
       and the step bench's settle pulse was 0.5 ms.
     - Benches do not follow the product's sequence
     - The f0 search sets settle high again after its ac run, and every
       transient bench gives the 5 ms pulse.
     - levels, step, supply, tone_release_offset_mv
   * - F4
     - The ideal node equations give THD of 10.4% or more wherever
       compression reaches 10 dB and the step down settles in five periods.
     - Row out of reach
     - thd_pct is locked as out of reach, with one record for each of its
       three attempts in doc/attempts. It stays printed as unmet with its
       best figure.
     - thd_pct
   * - F5
     - The G_L follower loop crosses unity near 1 Hz, where gmin shunts the
       gate stacks, so its margin says nothing about the band.
     - Figure misread
     - The stability bench prints the crossover and the largest loop gain
       from 100 Hz to 10 kHz beside the margin, and the README says what the
       margin covers.
     - phase_margin_deg (stability bench figures)
   * - F6
     - After the settle release vout drifts, so the offset read 4 ms after
       the release is a snapshot.
     - Figure not the settled offset
     - The trim bench also reads the operating point with settle low, which
       the gates drift to, and the offset figure is the worse of the two.
     - offset_mv, offset_range_mv
   * - F7
     - f0 at ss_cold was 770 Hz on the schematic, 20 Hz above its limit, and
       the drawn core lowers f0 at every corner.
     - Binding row at risk with the extracted core
     - f0 is centred with the extracted core by the bias mirror's copies for
       G_H, G_L and the sinh element.
     - f0_hz (extracted core)

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The channel with its drawn core, model and datasheet was run again from a
clean clone and read period by period, and a 0.5 Vpp tone was held for 300
periods at tt and ff_hot. F8 to F13 came from that review and F14 to F18 from
a review of the plan for the gate hold.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F8
     - Each gate switch pair's middle node peak-detects the swing on its
       input side, and the junction towards the gate then passes its
       saturation current into the gate for as long as a tone lasts. Held for
       300 periods at ff_hot, vout's mean settled 21 mV below vref and HD2
       reached 11.6%.
     - Binding row fails in use at every corner
     - Each gate's switch is three devices, and the node between the first
       two is held while settle is low: on G_H by a copy of the gate's own
       divider, on G_L by vref through a pfet. The node beyond them still
       peak-detects, but its leakage goes into the held node.
     - hold_shift_mv (hold bench), hd2_pct, ``make hold``
   * - F9
     - The benches' gmin of 1e-13 S sits across every junction and shunts
       the stacks 30 times at tt and 300 times at ss_cold, so slow figures
       there are faster and smaller than on silicon.
     - Figures at tt and ss_cold optimistic
     - The hold figure takes each gate's junction from the kit's model at a
       gmin of 1e-21 S and each stack's resistance from its own DC curve. The
       sustained-tone record runs at 1e-15 S at ff_hot.
     - hold bench, ``make hold``
   * - F10
     - The sinh zero-current point sat 4.7, 4.2 and 6.6 mV above vref and
       the halves' asymmetry was tuned to cancel it, which left no room for
       the centre's mismatch, the trim's step or the hold's residue.
     - Row with no budget
     - The pfet replica has 25 copies, which puts the null of HD2 at 0.5 Vpp
       within about a millivolt of vref at every corner. The datasheet gives
       the budget term by term.
     - hd2_pct, the budget in the datasheet
   * - F11
     - The layout script is 1643 lines with repeated runs and hand-typed
       coordinates, and the core takes twice the area its parts need.
     - Hard to change
     - The hold devices are added to the present script. The whole channel
       is to be redrawn as one macro from shared helpers.
     - core.area_um2
   * - F12
     - signoff's table.md labels every channel row "met on the schematic"
       although the decks run the extracted core.
     - Label only
     - The README and the datasheet say which netlist each figure comes from.
     - README, datasheet
   * - F13
     - ota_gh's schematic said that the back-to-back switches rectify
       nothing, which F8 shows false.
     - False comment
     - The comments of gate_switch, ota_gh and ota_gl describe the hold.
     - gate_switch, ota_gh and ota_gl schematics
   * - F14
     - A middle node driven from vref sits where the gate sits only for
       G_H's + gate. The gate-side junction conducts more than the stack, so
       G_H's vout gate is pulled towards vref and the loop moves vout by the
       gate's offset times that ratio.
     - Row fails in ordinary operation
     - G_H's hold nodes follow their gates (a copy of the 1:10 divider with a
       short pseudo-resistor to vref), and G_H's stacks are two units of
       W 8 instead of three of W 0.42, about twelve times the conductance,
       so the junction to stack ratio falls from about 7 to 0.6 to 1.2.
     - hold_shift_mv, offset_mv, offset_range_mv
   * - F15
     - The benches read HD2 and the release offset within 40 ms of the
       release, in the trimmed state, while the gates relax for seconds to
       minutes afterwards.
     - Figures not the product's state
     - The levels bench reads compression and distortion from the operating
       point with settle low, where the gates sit on their stacks and holds,
       and prints vout's mean and its drift there. The trim bench reads the
       same state.
     - hd2_pct, compression_db, levels.held_mv, levels.drift_mv, trim.settled_mv
   * - F16
     - The G_H trim nulled out against outref, so vout ended one follower
       mismatch from vref.
     - Largest HD2 term unbudgeted
     - The G_H search reads vref through the main follower (probe_ref) and
       keeps the nearer of its last two codes.
     - trim (residual_pins_mv, follower_mismatch_mv)
   * - F17
     - A drive held at DC leaves G_H's vout gate swinging about 10 mV across
       its junction, which rectifies a few per cent of the junction's
       saturation current.
     - Residue at the 1 mV row
     - The copy of the divider follows the swing: 0.3 mV is left across the
       junction at tt and ss_cold, and 7 mV at ff_hot, where the short
       pseudo-resistor's corner nears f0 and the stack conducts most.
     - hold bench (each gate's swing against its hold node)
   * - F18
     - A short form taken with the benches' gmin measures gmin, and the
       stack's resistance at 10 mV is not its resistance at the swing it
       carries.
     - Figure misleads
     - The hold bench computes each gate's residual current with no gmin to
       speak of and each stack's resistance at its own swing, and the
       sustained tone is recorded at ff_hot with gmin at 1e-15 S.
     - hold bench, ``make hold``

Review of the gate hold
-----------------------

The channel with the gate hold was run again from a clean clone, and the
release of settle was read over windows of ten periods. F19, F20 and F22 came
from that review, F23 to F27 from a review of the repair plan. F21 waits for
the drawing of the four leaves that are still schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F19
     - The release of settle left vout 2 to 4 mV above its trimmed value,
       with or without a tone (3.19 mV at tt and 1.47 mV at ff_hot with no
       tone), and HD2 at 0.5 Vpp reached 2.60% at tt and 3.29% at ff_hot in
       the first periods after the release.
     - Binding row missed for seconds after every settle pulse
     - The release runs in two phases from a driver in the channel
       (settle_phase): G_H's gate-side switches open first, and every other
       switch and the input switch open after them (F23). HD2 over periods 10
       to 20 after a release with the tone present is a row of its own.
     - release_hd2_pct, tone_release_offset_mv (levels bench's release)
   * - F20
     - .ci/run took 55 min 29 s on a clean clone, the levels and trim decks
       19,200 of about 21,700 core-seconds.
     - CI four times slower
     - The trim program and the levels bench start every operating point
       from the channel's own mid-scale solution, the held-state tone is read
       over periods 15 to 25 at 96 points a period, the release bench is
       folded into the levels bench, and the power-up bench no longer repeats
       its search. .ci/run took 12 min 31 s on a clean clone, about 5,300
       core-seconds.
     - .ci/run time and each bench's run time in the README
   * - F21
     - The trim DACs, the bias mirror, the buffer and the input switch are
       simulated with no wiring capacitance.
     - Small on today's figures
     - None yet: drawing these leaves replaces their schematics with
       extracted netlists. The README states that the schematic column has no
       wiring capacitance.
     - the whole macro drawn
   * - F22
     - The model's f0 ran 4% above the channel's, with a negative capacitance
       on G_H's gates and a negative goH.
     - Model not physical
     - Each stack transistor is a capacitor on its own nodes, the hold copy
       is no longer read as coupling, and vx's divider onto G_H's + gate is a
       term of its own. The model's f0 is within 0.4% of the channel's.
     - model bench (model_f0_hz, every capacitance positive)
   * - F23
     - The kick is not a mismatch of G_H's two switches: the switches on vout
       and vx dump their channel charge while G_H's vout gate is still
       connected, so that gate freezes a dip of about 0.3 mV.
     - Plan's fix aimed at the wrong cause
     - Confirmed node by node (doc/failures.rst). G_H's MA fets open on an
       early phase while vout still sits on its trim, and the rest open
       after it.
     - release_hd2_pct, trim.released_mv
   * - F24
     - A dummy or a slower edge fails over the ranges, and the worst release
       lies at 1.98 V and 0 C and at fcode 1, none of them a sign-off corner.
     - Fix fails at corners
     - Phased release. The release runs outside CI at ff devices, 1.98 V and
       0 C, at fcodes 1 and 7 and after a change of gh_trim.
     - ``make crossings`` (doc/crossings.rst)
   * - F25
     - A new device on a gate adds a junction that the hold bench does not
       count, and the bench left out MA's p-well pocket.
     - Met row can break unseen
     - The bench finds every junction on each gate from the netlist, and
       counts the wells of the gate and of its stack's inner nodes at their
       drawn areas. MA's body moved to the hold node, which takes its p-well
       off the gate. The wells' leakage is now balanced by pockets (F28).
     - hold bench
   * - F26
     - A separate release bench over 20 samples at every corner would cost
       about 9,000 core-seconds, and reading tones sooner on an envelope
       criterion is wrong for HD2.
     - Done criterion unreachable as planned
     - The release is read in the levels bench, which already trims and
       finds f0. The held-state tone is read over periods 15 to 25, which
       stood within 0.12 mV of a 40-period read on three samples at ff_hot,
       where the stacks still move vout's mean.
     - ``make long-read``, CI time
   * - F27
     - goH's negative sign is physical: wiring couples vx into G_H's + gate.
     - Model target misleads
     - The model carries vx into G_H's + gate as a divider term, and a vss
       lane shields gp from vx in the layout: 1.30 fF before, 0.14 fF after.
     - model bench (ahx, goh_ns)
   * - F28
     - With the wells' leakage, HD2 reached 2.13% at 0.5 Vpp, ff, 1.62 V,
       70 C.
     - Binding row missed
     - Pockets balance the nwells at 65 C; at 27 C and 0 C they lower vout
       1.5 mV under long tones (estimate): worst HD2 above 2%.
     - sustained_hd2_pct, hold_shift_mv
