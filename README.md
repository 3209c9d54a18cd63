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

The figures below are from the schematic (every block as transistors, estimated wiring loads, no layout yet), taken from `signoff run signoff/sinh_bandpass.toml` after the trim at 27 C. The run and its date are given in the table's heading. Rows that are not met stand in [signoff/pending](signoff/pending) with their reason.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and is not part of this repository. It runs every bench at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch samples where matching matters, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice and signoff on the path, and Python 3 with the packages in requirements.txt (numpy, scipy, pytest, matplotlib). `.ci/run` installs the Python packages into `.venv` and runs everything below.

The main job is the levels bench at the typical corner, which trims the channel and measures compression and distortion at f0:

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

Hold settle high for at least 1 ms after the channel is enabled and after every change of a trim code. While settle is high the floating gates sit on their nodes, and the input switch holds C1 on vref so that a tone at vin stores no charge on them.

The production trim (`python3 -m sinh_bandpass.tester`) runs at 27 C with vin at vref and reads only pins, with settle high for every reading. With probe high it searches gl_trim for out = outref, then with probe low it searches gh_trim for out = outref, writes both codes and reports the untrimmed offset. Every bench runs the same search in its own deck (benches/trim.ctl) before it measures.

## Simulation settings

Every bench runs with `gmin=1e-13` and Gear integration. ngspice finds no DC operating point for the channel with the gate switches open at a smaller gmin, because a floating gate then has less than 1e-14 S to any other node. Every junction on a floating gate sits between stack nodes, so gmin shunts the stacks (about 1e13 ohm per junction) but pulls no gate towards a rail. The attenuator corners stay below 1 Hz, far below the band. The powerup bench, which shows how long the gates take to settle without the settle pulse, runs its own transient with `gmin=1e-15`.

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
