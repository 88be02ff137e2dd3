* rail: internal logic rail under the SAR logic, a toggle flip-flop and a gate path
* Draft bench of the logic rail, written for signoff (which supplies the kit's
* models and {vdd}) but not yet listed in signoff/naiad.toml.
.include spice/logic_rail.spice
.include spice/sar_logic.spice

.param tclk=166.6667n
.csparam period={tclk}

* supplies
Vsup vdd 0 {vdd}
Xrail vdd vlogic 0 logic_rail

* inputs
* The sources swing 0 to vdd and enter through vlogic buffers, as the pins will.
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_src 0 PWL(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})
Vstart start_src 0 PWL(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})
* comparator decisions change on the falling clock edge, alternating every three cycles
Vcmp cmp_src 0 PULSE(0 {vdd} {tclk+1n} 1n 1n {3*tclk-1n} {6*tclk})
Xbclk clk_src 0 0 vlogic vlogic clk_in sky130_fd_sc_hd__buf_1
Xtree clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_8
Xbrst rst_src 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1
Xbstart start_src 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_1
Xbcmp cmp_src 0 0 vlogic vlogic cmp_out sky130_fd_sc_hd__buf_1

* SAR logic on the rail
Xlogic clk rst_n start cmp_out trk cmp dbl pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 na8 na7 na6 na5 na4 na3 na2 na1 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 pu9 nu9 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc vlogic 0 sar_logic

* phase buffers on the rail
Xbuf_trk trk 0 0 vlogic vlogic trk_buf sky130_fd_sc_hd__buf_4
Xbuf_dbl dbl 0 0 vlogic vlogic dbl_buf sky130_fd_sc_hd__buf_4
Xbuf_cmp cmp 0 0 vlogic vlogic cmp_buf sky130_fd_sc_hd__buf_2

* estimated loads
* predriver gates of the bottom-plate drivers and the latch clock input
Cpa1 pa1 0 10f
Cpa2 pa2 0 10f
Cpa3 pa3 0 10f
Cpa4 pa4 0 10f
Cpa5 pa5 0 10f
Cpa6 pa6 0 10f
Cpa7 pa7 0 10f
Cpa8 pa8 0 10f
Cpb1 pb1 0 10f
Cpb2 pb2 0 10f
Cpb3 pb3 0 10f
Cpb4 pb4 0 10f
Cpb5 pb5 0 10f
Cpb6 pb6 0 10f
Cpb7 pb7 0 10f
Cpb8 pb8 0 10f
Cna1 na1 0 10f
Cna2 na2 0 10f
Cna3 na3 0 10f
Cna4 na4 0 10f
Cna5 na5 0 10f
Cna6 na6 0 10f
Cna7 na7 0 10f
Cna8 na8 0 10f
Cnb1 nb1 0 10f
Cnb2 nb2 0 10f
Cnb3 nb3 0 10f
Cnb4 nb4 0 10f
Cnb5 nb5 0 10f
Cnb6 nb6 0 10f
Cnb7 nb7 0 10f
Cnb8 nb8 0 10f
Cpu9 pu9 0 10f
Cnu9 nu9 0 10f
Ctrk trk_buf 0 20f
Cdbl dbl_buf 0 20f
Ccmp cmp_buf 0 30f

* toggle flip-flop, lightly loaded as in the logic
Xtoggle clk tog_d rst_n 0 0 vlogic vlogic tog_q sky130_fd_sc_hd__dfrtp_1
Xtoggle_inv tog_q 0 0 vlogic vlogic tog_d sky130_fd_sc_hd__clkinv_1

* ten-gate path from the toggle output into a capture flip-flop
Xpath1 tog_q 0 0 vlogic vlogic path1 sky130_fd_sc_hd__inv_1
Xpath2 path1 0 0 vlogic vlogic path2 sky130_fd_sc_hd__inv_1
Xpath3 path2 vlogic 0 0 vlogic vlogic path3 sky130_fd_sc_hd__nand2_1
Xpath4 path3 0 0 vlogic vlogic path4 sky130_fd_sc_hd__inv_1
Xpath5 path4 0 0 vlogic vlogic path5 sky130_fd_sc_hd__clkinv_1
Xpath6 path5 0 0 vlogic vlogic path6 sky130_fd_sc_hd__inv_1
Xpath7 path6 0 0 vlogic vlogic path7 sky130_fd_sc_hd__clkinv_1
Xpath8 path7 0 0 vlogic vlogic path8 sky130_fd_sc_hd__inv_1
Xpath9 path8 0 0 0 vlogic vlogic path9 sky130_fd_sc_hd__nor2_1
Xpath10 path9 0 0 vlogic vlogic path10 sky130_fd_sc_hd__inv_1
Xcapture clk path10 rst_n 0 0 vlogic vlogic cap_q sky130_fd_sc_hd__dfrtp_1
Xcapture_load cap_q 0 0 vlogic vlogic cap_qb sky130_fd_sc_hd__clkinv_1

.control
save v(vlogic) v(clk) v(tog_q) v(cap_q) v(path10) i(vsup)
tran 0.5n 3u

let from = 5*period
let to = 18*period

* rail level and ripple over one whole conversion
meas tran rail_v avg v(vlogic) from=$&from to=$&to
meas tran rail_max max v(vlogic) from=$&from to=$&to
meas tran rail_min min v(vlogic) from=$&from to=$&to
let droop_mv = 1000*(rail_max - rail_min)
print droop_mv
meas tran supply_ua avg i(vsup) from=$&from to=$&to
let supply_current_ua = -1e6*supply_ua
print supply_current_ua

* toggle and capture, read 20 ns before each rising clock edge
let half = 0.5*rail_v
let toggle_errors = 0
let capture_errors = 0
let cycle = 5
let previous = -1
while cycle < 18
  let probe = cycle*period + period/2 - 20e-9
  let index = floor(mean(time lt probe)*length(time))
  let state = v(tog_q)[index] > half
  let captured = v(cap_q)[index] > half
  if previous > -1
    if state eq previous
      let toggle_errors = toggle_errors + 1
    end
    if captured eq state
      let capture_errors = capture_errors + 1
    end
  end
  let previous = state
  let cycle = cycle + 1
end
print toggle_errors capture_errors

* clock to path end at one edge
let edge = 10.5*period
let edge_end = 11.5*period
meas tran clk_at when v(clk)=half rise=1 from=$&edge to=$&edge_end
meas tran path_at when v(path10)=half cross=1 from=$&edge to=$&edge_end
let path_ns = 1e9*(path_at - clk_at)
print path_ns
.endc
.end
