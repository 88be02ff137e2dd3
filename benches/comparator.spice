* comparator testbench, 1.17 mV decisions after a full-scale opposite decision
.include spice/comparator.spice

.param period=166.667n
.param vcm=0.9 vfull=0.6 vsmall=0.585m
.csparam supply={4/3*vref}
.csparam period={period}

* supplies
* Vsup measures the comparator's own draw from the core rail.
Vdd vdd 0 {vdd}
Vsup vdda vcmp 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Xldo vdd vref vdda rail_good 0 core_ldo

* latch clock, high in the second half of each bit cycle
Vclk clk_src 0 PULSE(0 {4/3*vref} {period/2} 1n 1n {period/2-1n} {period})
Xclkbuf clk_src 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4

* top plates, each a 4.7 pF MIM array driven through 1 kohm
* cycle 0 -FS, cycle 1 +1.17 mV, cycle 2 +FS, cycle 3 -1.17 mV
Vpsrc psrc 0 PWL(0 {vcm-vfull} {period} {vcm-vfull} {period+1n} {vcm+vsmall}
+ {2*period} {vcm+vsmall} {2*period+1n} {vcm+vfull} {3*period} {vcm+vfull} {3*period+1n} {vcm-vsmall})
Vnsrc nsrc 0 PWL(0 {vcm+vfull} {period} {vcm+vfull} {period+1n} {vcm-vsmall}
+ {2*period} {vcm-vsmall} {2*period+1n} {vcm-vfull} {3*period} {vcm-vfull} {3*period+1n} {vcm+vsmall})
Rp psrc inp 1k
Rn nsrc inn 1k
XCp1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCp2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCp3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCp4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCn1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCn2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCn3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCn4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2

Xcmp inp inn clk out outb vcmp 0 comparator

* decision register inputs as the load
Xloadp out 0 0 vdda vdda out_load sky130_fd_sc_hd__buf_1
Xloadn outb 0 0 vdda vdda outb_load sky130_fd_sc_hd__buf_1

* latch input threshold, a replica of the latch pair at 100 nA per square
Ivth vdda vth 571n
Xvth vth vth 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(clk) v(out) v(inp) v(inn) v(xcmp.prep) v(xcmp.pren) v(vth) i(vsup)
tran 20p 666n

* decision times, each must see out take the new value in its own cycle
let half = supply/2
let eval1 = 1.5*period
let end1 = 2*period
let eval3 = 3.5*period
let end3 = 4*period-1n
let before1 = eval1-2n
let before3 = eval3-2n
let from = 0.25*period
let to = 3.25*period
meas tran clk1 when v(clk)=$&half rise=2
meas tran out1 when v(out)=$&half rise=1 from=$&eval1 to=$&end1
meas tran clk3 when v(clk)=$&half rise=4
meas tran out3 when v(out)=$&half fall=1 from=$&eval3 to=$&end3
let first_ns = 1e9*(out1-clk1)
let second_ns = 1e9*(out3-clk3)
let resolve_ns = first_ns
if second_ns > first_ns
  let resolve_ns = second_ns
end
print first_ns second_ns resolve_ns

* preamp gain and output CM, 2 ns before each small-input clock edge
let vod = v(xcmp.prep)-v(xcmp.pren)
let vid = v(inp)-v(inn)
let voc = (v(xcmp.prep)+v(xcmp.pren))/2
meas tran vod1 find vod at=$&before1
meas tran vod3 find vod at=$&before3
meas tran vid1 find vid at=$&before1
meas tran vid3 find vid at=$&before3
meas tran voc1 find voc at=$&before1
meas tran vth_v find v(vth) at=$&before1
let gain = (vod1-vod3)/(vid1-vid3)
let out_cm_v = voc1
let vth_margin_v = voc1-vth_v
print gain out_cm_v vth_margin_v

* supply power over three whole decisions, and the static part in reset
meas tran iavg avg i(vsup) from=$&from to=$&to
meas tran istatic find i(vsup) at=$&before1
let power_uw = 1e6*supply*iavg
let preamp_uw = 1e6*supply*istatic
let latch_uw = power_uw-preamp_uw
print power_uw preamp_uw latch_uw
.endc
.end
