* startup: boost capacitor charge-up from a one-period vdd ramp, with vref before and after vdd

.include spice/bootstrap_pair.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/bias.spice
.include spice/sar_logic.spice

.param tclk=166.6667n
.param tramp={tclk}
.param late=0
.param tlate={tramp+1u}
.param tsettled={tlate+20n}
.param treset={late ? tsettled+2*tclk : tramp+2.25*tclk}
.csparam tclk={tclk}
.csparam tramp={tramp}
.csparam tsettled={tsettled}
.csparam rail={4/3*vref}
.csparam logic_rail={9/8*vref}
.csparam vref_level={vref}

* supplies
Vsupply vdd_src 0 PWL(0 0 {tramp} {vdd})
Rsupply vdd_src vdd 0.5
* With late = 1, vref rises over 20 ns from 1 us after the ramp.
Vref vref_src 0 PWL(0 {vref*(1-late)} {tlate} {vref*(1-late)} {tsettled} {vref})
Rref vref_src vref 10
Xcore_ldo vdd vref vdda core_good 0 core_ldo
Xlogic_ldo vdd vref vddl logic_good 0 logic_ldo

* input, +1.07 V differential
Vip vip_src 0 1.435
Vin vin_src 0 0.365
Rip vip_src vip 1k
Rin vin_src vin 1k

* pins from vdd-level sources through 50 ohm, clock running from t = 0
* and reset released two cycles after the ramp, or two after vref has settled
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrst rst_src 0 PWL(0 0 {treset} 0 {treset+1n} {vdd})
Vstart start_src 0 {vdd}
Rclk clk_src clk_pin 50
Rrst rst_src rst_pin 50
Rstart start_src start_pin 50
Xrx_clk clk_pin clk vddl 0 pin_receiver
Xrx_rst rst_pin rst_n vddl 0 pin_receiver
Xrx_start start_pin start vddl 0 pin_receiver
Xdown_good core_good core_good_l vddl 0 level_down
Xrst_gate rst_n core_good_l logic_good 0 0 vddl vddl rst_int sky130_fd_sc_hd__and3_1

* the SAR logic, shifters and phase buffers as in the top level, decisions held low
Xlogic clk rst_int start 0 trk cmp dbl pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 na8 na7 na6 na5 na4 na3 na2 na1 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 pu9 nu9 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc vddl 0 sar_logic
Xup_trk trk trk_up vddl vdda 0 level_up
Xup_dbl dbl dbl_up vddl vdda 0 level_up
Xbuf_trk trk_up 0 0 vdda vdda trk_buf sky130_fd_sc_hd__buf_4
Xbuf_dbl dbl_up 0 0 vdda vdda dbl_buf sky130_fd_sc_hd__buf_4
Cwtrk trk_buf 0 20f
Cwdbl dbl_buf 0 20f

* switch pair into both arrays and the preamp
Xpair vip vin topp topn trk_buf dbl_buf vdda 0 bootstrap_pair

* arrays held in the reset pattern, controls at the logic's high level
Xcdacp topp vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 vddl vref 0 cdac
Xcdacn topn vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 vddl vref 0 cdac
Xpreamp topp topn outp outn vbn vdda 0 preamp
Xbias vbn vdda 0 bias

.options method=gear
.control
save v(xpair.xp.top) v(xpair.xp.bot) v(xpair.xn.top) v(xpair.xn.bot) v(xpair.xp.gate) v(xpair.xn.gate) v(vip) v(vin) v(trk_buf) v(vdda)
tran 0.5n 5.2u 0 2n

let half = rail/2
let vc3p = v(xpair.xp.top) - v(xpair.xp.bot)
let vc3n = v(xpair.xn.top) - v(xpair.xn.bot)
let vgsp = v(xpair.xp.gate) - v(vip)
let vgsn = v(xpair.xn.gate) - v(vin)

* settled values, at the end of the last hold and the last track
meas tran trk_last when v(trk_buf)=$&half rise=last
meas tran trk_last_end when v(trk_buf)=$&half fall=last
let tset = trk_last - 2e-9
meas tran vc3p_set find vc3p at=$&tset
meas tran vc3n_set find vc3n at=$&tset
let thrp = 0.95*vc3p_set
let thrn = 0.95*vc3n_set
meas tran t95p when vc3p=$&thrp rise=1
meas tran t95n when vc3n=$&thrn rise=1
let t95 = t95p
if t95n > t95p
  let t95 = t95n
end
* counted from the end of the ramp
let boost_cycles = (t95 - tramp)/tclk
if boost_cycles < 0
  let boost_cycles = 0
end
print boost_cycles

* rail at the ramp's end plus one period
let tgood = tramp + tclk
meas tran vdda_after_ramp find v(vdda) at=$&tgood
print vdda_after_ramp

* first track phase after C3 is charged, against the last one
meas tran trk_first_end when v(trk_buf)=$&half fall=1 from=$&t95
let tfirst = trk_first_end - 5e-9
let tsettled = trk_last_end - 5e-9
meas tran vgsp_first find vgsp at=$&tfirst
meas tran vgsn_first find vgsn at=$&tfirst
meas tran vgsp_settled find vgsp at=$&tsettled
meas tran vgsn_settled find vgsn at=$&tsettled
let errp = 100*abs(vgsp_first - vgsp_settled)/vgsp_settled
let errn = 100*abs(vgsn_first - vgsn_settled)/vgsn_settled
let first_vgs_error_pct = errp
if errn > errp
  let first_vgs_error_pct = errn
end
print first_vgs_error_pct

* vref after vdd
* The deck is reloaded with late = 1, and the count starts at the end of
* vref's ramp. The run stops at 4.2 us, after the track phase of the second
* frame (3.75 to 3.92 us), which gives the settled values.
* The step ceiling is 1 ns. At tt C3 can sit on a plateau near 95 %, where a
* 2 ns ceiling moved the count by half a cycle (failure note "Vref-late
* start-up run needs a 1 ns step ceiling").
alterparam late=1
reset
* reset drops the save list, and without it the run keeps every node
save v(xpair.xp.top) v(xpair.xp.bot) v(xpair.xn.top) v(xpair.xn.bot) v(xpair.xp.gate) v(xpair.xn.gate) v(vip) v(vin) v(trk_buf) v(vdda)
save v(vref) v(rst_int)
tran 0.25n 4.2u 0 1n

let half = rail/2
let vc3p = v(xpair.xp.top) - v(xpair.xp.bot)
let vc3n = v(xpair.xn.top) - v(xpair.xn.bot)
let vgsp = v(xpair.xp.gate) - v(vip)
let vgsn = v(xpair.xn.gate) - v(vin)
meas tran trk_last when v(trk_buf)=$&half rise=last
meas tran trk_last_end when v(trk_buf)=$&half fall=last
let tset = trk_last - 2e-9
meas tran vc3p_late_set find vc3p at=$&tset
meas tran vc3n_late_set find vc3n at=$&tset
let thrp = 0.95*vc3p_late_set
let thrn = 0.95*vc3n_late_set
meas tran t95p when vc3p=$&thrp rise=1
meas tran t95n when vc3n=$&thrn rise=1
let t95 = t95p
if t95n > t95p
  let t95 = t95n
end
let vref_late_boost_cycles = (t95 - tsettled)/tclk
if vref_late_boost_cycles < 0
  let vref_late_boost_cycles = 0
end
print vref_late_boost_cycles

* internal reset, from vref at 95 %
let threshold = 0.95*vref_level
meas tran vref_t95 when v(vref)=$&threshold rise=1
let half_logic = logic_rail/2
meas tran reset_release when v(rst_int)=$&half_logic rise=last
let vref_late_reset_release_ns = 1e9*(reset_release - vref_t95)
print vref_late_reset_release_ns

meas tran trk_first_end when v(trk_buf)=$&half fall=1 from=$&t95
let tfirst = trk_first_end - 5e-9
let tsettled_vgs = trk_last_end - 5e-9
meas tran vgsp_first find vgsp at=$&tfirst
meas tran vgsn_first find vgsn at=$&tfirst
meas tran vgsp_settled find vgsp at=$&tsettled_vgs
meas tran vgsn_settled find vgsn at=$&tsettled_vgs
let errp = 100*abs(vgsp_first - vgsp_settled)/vgsp_settled
let errn = 100*abs(vgsn_first - vgsn_settled)/vgsn_settled
let vref_late_first_vgs_error_pct = errp
if errn > errp
  let vref_late_first_vgs_error_pct = errn
end
print vref_late_first_vgs_error_pct
.endc
.end
