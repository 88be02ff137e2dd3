* startup: boost capacitor charge-up from a vdd ramp

.include spice/bootstrap_pair.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/bias.spice

.param tclk=166.6667n tramp=5u
.param tframe={tramp+3*tclk}

* supplies
Vsupply vdd_src 0 PWL(0 0 {tramp} {vdd})
Rsupply vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 10

* input, +1.07 V differential
Vip vip_src 0 1.435
Vin vin_src 0 0.365
Rip vip_src vip 1k
Rin vin_src vin 1k

* clock from t = 0, reset to two cycles after the ramp
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Vrst rst_src 0 PWL(0 0 {tramp+2*tclk} 0 {tramp+2*tclk+1n} {vdd})

* frame sources: track in cycle 0, pump off in cycles 11 and 0
Vtrk trk_src 0 PULSE(0 {vdd} {tframe} 1n 1n {tclk-1n} {12*tclk})
Vpoff poff_src 0 PULSE(0 {vdd} {tframe-tclk} 1n 1n {2*tclk-1n} {12*tclk})

* phase generation in standard cells
* The sources swing to the final vdd and are buffered from the ramping
* supply, so every control follows the ramp.
Xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xatrk trk_src rst_n 0 0 vdd vdd trk sky130_fd_sc_hd__and2_4
Xapoff poff_src rst_n 0 0 vdd vdd poff sky130_fd_sc_hd__and2_1
Xndbl clk poff 0 0 vdd vdd dbl sky130_fd_sc_hd__nor2_2

* switch pair into both arrays and the preamp
Xpair vip vin topp topn trk dbl vdd 0 bootstrap_pair

* arrays held in the reset pattern from the rails
Xcdacp topp vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vref 0 cdac
Xcdacn topn vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vref 0 cdac
Xpreamp topp topn outp outn vbn vdd 0 preamp
Xbias vbn vdd 0 bias

.control
save v(xpair.xp.top) v(xpair.xp.bot) v(xpair.xn.top) v(xpair.xn.bot) v(xpair.xp.gate) v(xpair.xn.gate) v(vip) v(vin)
tran 0.2n 12u 0 2n

let tclk = 166.6667e-9
let tramp = 5e-6
let tframe = tramp + 3*tclk
let vc3p = v(xpair.xp.top) - v(xpair.xp.bot)
let vc3n = v(xpair.xn.top) - v(xpair.xn.bot)
let vgsp = v(xpair.xp.gate) - v(vip)
let vgsn = v(xpair.xn.gate) - v(vin)

* settled values at the end of the last frame
let tlast = tframe + 36*tclk
let tset = tlast - 5e-9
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
* The pump runs through the ramp and C3 follows vdd, so 95 % is usually
* reached before the ramp ends and the count is then zero.
let boost_cycles = (t95 - tramp)/tclk
if boost_cycles < 0
  let boost_cycles = 0
end
print boost_cycles

* first track phase after C3 is charged, against the last one
let nframe = ceil((t95 - tframe)/(12*tclk))
if nframe < 0
  let nframe = 0
end
let tfirst = tframe + nframe*12*tclk + tclk - 5e-9
let tsettled = tlast + tclk - 5e-9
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
.endc
.end
