# sinh_bandpass

sinh_bandpass is one channel of a hearing-aid filter bank on SKY130 (sky130A). It is a second-order gm-C bandpass centred near 1 kHz whose Q falls by itself as the level rises, so the channel compresses by more than 10 dB between 5 mVpp and 0.5 Vpp at its input on less than 1 uA. The damping element is a sinh transconductor: an nfet_01v8 and a pfet_01v8 in weak inversion with both sources on the output node, biased by replicas whose sources sit on vref. The channel runs from 1.62 V to 1.98 V and from 0 C to 70 C.

```
                 C1
   vin ──switch──┤├──────┬──────────────── vx ──────────────────┐
   (vref while          │                  ▲                    │ (+, 5:500)
    settle is high)     Cw                 │ ota_gh, 1:10       ▼
                        │        vref ─(+)─┤               ota_gl ────┬─── vout ──► probe mux ──► buffer ──► out
                       vss       vout ─(-)─┘          (-, 1:504) ◄────┤               ▲ vx        replica ──► outref
                                                                      ├── CL ── vss
                                                                      └── sinh_gm, replicas on vref
   iref ──► bias_mirror, fcode[2:0] ──► ota_gh, ota_gl, sinh_gm, buffer, both trim DACs
   gh_trim[4:0] ──► trim_dac into ota_gh's mirror    gl_trim[4:0] ──► trim_dac into ota_gl's mirror
```

G_L sees vx through 5 of 505 unit capacitors and vout through 1 of 505, so the gain at f0 ahead of the sinh element is about 5 (k = 5). Every floating gate has a pseudo-resistor stack to the node its coupling capacitor sees, so each attenuator passes DC with unity gain, and a pair of back-to-back switches across every stack resets the gates while settle is high.

## Results

The figures below come from the schematic, with every block as transistors, estimated wiring loads and no layout yet. Every figure is taken after the trim at 27 C. Rows that are not met stand in [signoff/pending](signoff/pending) with their reason.

Figures from `signoff run signoff/sinh_bandpass.toml` on 2026-12-22, schematic. HD2 and the offsets are the worst of 20 fixed-seed mismatch samples at tt, with the nominal HD2 at the other corners given for reference. The offset at 0 C and 70 C is read after the trim at 27 C.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| compression, 5 mVpp to 0.5 Vpp | at least 10 dB | 11.35 dB | 11.42 dB | 10.96 dB | met |
| THD at 0.5 Vpp | at most 5% | 11.0% | 11.6% | 10.6% | missed, pending |
| HD2 at 0.5 Vpp | at most 2% | 1.43% (20 samples), 0.51% nominal | 3.26% nominal | 1.90% nominal | met at tt over mismatch; missed at ss_cold nominal, pending |
| settling after a 20 dB step up | at most 5 periods | 1.63 | 1.44 | 1.69 | met |
| settling after a 20 dB step down | at most 5 periods | 3.81 | 3.75 | 3.88 | met |
| residual offset at 27 C | at most 10 mV | 3.27 mV | | | met |
| residual offset at 0 C and 70 C | at most 35 mV | 3.36 mV | | | met |
| f0 at fcode 4 | 750 Hz to 1250 Hz | 938 Hz | 770 Hz | 1115 Hz | met |
| Q at fcode 4 | 1.5 to 4 | 2.84 | 2.78 | 2.89 | met |
| input-referred noise, 100 Hz to 10 kHz | at most 1.5 mVrms | 0.73 mVrms | 0.67 mVrms | 0.83 mVrms | met (.noise estimate) |
| noise, stretch | at most 0.7 mVrms | 0.73 mVrms | 0.67 mVrms | 0.83 mVrms | missed at tt and ff_hot, stretch |
| supply current with iref | at most 1.5 uA | 0.83 uA | | | met |
| G_L follower phase margin | at least 60 degrees | 134 | 131 | 130 | met |
| vout offset with a tone at release | within 10 mV | 1.0 mV | -0.04 mV | -5.2 mV | met (own row) |
| vout offset after power-up at fcode 1 | at most 10 mV | 1.45 mV | 0.05 mV | 1.19 mV | met (own row) |
| model against transistors | at most 1 dB | | | | not built, pending |

The same run reports the signoff verdict SIGNOFF OPEN: everything that failed is on the pending list. The planted fault (G_L's inputs swapped) is caught by the q row.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and is not part of this repository. It runs every bench at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch samples where matching matters, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice and signoff on the path, and Python 3 with the packages in requirements.txt (numpy, scipy, pytest, matplotlib). `.ci/run` installs the Python packages into `.venv` and runs everything below.

The main job is the levels bench at the typical corner, which trims the channel and measures compression and distortion at f0 (add `SAMPLES=20` for the mismatch samples of the HD2 row):

    make sim BENCH=levels CORNER=tt

The tests of the measurement code and the trim program run with:

    make test

`make netlists` builds the leaf netlists from the xschem schematics into build/xschem, and `make signoff` runs the whole sign-off.

## Pins

| pin | direction | level |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vin | input | vref ± 0.25 V |
| vref | input | 0.9 V at every supply, sources and sinks the replica currents |
| iref | input | 20 nA × T/300.15 K into a diode to vss |
| out, outref | output | buffered vout (vx when probe is high) and buffered vref, about 0.35 V, each loaded by the next channel's 3 pF |
| fcode[2:0] | static input | f0 scales with the code, code 4 is the design point, 0 turns the channel off |
| gh_trim[4:0], gl_trim[4:0] | static inputs | offset binary, code 16 is near zero |
| probe | static input | high puts vx on out for the trim |
| settle | static input | high resets every floating gate and holds C1 on vref |

## Power-up and trim

Hold settle high for at least 5 ms after the channel is enabled, after every change of fcode and after every change of a trim code. At fcode 1, G_H slews vx from a rail to vref with a quarter of its tail (about 1.6 ms by hand estimate), and the powerup bench checks the 5 ms pulse with vx starting on either rail. While settle is high the floating gates sit on their nodes, and the input switch holds C1 on vref so that a tone at vin stores no charge on them.

The production trim (`python3 -m sinh_bandpass.tester`) runs at 27 C with vin at vref and reads only pins, with settle high for every reading. With probe high it searches gl_trim for out = outref, then with probe low it searches gh_trim for out = outref, writes both codes and reports the untrimmed offset. Every bench runs the same search in its own deck (benches/trim.ctl) before it measures.

## Simulation settings

Every bench runs with `gmin=1e-13` and Gear integration. ngspice finds no DC operating point for the channel with the gate switches open at a smaller gmin, because a floating gate then has less than 1e-14 S to any other node. Every junction on a floating gate sits between stack nodes, so gmin shunts the stacks (about 1e13 ohm per junction) but pulls no gate towards a rail. The attenuator corners stay below 1 Hz, far below the band. Because gmin also puts about 1e13 ohm across every stack junction, the powerup bench's run without a settle pulse shows a faster recovery than the real stacks, whose resistance reaches 1e14 to 1e15 ohm at tt and ss.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells: pseudo_res, ota_gh, ota_gl, sinh_gm, trim_dac, bias_mirror, buffer, input_switch |
| spice | core.spice, wire_load.spice (estimated wiring), sinh_bandpass.spice |
| benches | ngspice decks of the channel benches and of each block, their post scripts, the trim search |
| sinh_bandpass | Python measurement code and the trim program |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design failures |
