* gg_enable: rut_gg_1's enable from A to Y rising at the slow corner, 2.5074 ns and 1 fF
* A separate transient for the committed Liberty entry. Y is clamped at the
* parameter start (0 V) by a switch through the operating point, so that p1 and n1
* settle with Y there, and the clamp opens before A falls. B stays low.
* The model files are found through the kit's .spiceinit, and the test puts
* the path of a fresh extraction into the .include line.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.include rut_gg_1.spice

.param vdd=1.08 slew=2.5074n load=1f start=0 release=20p edge=50p
.param ramp={slew / 0.6} stop={edge + ramp + 1.5n}

xdut A B Y VDD VSS rut_gg_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
vb B 0 0
va A 0 pwl(0 {vdd} {edge} {vdd} {edge + ramp} 0)
cload Y 0 {load}

* clamp, open from release on
vstart level 0 {start}
vclamp clamp 0 pwl(0 1 {release} 1 {release + 1p} 0)
sclamp Y level clamp 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

.meas tran floating find v(Y) at={edge}
.meas tran input when v(A)={vdd / 2} fall=1
.meas tran output when v(Y)={vdd / 2} rise=1
.meas tran final find v(Y) at={stop}

.control
set num_threads=1
* the stop time must reach stop, or final fails
tran 0.1p 5.8n 0 1p
quit
.endc
.end
