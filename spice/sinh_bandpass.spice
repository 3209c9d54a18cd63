* sinh_bandpass channel

.subckt sinh_bandpass vdd vss vin vref iref out outref fcode0 fcode1 fcode2
+ gh_trim0 gh_trim1 gh_trim2 gh_trim3 gh_trim4
+ gl_trim0 gl_trim1 gl_trim2 gl_trim3 gl_trim4 probe probe_ref settle

* release G_H's gates first, then every other switch
xphase settle settle_gh settle_late vdd vss settle_phase

* hold C1 on vref while the gates are reset
xswitch vin vref settle_late plate vdd vss input_switch

xcore plate vx vout vref ib_gh ib_gl ib_sinh settle_late settle_gh
+ trim_gh_p trim_gh_n trim_gl_p trim_gl_n vdd vss core

* trim DACs, code up raises the OTA's output current
xtrim_gh ib_trim_gh gh_trim0 gh_trim1 gh_trim2 gh_trim3 gh_trim4
+ trim_gh_p trim_gh_n vdd vss trim_dac
xtrim_gl ib_trim_gl gl_trim0 gl_trim1 gl_trim2 gl_trim3 gl_trim4
+ trim_gl_p trim_gl_n vdd vss trim_dac

xbias iref fcode0 fcode1 fcode2 ib_gh ib_gl ib_sinh ib_buffer ib_trim_gh ib_trim_gl
+ vdd vss bias_mirror

xbuffer vout vx probe probe_ref ib_buffer out outref vref vdd vss buffer
.ends sinh_bandpass
