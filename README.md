# sinh_bandpass

sinh_bandpass is one channel of a hearing-aid filter bank on SKY130 (sky130A). It is a second-order gm-C bandpass centred near 1 kHz whose Q falls by itself as the level rises, so the channel compresses by more than 10 dB between 5 mVpp and 0.5 Vpp at its input on less than 1 uA. The damping element is a sinh transconductor: an nfet_01v8 and a pfet_01v8 in weak inversion with both sources on the output node, biased by replicas whose sources sit on vref. The channel runs from 1.62 V to 1.98 V and from 0 C to 70 C.

```
                 C1
   vin ──switch──┤├──────┬──────────────── vx ──────────────────┐
   (vref while          │                  ▲                    │ (+, 5:500)
    settle is high)     Cw                 │ ota_gh, 1:10       ▼
                        │        vref ─(+)─┤               ota_gl ────┬─── vout ──► probe mux ──► buffer ──► out
                       vss       vout ─(-)─┘          (-, 1:504) ◄────┤               ▲ vx, vref  replica ──► outref
                                                                      ├── CL ── vss
                                                                      └── sinh_gm, replicas on vref
   iref ──► bias_mirror, fcode[2:0] ──► ota_gh, ota_gl, sinh_gm, buffer, both trim DACs
   gh_trim[4:0] ──► trim_dac into ota_gh's mirror    gl_trim[4:0] ──► trim_dac into ota_gl's mirror
   settle ──► settle_phase ──► settle_gh (G_H's gate-side switches), then settle_late (every other switch)
```

G_L sees vx through 5 of 505 unit capacitors and vout through 1 of 505, so the gain at f0 ahead of the sinh element is about 5 (k = 5). Every floating gate has a pseudo-resistor stack to the node its coupling capacitor sees, so each attenuator passes DC with unity gain, and a gate switch across every stack resets the gates while settle is high. Settle releases the gates in two phases, G_H's first, and while settle is low each switch is held so that no rectified current reaches a gate (section Gate hold). Each gate and each inner stack node also carries a p-well pocket whose leakage into the node balances what the stack's nwells there leak out (section Well leakage).

The sinh element's nfet (W 20 L 8, body on vss) and pfet (W 200 L 0.5, body on vref) take their gate voltages from 15 and 25 copies of themselves whose sources sit on vref, each fed with 2 nA. At W/L 400 the pfet's source slope follows the nfet's from 0 C to 70 C. Its slope stays about 10% steeper, so the second harmonic of the two halves cancels below their zero-current point, and the 15:25 replicas put the zero-current point 6 to 9 mV above vref, which brings that null of HD2 at 0.5 Vpp to within about a millivolt of vref at every corner (the HD2 budget in doc/datasheet.rst).

The sinh block bench shows the two halves at each corner: each half's source slope in units of 1/UT, taken from 60 mV to 140 mV on its side of vref, and the gap between the two halves' currents at ±100 mV, each divided by IbN sinh(100 mV/UT). Figures from `signoff sim signoff/sinh_bandpass.toml sinh_gm --corner tt,ss_cold,ff_hot --schematic` on 2026-12-23:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet half's source slope, 1/UT | 0.879 | 0.866 | 0.892 |
| pfet half's source slope, 1/UT | 0.983 | 0.949 | 1.013 |
| ratio asymmetry at ±100 mV | -0.073 | -0.067 | -0.160 |
| zero-current point above vref | 6.4 mV | 5.8 mV | 8.6 mV |
| IbN | 0.206 nA | 0.180 nA | 0.241 nA |

## Gate hold

A floating gate's reset switch must not feed it charge while settle is low, or the gate walks off for as long as a tone lasts. Each gate's switch (gate_switch) is three nfets of W 0.42 L 0.5 in series: MA from the gate to a hold node, MC from the hold node to a middle node and MB from the middle node to the input node. MA's and MC's bodies sit on the hold node and MB's on the input node, each in its own p-well in a deep nwell. The middle node still charges to the peak of the input's swing through MB, but what it leaks goes into the hold node, and the only switch junction on the gate, MA's gate-side diffusion, faces the hold node. MA's p-well sits on the hold node rather than on the gate, so that its junction to the deep nwell on vdd, about 33 fA at ff_hot, loads a driven node. While settle is low the hold node sits where the gate sits:

| gate | hold node | why |
|---|---|---|
| G_H, both | a copy of the gate's divider (1 unit of 55 fF from the gate's input node, 10 to vss) tied to vref by a short pseudo-resistor (two pfets W 0.42 L 0.15) | G_H's vout gate swings about 10 mV under a 0.5 Vpp tone, and its offset reaches vout one for one, so the hold node follows the swing and sits on vref in DC |
| G_L, both | vref, through a pfet (W 0.42 L 0.5) on settle | G_L's gates swing less than 3 mV, and their offsets move vx, which reaches vout only through G_H's output conductance (about 2e-4 of it) |

MA's junction conducts about as much as a stack, so what is left across it still moves the gate. G_H's stacks are therefore two units of W 8 (pseudo_res_wide) instead of three of W 0.42, twelve times the conductance, which brings the junction to stack ratio down from about 7 to between 0.6 and 1.2 while G_H's attenuator corner stays under 10 Hz at ff_hot. A vss lane on metal1 runs between gp's lane and vx's in the layout, which takes the coupling from vx into G_H's + gate from 1.30 fF to 0.15 fF.

### Well leakage

Every pfet of a stack sits in its own nwell with its body on its own end, so each gate and each inner stack node carries nwells that leak to the substrate (the kit's ps2nw diode): at 70 C about 73 fA for each W 8 well of G_H, and 18 fA and 24 fA for G_L's gate-end and inner wells. Left alone, that current lifts every gate through its stack. Under a sustained tone G_H's two gates then lift by different amounts, because only gn's stack carries vout's swing, and vout's mean moves. G_L's + gate, behind six units, lifts more than its - gate behind three, which put vx 0.26 V above vref at 1.62 V and 70 C.

Each of these nodes therefore also carries a pocket: an isolated p-well in a deep nwell on vdd with nothing in it but the tap that ties it to the node. Its reverse current (the kit's pw2dn diode) flows into the node, and each pocket is sized so that it equals the current of the nwells on that node at 65 C (1.46 fA per um² and 1.06 fA per um of perimeter against 38.3 fA for a W 8 well). In the kit's models the two diodes share eg (1.17 eV) and n (1.08) and differ in their temperature exponent, so a pocket leaves 6% of its wells' current at 70 C and overbalances them by 20% at 50 C, 60% at 27 C and 130% at 0 C, where the wells leak 15, 500 and 50,000 times less than at 70 C.

| node | nwells on it | its pocket |
|---|---|---|
| G_H's gates (gp, gn) | one W 8 (29.1 um², 25.6 um) | 14.75 um², 15.9 um |
| G_H's inner nodes (rp1, rn1) | two W 8 | 35.0 um², 24.0 um |
| G_L's gates (gp, gn) | one (3.95 um², 7.96 um) | 2.10 um², 5.8 um |
| G_L's inner nodes (rp1 to rp5, rn1, rn2) | one (6.07 um², 10.22 um) | 3.19 um², 7.3 um |

G_H's pockets sit in a deep nwell on each side below its stacks, under the core's routing channel, and G_L's in two deep nwells below its stacks. Magic's capacitance-only extraction leaves every well and pocket junction out of the netlist, so the benches carry none of them but the leakage bench, which adds them as currents (section Sustained tone). The balance is a figure of the kit's models: they give ps2nw and pw2dn no process corners, and on silicon the two junctions of a pocket and its wells do not track each other the way two devices of one kind do.

### Release of settle

The settle pin drives a small driver in the channel (settle_phase, four inverters), which releases the gates in two phases. settle_gh, a buffered copy of settle, opens G_H's two gate-side fets (MA) first, while vout still sits on its trimmed value. settle_late follows once settle_gh has crossed mid-supply, where those fets are already off, and opens every other switch, G_L's holds and the input switch. Their charge then disturbs vx and vout only for a moment, because G_H's gates, which set vout's DC, are frozen by then. With one phase, the switches on vout and vx pulled vout about 0.3 mV low before G_H's vout gate froze, and the loop then held vout 3.2 mV above its trim for seconds after every settle pulse (doc/failures.rst). The phases close in the same order when settle rises. The driver's nets carry estimated wiring (20 fF on settle_gh, 50 fF on settle_late), and settle reaches the pin in 100 ns in the benches, as from a register.

With a 0.5 Vpp tone present while settle falls, HD2 over periods 10 to 20 after the release is a row of the project's own (release_hd2_pct, at most 2% over 20 samples at every corner), read by the levels bench from the same trim and f0 as its held-state tones, and vout's mean over those periods is the tone_release_offset_mv row. Over 20 samples HD2 after the release reads at most 0.78%, 1.14% and 1.06% at tt, ss_cold and ff_hot, and with no mismatch vout's mean over those periods sits 0.21, 0.15 and 0.63 mV above vref (extracted run of section Results). The release also ran at the corner where its kick is largest, ff devices at 1.98 V and 0 C, at fcodes 1, 4 and 7 and after a change of gh_trim, outside CI (doc/crossings.rst, run before the leakage pockets were drawn): vout stayed within 0.1 mV of its value before the release and HD2 after it below 0.8%.

### Sustained tone

The leakage bench (`python3 -m sinh_bandpass.leakage`) gives two rows of the project's own over 20 samples at the three sign-off corners and at ff_hot_low (ff devices, low resistors and capacitors, 1.62 V, 70 C), where the wells leak most and the output stages have least headroom: the shift of vout's mean that the wells cause under a sustained 0.5 Vpp tone (hold_shift_mv, at most 1 mV) and HD2 at 0.5 Vpp late in that tone with the wells in the channel (sustained_hd2_pct, at most 2%). It trims the channel, finds f0 and writes a copy of the netlist in which every typed well and pocket is a current source between its node and the supply that its junction faces, at the reverse current that the kit's diode model gives at the run's corner. Each junction is reverse biased by 0.7 V or more, where it passes its saturation current whatever the bias. The channel then holds a 0.5 Vpp tone at f0 from the held state for at least 110 periods and 0.1 s, because the stacks settle under the tone in about 0.1 s at 70 C, once with the wells and once with every source at zero, and HD2 at out and vout's and vx's means are read over the last 10 periods of each. The two tones run at 32 points a period: a 113-period tone at ff_hot gave HD2 within 0.01 points and vout's mean within 0.02 mV of one at 192 points, where 96 points read 0.05 points and 0.08 mV off.

Each run prints hd2_pct, mean_mv, vx_mv and drift_mv with the wells, the same figures prefixed bare_ without them, and shift_mv (the magnitude of the difference of the two means, hold_shift_mv), shift_signed_mv, vx_shift_mv and hd2_share_pct. The benches leakage_gh and leakage_gl (`--gates gh_p gh_n` or `--gates gl_p gl_n`) put in one OTA's wells alone.

Figures from the extracted run of section Results, over 20 samples at each corner:

| figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| HD2 with the wells, worst | 1.46% | 1.47% | 1.23% | 1.84% |
| HD2 without the wells, worst | 1.46% | 1.53% | 1.22% | 1.83% |
| change of HD2 by the wells, range | -0.25 to +0.25 points | -0.10 to +0.09 points | -0.001 to +0.009 points | -0.006 to +0.011 points |
| shift of vout's mean by the wells, range | -0.37 to +0.37 mV | -0.12 to +0.19 mV | -0.013 to +0.017 mV | -0.010 to +0.019 mV |
| shift of vx's mean by the wells, range | -3.2 to -0.1 mV | -1.3 to +1.5 mV | +7.6 to +8.2 mV | +7.5 to +8.1 mV |

Before the pockets were drawn, the same 20 samples at ff_hot_low read HD2 up to 2.13% with the wells against 1.82% without, vout's mean moved by -0.49 to +0.31 mV and vx's by +256 to +280 mV (`signoff sim signoff/sinh_bandpass.toml leakage --corner ff_hot_low`, extracted core).

At 27 C and 0 C the wells leak 500 and 50,000 times less than at 70 C, the benches' gmin shunts the stacks (section Simulation settings), and each tone starts from a held state that ngspice solves to its tolerance, which leaves up to about 0.4 mV between the two tones of a sample. The shift and the change of HD2 at those corners are that floor, which takes either sign from sample to sample, and measure neither the wells nor the pockets. The hold bench's first-order estimate covers those corners.

The hold bench (`python3 -m sinh_bandpass.hold`, outside CI) estimates the same shift from the kit's junction models with no gmin. It runs the channel from the held state with a 0.5 Vpp tone at f0 and records every gate, hold node and stack node. It then finds in the netlist that it is given (the extracted core, or the schematic with `--schematic`) every junction that can lift a gate:

- device junctions on the gate, which are each fet diffusion on the gate in a body on another net and each diffusion on another net in a body on the gate, sized by the netlist's ad, as, pd and ps (here MA's gate-side n+ in the hold node's p-well),
- wells on the gate and on every inner node of its stack, which are the nwell of each pfet with its body there, to the substrate (ps2nw), and the p-well pocket of each nfet, to the deep nwell on vdd (pw2dn),
- on G_H, the junctions and wells of the hold node (MA's and MC's pockets and the nwell of the hold pseudo-resistor's pfet on the hold node).

The stack units' own devices are not counted as junctions, because their conduction is the stack's resistance. Magic's capacitance-only extraction leaves the wells out, so their areas and perimeters are typed in the bench as drawn in layout/core.tcl, and tests/test_hold.py checks them against build/layout/core.gds. Which net each well sits on follows from the bodies in the netlist, and the bench stops where the two disagree. The kit's diode models take their area in um², as the fets' own junctions do.

Each junction is replayed alone with the kit's device and diode models, a million times slower and with gmin at 1e-21 S, so that only its quasi-static current is left. Its nets carry their waveforms from the channel run, with every stack node's DC taken as its input node's trimmed offset and the hold node's as vref. A current into a stack node lifts the gate by that current times the stack's resistance from that node to the input node, and each unit's resistance is its DC curve averaged over the swing that the unit carries. A leakage into G_H's hold node moves it by the current times the resistance of the hold pseudo-resistor at its swing, and MA is replayed once more with that offset to give the pull on the gate. G_L's hold nodes sit on vref through the switched-on pfet, so no offset is counted there. The lift is a first-order figure from each unit's small-signal resistance, so it overstates lifts of more than a few tens of millivolts, where the units conduct more. G_H's loop turns each gate's lift into vout one for one, and G_L's lift reaches vout through G_H, by the ratio that one gl_trim step shows. The bench prints these figures for each gate (gh_p, gh_n, gl_p and gl_n):

| figure | meaning |
|---|---|
| {gate}_device_mv | lift from the device junctions on the gate |
| {gate}_well_mv | lift from the wells on the gate |
| {gate}_inner_mv | lift from the junctions and wells on the stack's inner nodes |
| {gate}_hold_mv | lift from MA's pull by the hold node's offset (G_H only) |
| {gate}_gate_mv | the gate's whole lift |
| {gate}_vout_mv | the gate's share of vout's shift |
| shift_mv | vout's shift from all four gates, the first-order estimate of hold_shift_mv |

The currents behind each part are printed as {gate}_device_fa, {gate}_well_fa, {gate}_inner_fa and {gate}_pull_fa, and for G_H the hold node's leakage, drive resistance and offset as {gate}_hold_fa, {gate}_hold_ohm and {gate}_hold_offset_mv. The level of MC's floating middle node is taken from the channel run, where gmin sets it, so its share of the hold node's leakage is approximate. Figures from `signoff sim signoff/sinh_bandpass.toml hold --corner tt,ss_cold,ff_hot` on 2026-12-24 (extracted core, no mismatch):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| net current of the wells and pocket on each G_H gate, and on its stack's inner node | +0.058 fA, +0.133 fA | +0.0010 fA, +0.0024 fA | -2.5 fA, -6.1 fA |
| G_H's + stack and vout stack at their swings | 3.0e13, 4.1e13 ohm | 9.8e14, 1.6e15 ohm | 2.9e11, 3.8e11 ohm |
| lift of G_H's + gate, and of its vout gate | +3.78 mV, +5.33 mV | +2.15 mV, +3.64 mV | -1.59 mV, -2.26 mV |
| lift of G_L's gates, larger (its share of vout) | +30 mV (0.006 mV) | +12 mV (0.003 mV) | -22 mV (0.004 mV) |
| vout's shift from the device junctions alone, largest gate | 0.21 mV | 0.18 mV | 0.005 mV |
| vout's shift, all four gates | 1.55 mV | 1.48 mV | 0.67 mV |

Before the pockets the estimate was 3.94, 2.00 and 15.16 mV, while the channel with the same wells moved vout's mean by at most 0.49 mV over 20 samples at ff_hot_low (leakage bench): at 70 C, where the lifts reach tens of millivolts and the units conduct more than their small-signal resistance says, the estimate overstates the shift many times. At 27 C and 0 C the lifts are a few millivolts, where the estimate's small-signal resistances hold, and there the pockets' overbalance lowers vout by 1.5 mV (G_H's vout gate lifts more than its + gate), a shift that the benches' gmin hides from the channel (section Simulation settings). On silicon this shift builds up only under a tone that lasts longer than the stacks' time constant, tens of seconds at 27 C and minutes at 0 C.

The long form is the sustain bench (`make hold`, outside CI): 0.5 Vpp at f0 from the release of a settle pulse, held for 300 periods, with vout's and vx's means and HD2 over windows of 10 periods in build/hold/sustain.csv and sustain.png. It runs with gmin at 1e-15 S at ff_hot, where the stacks conduct more than that, and at the benches' 1e-13 S at tt and ss_cold, where a lower gmin leaves the stacks' inner nodes undefined (doc/failures.rst). It carries no wells. Figures from `make hold` on 2026-12-24 (extracted core before the leakage pockets were drawn, no mismatch):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gmin | 1e-13 S | 1e-13 S | 1e-15 S |
| vout's mean, periods 10 to 20 after the release | +0.20 mV | +0.15 mV | +0.66 mV |
| vout's mean, last 10 periods | +0.32 mV | +0.14 mV | +1.03 mV |
| vout's mean, change over the last 100 periods | +0.04 mV | -0.01 mV | -0.004 mV |
| vx's mean, last 10 periods | +2.3 mV | -0.7 mV | +8.8 mV |
| HD2, periods 10 to 20 after the release | 0.34% | 0.61% | 0.88% |
| HD2, last 10 periods | 0.35% | 0.61% | 1.10% |

No gate takes up charge from the tone, and the release no longer kicks vout: vout's mean starts within 0.7 mV of vref after the release and stands still over the last 100 periods at every corner, where the one-phase release left it 2 to 4 mV above its trim. At ff_hot it rises by 0.4 mV over the first 0.1 s as the stacks settle under the tone.

## Results

Every figure is taken after the trim at 27 C, at the three sign-off corners (tt: 1.8 V, 27 C; ss_cold: ss devices, high resistors and capacitors, 1.62 V, 0 C; ff_hot: ff devices, low resistors and capacitors, 1.98 V, 70 C) and at the channel's own crossing ff_hot_low (ff devices, low resistors and capacitors, 1.62 V, 70 C). Two runs made them, both on 2026-12-24:

- extracted: `bash .ci/run` on a clean clone, whose `signoff run signoff/sinh_bandpass.toml` runs the channel with the drawn core extracted by Magic (capacitance only) and the trim DACs, bias mirror, buffer, input switch and settle driver as schematics. Its verdict is SIGNOFF OPEN, with thd_pct (locked out of reach) as its only open row.
- schematic: `signoff sim signoff/sinh_bandpass.toml ac levels step trim noise supply stability powerup --corner tt,ss_cold,ff_hot --schematic --out build/sch`, every block from its schematic, with no wiring capacitance. It did not run at ff_hot_low, nor the leakage bench, whose rows are judged on the extracted core.

The stability bench builds the G_L follower from the blocks' schematics in both runs, so its two columns are the same. The model bench runs in the extracted run only. Rows with samples give the worst of 20 fixed-seed mismatch samples at each corner that they list; the offset at 0 C and 70 C is the worse of the two temperatures. Compression, THD and HD2 are read from the held state, the release rows over periods 10 to 20 after settle falls with the tone present (section Simulation settings), and the sustained rows over the last 10 periods of a tone held for at least 110 periods (section Sustained tone). Rows that are not met stand in [signoff/pending](signoff/pending) with their reason.

| row | limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | ff_hot_low extracted | status |
|---|---|---|---|---|---|---|---|---|---|
| compression, 5 mVpp to 0.5 Vpp | at least 10 dB | 11.90 dB | 11.80 dB | 11.87 dB | 11.83 dB | 11.25 dB | 11.05 dB | 11.07 dB | met |
| THD at 0.5 Vpp | at most 5% | 11.8% | 11.8% | 12.2% | 12.2% | 10.8% | 10.8% | 10.9% | missed, out of reach, pending |
| HD2 at 0.5 Vpp, worst of 20 samples | at most 2% | 1.21% | 1.49% | 1.57% | 1.58% | 2.01% | 1.10% | | met with the extracted core; the schematic misses by 0.01 points in one ff_hot sample |
| settling after a 20 dB step up | at most 5 periods | 1.44 | 1.44 | 1.38 | 1.38 | 1.69 | 1.69 | 1.69 | met |
| settling after a 20 dB step down | at most 5 periods | 3.81 | 3.81 | 3.75 | 3.50 | 3.94 | 3.81 | 3.81 | met |
| offset after the trim at 27 C, worst of 20 samples | at most 10 mV | 1.41 mV | 1.41 mV | 1.31 mV | 1.42 mV | 1.28 mV | 1.47 mV | | met |
| offset at 0 C and 70 C after the trim at 27 C, worst of 20 samples at each | at most 35 mV | 2.58 mV | 2.36 mV | 1.37 mV | 1.63 mV | 2.68 mV | 2.71 mV | | met |
| f0 at fcode 4 | 750 Hz to 1250 Hz | 1094 Hz | 971 Hz | 887 Hz | 800 Hz | 1277 Hz | 1119 Hz | 1111 Hz | met with the extracted core |
| Q at fcode 4 | 1.5 to 4 | 2.86 | 2.80 | 2.72 | 2.67 | 2.95 | 2.81 | 2.83 | met |
| input-referred noise, 100 Hz to 10 kHz | at most 1.5 mVrms | 0.72 mVrms | 0.73 mVrms | 0.68 mVrms | 0.69 mVrms | 0.82 mVrms | 0.84 mVrms | 0.83 mVrms | met (.noise estimate); stretch goal of 0.7 mVrms missed at tt, ff_hot and ff_hot_low |
| supply current with iref | at most 1.5 uA | 0.97 uA | 0.97 uA |  |  |  |  | | met (tt only) |
| G_L follower phase margin | at least 60 degrees | 135 | 135 | 130 | 130 | 134 | 134 | 134 | met |
| model against transistors, largest gap | at most 1 dB |  | 0.05 dB |  |  |  |  | | met (tt only) |
| HD2 over periods 10 to 20 after a release with the tone present, worst of 20 samples (own row) | at most 2% | 0.78% | 0.78% | 1.20% | 1.14% | 1.75% | 1.06% | | met |
| vout's mean over periods 10 to 20 after a release with the tone present (own row) | within 10 mV | 0.20 mV | 0.21 mV | 0.17 mV | 0.15 mV | 0.24 mV | 0.63 mV | 0.62 mV | met |
| vout offset after power-up at fcode 1 (own row) | at most 10 mV | 0.23 mV | 1.07 mV | 0.18 mV | 0.36 mV | 0.39 mV | 1.01 mV | 0.96 mV | met |
| HD2 late in a sustained tone with the wells' leakage, worst of 20 samples (own row) | at most 2% |  | 1.46% |  | 1.47% |  | 1.23% | 1.84% | met |
| shift of vout's mean by the wells' leakage in that tone, worst of 20 samples (own row) | at most 1 mV |  | 0.37 mV |  | 0.19 mV |  | 0.017 mV | 0.019 mV | met |
| trim code margin, worst of 20 samples (own row) | at least 2 codes | 5 | 3 | 5 | 3 | 5 | 3 | | met |

With no mismatch HD2 is 0.56%, 0.54%, 0.98% and 1.31% with the extracted core at tt, ss_cold, ff_hot and ff_hot_low, with vout's held mean 0.86, 0.29, 0.89 and 0.86 mV above vref. Every row is judged on the extracted core. The schematic carries no wiring capacitance, so its f0 runs 10% to 14% above the extracted core's, and at ff_hot it reaches 1277 Hz, above the 1250 Hz limit. f0 was centred with the extracted core (doc/failures.rst), 7% above its lower limit at ss_cold and 10% below its upper limit at ff_hot. Compression keeps 1.05 dB above its limit at ff_hot, after the shield between gp and vx lowered Q (doc/failures.rst). The model row compares the behavioural model with the channel at tt (section Behavioural model). The shift at tt and ss_cold is the leakage bench's numerical floor, not the wells' (section Sustained tone).

**THD is out of reach by analysis.** The sinh damper makes third harmonic in proportion to the compression it gives, and the bandpass removes only a part of it. The ideal node equations give THD of at least 10.4% at every design point whose compression reaches 10 dB and whose step down settles within five periods. Three designs were run on transistors (doc/failures.rst, doc/attempts); the kept one gives 10.8% at ff_hot, 11.8% at tt and 12.2% at ss_cold with the extracted core. The row is locked as out of reach and stays printed as unmet.

**HD2 is met at every corner over the samples in the held state, from the tenth period after a release, and late in a tone held for 0.1 s with the wells' leakage.** In the held state HD2 follows vout's distance from the null of the sinh element's second harmonic, at about 0.5% to 0.9% a millivolt. The G_H trim puts vout within half a step of vref through one follower, the 25 pfet replicas put the null near vref, and the two-phase release keeps vout on its trim through a settle pulse, so HD2 also holds from the tenth period after a release (release_hd2_pct). Late in a tone sustained from the held state, with the wells' leakage and its pockets in the channel, HD2 reads at most 1.46%, 1.47%, 1.23% and 1.84% at tt, ss_cold, ff_hot and ff_hot_low over 20 samples, within 0.02 points of the same tone without the wells at 70 C (sustained_hd2_pct, section Sustained tone). Under a 0.5 Vpp tone held for longer than the stacks' time constant, tens of seconds at 27 C and minutes at 0 C, no bench measures HD2: the benches' gmin shunts the stacks at those temperatures, and the leakage bench's tone lasts 0.1 s. There the hold bench's first-order estimate lowers vout by about 1.5 mV, from the pockets' overbalance (section Sustained tone). At the HD2 budget's slope of 0.63% and 0.81% a millivolt (tt, ss_cold) that takes the worst samples above 2%: 1.5 mV is about 1.0 and 1.2 points of HD2, on worst samples of 1.49% and 1.58%, and the samples whose held vout lies lowest, 1.9 and 1.6 mV below the null, would sit 3.5 and 3.0 mV below it, where the budget's fit gives 2.2% and 2.5%. That is an estimate, not a measurement. The datasheet gives the budget term by term (doc/datasheet.rst, section HD2 budget), and doc/failures.rst records the attempts.

**What the phase margin covers.** The stability bench breaks the G_L follower loop at its vout input with vx held at AC ground. The loop crosses unity at 0.26 Hz at tt, 0.16 Hz at ss_cold and 4.8 Hz at ff_hot, below the band, where the gate stacks, the hold junctions and gmin set the gain, and its largest loop gain from 100 Hz to 10 kHz is -3.7, -4.8 and -3.7 dB. The margin therefore covers the follower's crossover below the band only; inside the band the follower loop stays below unity gain. The resonator's own loop is judged by the Q row and by the step bench.

## Behavioural model

model/sinh_bandpass.va is a Verilog-A module of the channel's two node equations with sinh damping, and of the buffer at the output. OpenVAF compiles it in the build (`make model`) into build/model/sinh_bandpass.osdi, which ngspice loads with `pre_osdi`. With every voltage referred to vref it reads

    CT dvx/dt    = -GH (vout_h - vos_h) + gmH ahx vx_h - goH vx + C1 dvin/dt
    CL dvout/dt  =  GLf (vx_l - vos_l) - GLd vout_l - goL vout - IbN sinh((vout - vcentre)/UT)
    out - outref =  abuf vout + vos_buf

where vout_h, vx_h, vx_l and vout_l are the OTAs' inputs one current-mirror pole later. That lag is under a degree at f0, but vx and vout are in quadrature there, so it takes about 3% of the damping away (doc/failures.rst). The wiring couples vx into G_H's + gate (0.15 fF behind the vss lane that shields it, 1.30 fF before), and G_H's pair turns that into a current in phase with vx: ahx is that divider, the gain from vx to G_H's + gate less the gain to its - gate, and gmH ahx vx acts on vx as a negative conductance of about 0.05 nS. goH is G_H's own output conductance. No conductance or gain of the model is held to a sign; its capacitances must be positive.

The model bench (`python3 -m sinh_bandpass.model`, a command bench of signoff/sinh_bandpass.toml) fits every parameter at the run's corner from simulations, with no value typed in:

| parameters | taken from |
|---|---|
| GH, GLf, GLd | each pair's gm per gate volt in ota_gh and ota_gl (a 1 kHz tone after a settle pulse, each block fed from its own bias_mirror at fcode 4), times each gate's gain from vx and from vout in the extracted core's capacitor network (below) |
| gmH, ahx | G_H's pair's gm per gate volt, as for GH; the gain from vx to G_H's + gate less the gain to its - gate in the same network, which only the wiring makes |
| gate gains | the extracted core's MIM units and wiring, each transistor of the gates' pseudo-resistor stacks as a capacitor between its gate (the unit's middle node) and its source where it stands in the core, and on each gate the capacitance to ground that its other devices add. A unit's transistors come from pseudo_res and pseudo_res_wide simulated alone at vref (one end driven, the other held): with two alike transistors of C in series and Cm on the middle node, the end shows C (C + Cm)/(2 C + Cm) and the unit C^2/(2 C + Cm) across. A gate's devices come from its block: its gain there is the current into the held gate per volt on its input over the held gate's own capacitance plus that of its devices, both from the block's MIM units and stacks. Every one of these capacitances must come out positive |
| goH, goL | each OTA's output driven with a 20 mV tone while its inputs sit on vref |
| tau_h, tau_lf, tau_ld | the phase of each pair's gm at 1 kHz |
| IbN, vcentre, UT | a DC sweep of sinh_gm over vref ± 200 mV: the zero-current point, and the IbN and UT whose describing function about vref, where the trim holds vout, has the block's slope there (IbN cosh(vcentre/UT)/UT) and follows the block's from 5 mV to 150 mV |
| vos_h, vos_l | each OTA's output current with both inputs on vref and its gates held, over its gm |
| abuf, vos_buf, vshift | buffer with the next channel's 3 pF on each output |
| C1, CT, CL | the extracted core's capacitors (MIM units and wiring) at 1 kHz, plus the device capacitance that the blocks show at vx and vout (both OTA outputs, the sinh element, the buffer's input) |

The bench then runs the whole channel with the extracted core (trim, f0, then nine tones from 5 mVpp to 0.5 Vpp in 5 dB steps at f0, 20 periods each, the fundamental over the last 10) and the model in the same way, and prints error_db, the largest gap between the two gain curves, with every parameter as a figure of its own. Figures from `make fit` (the model bench at all three corners) on 2026-12-24, with the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest gap between the model's and the channel's gain curves | 0.05 dB | 0.09 dB | 0.13 dB |
| compression, model | 11.73 dB | 11.77 dB | 10.92 dB |
| compression, channel with the extracted core | 11.79 dB | 11.83 dB | 11.05 dB |
| f0, model and channel | 971 Hz, 971 Hz | 802 Hz, 800 Hz | 1115 Hz, 1119 Hz |
| Q, model | 2.80 | 2.69 | 2.82 |
| largest error of the fitted sinh describing function | 3.3% | 5.7% | 1.4% |

The two halves of the sinh element have different source slopes, and one UT takes the compromise between them, which is the error in the last line. The model's f0 follows the channel's within 0.4% at every corner (bench figure f0_gap_pct). It ran 4% above it after the gate hold was added, because the model read G_H's coupling unit off the capacitance at the gate's input node, which also carries the hold copy's unit, and folded the wide stack onto the gate (doc/failures.rst). Each stack transistor is now a capacitor on its own nodes, and each gate's other devices a capacitance to ground (about 32 fF on each G_H gate). What remains comes from the drawn devices, which the blocks do not have: GH runs 1.0% and CL 0.7% above the channel's, and the two cancel in f0. The sinh fit is made about vref, where the trim holds vout, because the channel's vout sits 6 to 9 mV below the sinh element's zero-current point. The model has no attenuator corners, no gate holds, no mismatch and no input current. Its parameters are listed at each corner in doc/datasheet.rst.

**Planted model-stage fault.** tests/faults/gl_vout_attenuator_1_104.patch builds G_L's vout attenuator 1:104 instead of 1:504, in the schematic and in the layout, and spec:compression_db must catch it. The model bench run by hand on a patched copy (`signoff sim signoff/sinh_bandpass.toml model --corner tt`, 2026-12-24) fits GLd at 23.9 nS instead of 6.68 nS, and its compression falls from 11.73 dB to 5.49 dB, by 6.2 dB. The channel's falls from 11.79 dB to 5.59 dB, and the model still follows it within 0.10 dB.

## Long records on the model

Two records run on the model only, outside CI, from the parameters that `make fit` leaves in build/model/fit (the targets run it when its inputs have changed). Both print their progress and figures as they run.

`make sweep` runs tones at each corner's f0 from 0.5 mVpp to 0.5 Vpp in 2 dB steps (20 periods each, the fundamental over the last 10) and writes build/sweep/sweep.csv and sweep.png. Figures from the run on 2026-12-24:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at f0, 0.5 mVpp | 3.91 dB | 3.33 dB | 3.76 dB |
| compression, 5 mVpp to 0.5 Vpp | 11.73 dB | 11.77 dB | 10.92 dB |
| compression, 0.5 mVpp to 0.5 Vpp | 11.75 dB | 11.78 dB | 10.94 dB |

Below 5 mVpp the channel is linear within 0.02 dB.

`make burst` drives the model at tt with a tone at f0 whose level follows ten syllable-like bursts (50 ms to 200 ms long, 20 ms to 150 ms apart, peaks spread over 40 dB from 5 mVpp to 0.5 Vpp, 5 ms raised-cosine ramps, a floor 50 dB below the top, seed 2026) over 2.4 s, and plots the input and output envelopes against time in build/burst/burst.png. In the run on 2026-12-24 the bursts' 40 dB of input range left 28.3 dB at the output. On the largest burst the output envelope reached 90% of its level 3.4 ms after the onset ramp began (the input ramp alone takes 4.2 ms) and fell to 10% 5.7 ms after the offset ramp began (4.1 ms for the input).

## Layout

The core (G_H and G_L with their attenuators, stacks, leakage pockets, gate switches and hold networks, the sinh element with its replicas, and C1, Cw and CL) is drawn by one Magic script, layout/core.tcl, from the kit's device generators. Its area is 124,493 um² (407 um by 306 um, the LVS figure core.area_um2 of `signoff run signoff/core.toml`); the line of settle_gh to G_H's gate-side switches took one more routing track.

![core layout](doc/core_layout.png)

G_L stands on the left, with its two attenuators of 505 units of 2.24 um MIM above its transistors and each coupling group in the middle of its ground units. G_H and the sinh element stand to its right, and the array of 55 fF units for C1, Cw and CL, with a ring of dummies, sits above them. G_H's two attenuators of 12 units sit beside its input quad with each coupling unit surrounded by ground units, and the two 11-unit copies for its hold nodes stand side by side above its pfet row. Each input pair is an ABBA quad on two rows with a dummy at each end, the sinh devices sit inside their replica arrays in one orientation (24 pfet copies and the sinh pfet on two rows), every stack node has its own nwell, and every switch body has its own p-well in a deep nwell, MA's tied to its hold node. The leakage pockets of G_L's stacks sit in two deep nwells below them, and those of G_H's stacks in a deep nwell on each side below the stacks, under the routing channel, with a vdd strip on metal1 over their lines where they pass under vx. G_H's gate-side switches take their gates from their own settle_gh line, and a vss lane on metal1 runs between gp's lane and vx's, so that vx couples 0.15 fF into gp (1.30 fF before) and 0.09 fF into gn. A routing channel along the bottom joins the parts on metal2 and metal3 and brings every port to the core's left edge on metal3. The picture is generated by `make picture`.

The trim DACs, the bias mirror, the buffer, the input switch and the settle driver stay schematic, and of these only the settle driver's schematic carries estimated wiring. The channel configuration simulates the extracted core (capacitance only) in place of core.spice, so every channel row in the extracted columns of Results runs with the layout.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It judges two configurations:

- signoff/core.toml (kind analog) judges the drawn core alone: zero DRC errors, an LVS match against spice/core.spice, extraction of capacitance only, and compression with the extracted core in the channel at every corner (compression_core_db). Density rules and antenna rules are not run on the core. Its planted fault, tests/faults/gl_vx_coupling_four_units.patch, draws G_L's vx coupling group with 4 units instead of 5, and LVS must catch it.
- signoff/sinh_bandpass.toml (kind models) runs every channel bench at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch samples where matching matters, with the extracted core in place of core.spice, and also at ff_hot_low (ff devices, low resistors and capacitors, 1.62 V, 70 C) for every row that lists no corners of its own and for the leakage bench's two rows, with the model bench at tt. Its planted faults are tests/faults/gl_inputs_swapped.patch, which swaps G_L's inputs in the layout script's wiring and must be caught by the Q row, and tests/faults/gl_vout_attenuator_1_104.patch, which builds G_L's vout attenuator 1:104 and must be caught by the compression row.

On 2026-12-25 `.ci/run` on a clean clone, as root with an empty HOME, ended in SIGNOFF PASS for the core, with its fault caught, and in SIGNOFF OPEN for the channel, with both faults caught and one open row in signoff/pending: thd_pct, locked out of reach with its three attempts. `--release` was not run on this layout; the channel's release bars would stand on the same open row, which its lock records as out of reach.

`.ci/run` runs both configurations without `--release`, after the netlists, the layout and the tests. On the 8 cores of the machine that ran it the clean-clone run took 30 min 10 s (1810 s), of which the channel's spec stage took 1456 s and its faults 86 s, and the core's whole run about 120 s. A run on 2026-12-24 on the same machine, of the same circuits, benches and layout, took 58 min 51 s (3531 s), so the machine's speed alone moves the time by a factor of two between runs. Each bench's run time at each corner in the run of 2026-12-25, taken from its run folders (median over its runs, and their sum; each run's time is the span of its folder's file times while eight ran at once):

| bench | runs at each corner | tt | ss_cold | ff_hot | ff_hot_low | sum over the corners |
|---|---|---|---|---|---|---|
| leakage | 20 samples | 63 s | 67 s | 61 s | 61 s | 5,148 s |
| levels | 21 (nominal and 20 samples), 1 at ff_hot_low | 51 s | 51 s | 44 s | 53 s | 3,090 s |
| trim | 60 (20 samples at 27, 0 and 70 C) | 14 s | 12 s | 14 s | | 2,389 s |
| powerup | 1 | 87 s | 83 s | 90 s | 84 s | 343 s |
| step | 1 | 53 s | 50 s | 62 s | 63 s | 228 s |
| noise | 1 | 22 s | 13 s | 20 s | 21 s | 77 s |
| ac | 1 | 17 s | 10 s | 16 s | 18 s | 61 s |
| model | 1 (tt only) | 64 s | | | | 64 s |
| supply | 1 (tt only) | 24 s | | | | 24 s |
| stability | 1 | 1 s | 1 s | 1 s | 1 s | 4 s |
| core's levels (signoff/core.toml) | 1 | 44 s | 49 s | 52 s | | 145 s |

The channel's runs add up to about 11,400 core-seconds. The leakage bench carries almost half of it, because each of its 80 runs holds two tones of at least 110 periods on the whole channel, which no shorter read can stand in for at 70 C. The trim program and the levels bench carry most of the rest: 180 trim runs and 64 levels runs, because the offset rows need each of 20 samples at three temperatures and three corners, and the HD2 rows 20 samples at each corner.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice, Magic and signoff on the path, and Python 3 with the packages in requirements.txt (numpy, scipy, pytest, matplotlib). `.ci/run` installs the Python packages into `.venv` and runs everything below.

The main job is the levels bench at the typical corner, which trims the channel and measures compression and distortion at f0 from the held state (add `SAMPLES=20` for the mismatch samples of the HD2 row):

    make sim BENCH=levels CORNER=tt

The tests of the measurement code and the trim program run with:

    make test

`make netlists` builds the leaf netlists from the xschem schematics into build/xschem, `make layout` draws the core into build/layout/core.gds, `make model` compiles the behavioural model with OpenVAF, `make extract` runs the layout match in seconds, and `make signoff` runs the whole sign-off. `make picture` renders the layout picture with KLayout's Python module (`$PYTHON_EXE`), and `make crossings` runs the crossing cases of doc/crossings.rst, the release cases among them, outside CI. `make long-read` runs the levels bench beside a 40-period held-state tone on three samples at each corner. Outside CI too, `make fit` runs the model bench at the three corners, `make sweep` and `make burst` run the long records on the model, `make response` runs the response at every fcode, `make hold` records the sustained tone on transistors with no wells, `signoff sim signoff/sinh_bandpass.toml hold --corner tt,ss_cold,ff_hot` gives the hold bench's first-order estimate, and `make datasheet` makes the datasheet's plots and tables (doc/plots.py) from those runs and from the last sign-off and schematic runs.

## Pins

| pin | direction | level |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vin | input | vref ± 0.25 V |
| vref | input | 0.9 V at every supply, sources and sinks the replica currents |
| iref | input | 20 nA × T/300.15 K into a diode to vss |
| out, outref | output | buffered vout (vx when probe is high, vref when probe_ref is high) and buffered vref, about 0.36 V at tt, each loaded by the next channel's 3 pF |
| fcode[2:0] | static input | f0 scales with the code, code 4 is the design point, 0 turns the channel off |
| gh_trim[4:0], gl_trim[4:0] | static inputs | offset binary, code 16 is near zero |
| probe | static input | high puts vx on out for the trim |
| probe_ref | static input | high puts vref on out through out's own follower for the trim, whatever probe is |
| settle | static input | high resets every floating gate and holds C1 on vref; on its fall G_H's gates are released first, the rest once that phase has crossed mid-supply |

The channel has no logic. Its codes, probe, probe_ref and settle are static levels from the SoC's register file, so the logic checks of a mixed-signal macro (a reset test, a digital flow and a planted logic fault) do not apply to it.

## Power-up and trim

Hold settle high for at least 5 ms after the channel is enabled, after every change of fcode and after every change of a trim code. At fcode 1, G_H slews vx from a rail to vref with a quarter of its tail (about 1.6 ms by hand estimate), and the powerup bench checks the 5 ms pulse with vx starting on either rail. While settle is high the floating gates sit on their nodes, and the input switch holds C1 on vref so that a tone at vin stores no charge on them.

The production trim (`python3 -m sinh_bandpass.tester`) runs at 27 C with vin at vref and reads only pins, with settle high for every reading. At DC vx sits one G_L offset away from vout, so gl_trim nulls vx against vout: the tester reads out once with probe low (vout, which gl_trim does not move) and then, with probe high, searches gl_trim for the same reading (vx), so the follower's own offset drops out. The G_H search works the same way against vref. The tester reads out once with probe_ref high (vref through out's follower, which gh_trim does not move) and then, with probe and probe_ref low, searches gh_trim for the same reading (vout), and of the last code below it and the next code up it keeps the one nearer, so vout ends within half a step (about 0.3 mV) of vref. The mismatch between out's follower and the replica on outref therefore stays out of vout. The tester writes both codes and reports the untrimmed offset (out - outref at code 16) and the residual (vout's reading less vref's, both through out's follower). The decks run the same search (benches/trim.ctl) before they measure, and the levels bench runs the tester's own code in its session.

The trim bench then reads vout - vref at the run's temperature twice: at the operating point with settle low, which is where the gates settle on their stacks and holds (the held state), and averaged 4 ms after a 5 ms settle pulse that falls in 100 ns. The offset figure is the worse of the two. It also prints the mismatch of the two followers (follower_mismatch_mv, out - outref with probe_ref high), the released reading through out's follower (released_follower_mv, out after the pulse less vref's reading through it), and how many steps each code keeps from its rails (trim_code_margin, at least 2).

## Simulation settings

Every bench runs with `gmin=1e-13`, Gear integration and a truncation error tolerance of 1 (`trtol=1`, ngspice's default is 7). ngspice finds no DC operating point for the channel with the gate switches open at a smaller gmin at tt and ss_cold, because the gates, hold nodes and stacks then have less than 1e-14 S to the rest of the circuit. Every junction on a floating gate sits between stack or hold nodes, so gmin shunts the stacks (about 1e13 ohm per junction) but pulls no gate towards a rail. It also adds to MA's junction, so the held state of the benches sits a little further towards the hold node than silicon's. Because gmin shunts every stack, the powerup bench's run without a settle pulse shows a faster recovery than the real stacks, whose resistance reaches 1e14 to 1e15 ohm at tt and ss; the hold bench therefore takes its junctions and stacks from the kit's models with no gmin to speak of (section Gate hold).

The levels bench (`python3 -m sinh_bandpass.levels`) runs in one ngspice session per run. It trims the channel with the production search at 27 C, finds f0 at the run's temperature with the gates released (benches/f0.ctl, as every deck does), and then runs three tones at f0:

| tone | starts from | length | points a period | read |
|---|---|---|---|---|
| 5 mVpp | the held state | 10 periods | 64 | fundamental over periods 5 to 10 |
| 0.5 Vpp | the held state | 25 periods | 96 | harmonics and vout's mean over periods 15 to 25 |
| 0.5 Vpp, present 0.5 ms before settle falls | the trimmed state, settle high | 20 periods after the release | 96 | HD2 and vout's mean over periods 10 to 20 after the release |

The held state is the operating point with settle low, where the gates sit on their stacks and holds. A tone from it settles within its first five periods at tt and ss_cold, where a read over periods 5 to 15 stood within 0.03 mV and 0.013 points of HD2 of a read over periods 30 to 40 on three mismatch samples each. At ff_hot the stacks keep moving vout's mean, by about 0.006 mV a period even at period 40, so the read starts at period 15: over periods 15 to 25 vout's mean stood within 0.12 mV and HD2 within 0.08 points of the 40-period read on three samples (`make long-read`, 2026-12-24, extracted core before the leakage pockets were drawn). It prints compression_db, thd_pct, hd2_pct, held_mv (vout's mean over the read), drift_mv (the change of that mean between the two halves of the read), release_hd2_pct, release_mv and trimmed_mv (vout before the release). The step bench and the powerup bench start from the operating point with settle high and give the 5 ms settle pulse.

The trim program and the levels bench start every operating point from the channel's own mid-scale solution with settle high, written into their deck as a `.nodeset` for every node inside the channel, the devices' inner body nodes included. From no guess each operating point takes about a thousand iterations of gmin stepping (0.9 s with the extracted core); from the guess Newton converges in 10 to 20. The trim DACs' nodes are left out of the guess, because their bit lines swing from rail to rail between codes, and so are the bench's own nodes, which KLU cannot hold. The trim readings run at a tolerance of 2e-4, five times ngspice's default, because from so near a start Newton otherwise stops about 17 uV short of the solution that gmin stepping finds; at 2e-4 the two agree to the printed digit. Where Newton from the guess fails, the reading falls back to gmin stepping at the default tolerance.

The operating points with settle low (the f0 search, the held-state tones and the trim program's settled reading) run at a gmin of 2e-13 S, because at 1e-13 S KLU missed one of them in one ss_cold mismatch sample and Sparse 1.3 in four others, while both found all of them at 2e-13 S. The f0 search and the settled reading use Sparse 1.3. The held-state tones run on KLU, which is about a fifth faster there, and run again on Sparse 1.3 where KLU misses the held state. The release tone and the trim program's settle pulse run on Sparse 1.3, because KLU stalled at steps of a few ns after the release in one ss_cold sample. At ss_cold the held state carries a few tenths of a millivolt of uncertainty between solvers and starting points (doc/failures.rst).

The transients of the trim program, the levels bench and the leakage bench keep only the node voltages that they write, and save every vector again after each one. With eight runs on the machine, a tone runs about a fifth faster that way (20.8 s against 26 s for 20 periods at ff_hot).

`noopiter` starts each operating point of the decks with gmin stepping, because the direct Newton iteration from no guess failed at every operating point of the trim and levels logs that were read. `klu` selects ngspice's KLU sparse solver in place of Sparse 1.3 for everything else.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells: pseudo_res, pseudo_res_wide, gate_switch, ota_gh, ota_gl, sinh_gm, trim_dac, bias_mirror, buffer, input_switch, settle_phase |
| spice | core.spice (the drawn core's schematic), sinh_bandpass.spice |
| layout | core.tcl, the Magic script that draws the core; picture.py, which renders doc/core_layout.png |
| benches | ngspice decks of the channel benches and of each block, their post scripts, the trim search (trim.ctl), the f0 search (f0.ctl) and the codes written again after a reset (codes.ctl) |
| model | sinh_bandpass.va, the behavioural model in Verilog-A |
| sinh_bandpass | Python measurement code (measure.py), the ngspice runs that several benches share (simulation.py), the trim program (tester.py), the levels bench (levels.py), the model bench (model.py), the leakage bench (leakage.py), the hold bench (hold.py), the sustained-tone record (sustain.py) and the long records on the model (records.py) |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the two sign-off configurations (core.toml, sinh_bandpass.toml), the locked limits and the pending list |
| crossings | the configuration of the crossing runs, outside CI |
| doc | the datasheet with its plots and generated tables (plots.py), design review, design failures, the THD attempts (doc/attempts), the crossings and the layout picture |
