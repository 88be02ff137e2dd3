* cells on ideal rail
.param vl=1.65
Vl vl 0 {vl}
Vclk clkin 0 pulse(0 {vl} 20n 1n 1n 82.33n 166.67n)
Vr rstin 0 pwl(0 0 5n 0 6n {vl})
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells.spice
.temp 125
.control
set filetype=binary
tran 5p 700n
write ff_1.65.raw all
meas tran tq when v(q)=0.825 cross=3
meas tran tc when v(clk)=0.825 rise=3
meas tran tc10 when v(c10)=0.825 cross=3
let dq = tq - tc
let dpath = tc10 - tc
print dq dpath
meas tran q2a find v(q2) at=400n
meas tran q2b find v(q2) at=560n
meas tran qa find v(q) at=230n
meas tran qb find v(q) at=400n
.endc
.end
