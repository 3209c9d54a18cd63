* channel under test with its bench sources, included by the decks

.include $ROOT/build/xschem/settle_phase.spice
.include $ROOT/build/xschem/input_switch.spice
.include $ROOT/build/xschem/trim_dac.spice
.include $ROOT/build/xschem/bias_mirror.spice
.include $ROOT/build/xschem/buffer.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/sinh_bandpass.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.9

* PTAT reference current, 20 nA at 27 C
biref vdd iref i = 20n * (temper + 273.15) / 300.15

* frequency code 4
vfcode0 fcode0 0 0
vfcode1 fcode1 0 0
vfcode2 fcode2 0 {vdd}

* trim codes at mid scale until the search writes them
vgh0 gh_trim0 0 0
vgh1 gh_trim1 0 0
vgh2 gh_trim2 0 0
vgh3 gh_trim3 0 0
vgh4 gh_trim4 0 {vdd}
vgl0 gl_trim0 0 0
vgl1 gl_trim1 0 0
vgl2 gl_trim2 0 0
vgl3 gl_trim3 0 0
vgl4 gl_trim4 0 {vdd}
vprobe probe 0 0
vprobe_ref probe_ref 0 0

* source impedance of the preamplifier
rsource signal vin 10k

xdut vdd vss vin vref iref out outref fcode0 fcode1 fcode2
+ gh_trim0 gh_trim1 gh_trim2 gh_trim3 gh_trim4
+ gl_trim0 gl_trim1 gl_trim2 gl_trim3 gl_trim4 probe probe_ref settle sinh_bandpass

* next channel's C1 on each output
xload out vref sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=52 mult=52
xload_ref outref vref sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=52 mult=52
