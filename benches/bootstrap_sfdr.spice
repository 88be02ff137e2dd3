naiad-sampler bootstrap pair SFDR bench
* The pair alone samples a -1 dBFS tone at 31/64 of fs onto MIM loads of one
* array each. The post script reads the held differential voltage of 64 frames.

.include spice/bootstrap_pair.spice

.param fs=500k
.param ftone={31/64*fs}
.param amplitude={1.2*pwr(10,-1/20)/2}
.param rail={4/3*vref}

* core rail, ideal
Vdda vdda 0 {rail}

* input through the 1 kohm source of each side
Vip vip_src 0 sin(0.9 {amplitude} {ftone} 0 0 0)
Vin vin_src 0 sin(0.9 {-amplitude} {ftone} 0 0 0)
Rsp vip_src vip 1k
Rsn vin_src vin 1k

* phases as in the sampler bench, without the phase buffers
Vtrk trk 0 pulse(0 {rail} 0 1n 1n 165.667n 2000.000n)
Vdbl dbl 0 pwl(0.000n 0 250.000n 0 251.000n {rail} 332.333n {rail} 333.333n 0 416.667n 0 417.667n {rail} 499.000n {rail} 500.000n 0 583.333n 0 584.333n {rail} 665.667n {rail} 666.667n 0 750.000n 0 751.000n {rail} 832.333n {rail} 833.333n 0 916.667n 0 917.667n {rail} 999.000n {rail} 1000.000n 0 1083.333n 0 1084.333n {rail} 1165.667n {rail} 1166.667n 0 1250.000n 0 1251.000n {rail} 1332.333n {rail} 1333.333n 0 1416.667n 0 1417.667n {rail} 1499.000n {rail} 1500.000n 0 1583.333n 0 1584.333n {rail} 1665.667n {rail} 1666.667n 0 1750.000n 0 1751.000n {rail} 1832.333n {rail} 1833.333n 0 2000.000n 0) r=0

* pair and its loads
Xpair vip vin topp topn trk dbl vdda 0 bootstrap_pair
* three 27.9 um squares a side give 4.73 pF at tt, one array
XCp1 topp 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
XCp2 topp 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
XCp3 topp 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
XCn1 topn 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
XCn2 topn 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
XCn3 topn 0 sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9

* The default reltol of 1e-3 lets the held samples err by as much as the
* spurs being measured, so we run at 1e-4. 1e-5 moves the SFDR by under 1 dB.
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
