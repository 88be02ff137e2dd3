* shifter: level_up edges and delays at their heaviest load, level_down, and their device stress

.param tclk=166.6667n
.param rail={4/3*vref}
.param logic_rail={9/8*vref}
.csparam rail={rail}
.csparam logic_rail={logic_rail}

* supplies, both rails from their regulators
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10
Xcore_ldo vdd vref vdda core_good 0 core_ldo
Xlogic_ldo vdd vref vddl logic_good 0 logic_ldo
* the comparator's standing load on vdda
Rcore vdda 0 27k

* way up, driven as by a flip-flop output of the logic
Vup up_src 0 pulse(0 {logic_rail} 20n 0.2n 0.2n {tclk/2} {tclk})
Xup_driver up_src 0 0 vddl vddl up_in sky130_fd_sc_hd__clkinv_1
Xup up_in up_out vddl vdda 0 level_up
* a trk phase buffer and its wire, the heaviest load of the shifter
Xup_load up_out 0 0 vdda vdda up_buffered sky130_fd_sc_hd__buf_4
Cup up_out 0 2f
Cup_buffered up_buffered 0 40f

* way down, driven as by the SR latch's output
Vdown down_src 0 pulse(0 {rail} 20n 0.2n 0.2n {tclk/2} {tclk})
Xdown_driver down_src 0 0 vdda vdda down_in sky130_fd_sc_hd__clkinv_1
Xdown down_in down_out vddl 0 level_down
* a few gate inputs of the logic
Xdown_load1 down_out 0 0 vddl vddl down_load1 sky130_fd_sc_hd__clkinv_1
Xdown_load2 down_out 0 0 vddl vddl down_load2 sky130_fd_sc_hd__clkinv_1
Cdown down_out 0 5f

.options method=gear
.control
set filetype=binary
save all
tran 10p 400n 0 0.1n
write shifter.raw

* edges and delays of the second period, 10 to 90 %
meas tran vdda_v avg v(vdda) from=150n to=400n
meas tran vddl_v avg v(vddl) from=150n to=400n
let low = 0.1*vdda_v
let high = 0.9*vdda_v
let half = 0.5*vdda_v
let half_logic = 0.5*vddl_v
meas tran up_rise trig v(up_out) val=$&low rise=2 targ v(up_out) val=$&high rise=2
meas tran up_fall trig v(up_out) val=$&high fall=2 targ v(up_out) val=$&low fall=2
* the clkinv driver inverts, so up_out falls while up_src rises
meas tran up_delay_fall trig v(up_in) val=$&half_logic fall=2 targ v(up_out) val=$&half fall=2
meas tran up_delay_rise trig v(up_in) val=$&half_logic rise=2 targ v(up_out) val=$&half rise=2
let low_logic = 0.1*vddl_v
let high_logic = 0.9*vddl_v
meas tran down_rise trig v(down_out) val=$&low_logic rise=2 targ v(down_out) val=$&high_logic rise=2
meas tran down_fall trig v(down_out) val=$&high_logic fall=2 targ v(down_out) val=$&low_logic fall=2

let edge_ns = 1e9*up_rise
if up_fall > up_rise
  let edge_ns = 1e9*up_fall
end
let delay_ns = 1e9*up_delay_rise
if up_delay_fall > up_delay_rise
  let delay_ns = 1e9*up_delay_fall
end
let down_edge_ns = 1e9*down_rise
if down_fall > down_rise
  let down_edge_ns = 1e9*down_fall
end
print edge_ns delay_ns down_edge_ns
.endc
.end
