CDAC MSB and step-9 settling, both sides with vref decoupling
.include spice/cdac.spice
.include spice/vref_decap.spice

* supplies
Vdd vdd 0 {vdd}
Xldo vdd vref vdda rail_good 0 core_ldo
Vsrc vref_src 0 {vref}
Rsrc vref_src vref 10
Vcm cm 0 0.9
Xdecap vref 0 vref_decap

* control sources, buffered by standard cells
Vhigh high_in 0 {4/3*vref}
Vlow low_in 0 0
Vtrk trk_in 0 PWL(0 {4/3*vref} 20n {4/3*vref} 21n 0)
Vmsbp msbp_in 0 PWL(0 {4/3*vref} 40n {4/3*vref} 41n 0)
Vmsbn msbn_in 0 PWL(0 0 40n 0 41n {4/3*vref})
Vlsbp lsbp_in 0 PWL(0 {4/3*vref} 200n {4/3*vref} 201n 0)
Xbhigh high_in 0 0 vdda vdda high sky130_fd_sc_hd__buf_2
Xblow low_in 0 0 vdda vdda low sky130_fd_sc_hd__buf_2
Xbtrk trk_in 0 0 vdda vdda trk sky130_fd_sc_hd__buf_2
Xbmsbp msbp_in 0 0 vdda vdda msbp sky130_fd_sc_hd__buf_2
Xbmsbn msbn_in 0 0 vdda vdda msbn sky130_fd_sc_hd__buf_2
Xblsbp lsbp_in 0 0 vdda vdda lsbp sky130_fd_sc_hd__buf_2

* top-plate reset to the common mode, released before the first step
Xresp topp trk cm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xresn topn trk cm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp gate estimate
Cgatep topp 0 15f
Cgaten topn 0 15f

* reset pattern, then P > N on step 1 and P falls on step 9
Xcdacp topp msbp high high high high high high high low low low low low low low low lsbp vref 0 cdac
Xcdacn topn high high high high high high high high msbn low low low low low low low high vref 0 cdac

.control
save v(topp) v(topn) v(vref)
tran 0.05n 320n 0 0.05n
let vdiff = v(topp) - v(topn)
let lsb = 1.2/512
meas tran before find vdiff at=39n
meas tran after find vdiff at=195n
let err = abs(vdiff - after)
meas tran msb_last when err=1.171875m cross=last from=40n to=195n
let settle_ns = (msb_last - 40n)*1e9
let step_mv = (before - after)*1e3
let step_ratio = (before - after)/(1.2/2)
meas tran lsb_before find vdiff at=199n
meas tran lsb_after find vdiff at=315n
let err9 = abs(vdiff - lsb_after)
meas tran lsb_last when err9=1.171875m cross=last from=200n to=315n
let step9_settle_ns = (lsb_last - 200n)*1e9
let step9_lsb = (lsb_before - lsb_after)/lsb
meas tran vref_rest find v(vref) at=39n
meas tran vref_min min v(vref) from=40n to=195n
meas tran vref_at75 find v(vref) at=115n
let droop_mv = (vref_rest - vref_min)*1e3
let droop75_uv = abs(vref_rest - vref_at75)*1e6
print settle_ns step_mv step_ratio step9_settle_ns step9_lsb droop_mv droop75_uv
.endc
.end
