naiad-sampler sampler bench
* The bootstrap pair samples a -1 dBFS tone at 31/64 of fs onto both CDACs,
* whose bottom plates stay in the reset pattern, with the preamp on the top
* plates. The post script reads the held differential voltage of 64 frames.

.include spice/bootstrap_pair.spice
.include spice/cdac.spice
.include spice/vref_decap.spice
.include spice/comparator.spice

.param fs=500k
.param ftone={31/64*fs}
.param amplitude={1.2*pwr(10,-1/20)/2}
.param rail={4/3*vref}

* supplies, the blocks on the core rail
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Xldo vdd vref vdda rail_good 0 core_ldo
Vref vref_src 0 {vref}
Rref vref_src vref 10

* input through the 1 kohm source of each side
Vip vip_src 0 sin(0.9 {amplitude} {ftone} 0 0 0)
Vin vin_src 0 sin(0.9 {-amplitude} {ftone} 0 0 0)
Rsp vip_src vip 1k
Rsn vin_src vin 1k

* phases as the logic gives them, through phase buffers
* trk is high in cycle 0 of each 2 us frame, and the pump runs in the clk-low
* halves of cycles 1 to 10 only
Vtrk trk_src 0 pulse(0 {rail} 0 1n 1n 165.667n 2000.000n)
Vdbl dbl_src 0 pwl(0.000n 0 250.000n 0 251.000n {rail} 332.333n {rail} 333.333n 0 416.667n 0 417.667n {rail} 499.000n {rail} 500.000n 0 583.333n 0 584.333n {rail} 665.667n {rail} 666.667n 0 750.000n 0 751.000n {rail} 832.333n {rail} 833.333n 0 916.667n 0 917.667n {rail} 999.000n {rail} 1000.000n 0 1083.333n 0 1084.333n {rail} 1165.667n {rail} 1166.667n 0 1250.000n 0 1251.000n {rail} 1332.333n {rail} 1333.333n 0 1416.667n 0 1417.667n {rail} 1499.000n {rail} 1500.000n 0 1583.333n 0 1584.333n {rail} 1665.667n {rail} 1666.667n 0 1750.000n 0 1751.000n {rail} 1832.333n {rail} 1833.333n 0 2000.000n 0) r=0
Xbtrk trk_src 0 0 vdda vdda trk sky130_fd_sc_hd__buf_4
Xbdbl dbl_src 0 0 vdda vdda dbl sky130_fd_sc_hd__buf_4
Cwtrk trk 0 20f
Cwdbl dbl 0 20f

* sampler and its loads
Xsampler vip vin topp topn trk dbl vdda 0 bootstrap_pair
Xdacp topp vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0 0 vdda vref 0 cdac
Xdacn topn vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0 0 vdda vref 0 cdac
Xdecap vref 0 vref_decap
* latch clock held low, so the latch stays in reset
Xcomparator topp topn 0 cmp_out cmp_outb vdda 0 comparator
Ccmp cmp_out 0 5f
Ccmpb cmp_outb 0 5f

* The default reltol of 1e-3 lets the held samples err by as much as the
* spurs being measured (75.6 dB against 81.9 dB at 1e-4, tt, schematic).
.options reltol=1e-4

.control
save v(topp) v(topn)
* two frames for the boost to settle, then 64 frames
tran 10n 132.0000u
let held = v(topp) - v(topn)
linearize held
wrdata samples_raw.txt held
.endc
.end
