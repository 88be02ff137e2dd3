naiad-sampler pair stress bench
* The drawn pair with its level shifters and phase buffers samples +FS, -FS
* and 10 % beyond each onto both arrays and the preamp, one frame each. The
* post script scans every device of the pair for its largest VGS, VGD or VDS.

.include spice/bootstrap_pair.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/bias.spice
.include spice/level_up.spice

.param logic={9/8*vref}
* step ceiling through each hold edge, over a window from just before the
* trk edge at the logic until the gate is discharged
.param fine=5p
.param window=4n

* supplies
* Both rails come from their LDOs, so the core rail's own kick at the hold
* edge and its dropout level at ss_cold reach the pair.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10
Xcore_ldo vdd vref vdda core_good 0 core_ldo
Xlogic_ldo vdd vref vddl logic_good 0 logic_ldo

* input through the 1 kohm source of each side
* +FS, -FS, 10 % beyond +FS, 10 % beyond -FS, each stepped in the hold
* phase before its frame
Vip vip_src 0 pwl(0 1.500 933.333n 1.500 938.333n 0.300 1933.333n 0.300 1938.333n 1.560
+ 2933.333n 1.560 2938.333n 0.240)
Vin vin_src 0 pwl(0 0.300 933.333n 0.300 938.333n 1.500 1933.333n 1.500 1938.333n 0.240
+ 2933.333n 0.240 2938.333n 1.560)
Rsp vip_src vip 1k
Rsn vin_src vin 1k

* phases at the logic's level
* Four pump cycles charge C3, then each 1 us frame tracks in its cycle 0 and
* pumps in the clk-low halves of cycles 1 to 5.
Vtrk trk 0 pwl(0.000n 0 666.667n 0 666.867n {logic} 833.333n {logic} 833.533n 0 1666.667n 0
+ 1666.867n {logic} 1833.333n {logic} 1833.533n 0 2666.667n 0 2666.867n {logic}
+ 2833.333n {logic} 2833.533n 0 3666.667n 0 3666.867n {logic} 3833.333n {logic} 3833.533n 0)
Vdbl dbl 0 pwl(0.000n 0 83.333n 0 83.533n {logic} 165.667n {logic} 165.867n 0 250.000n 0 250.200n {logic}
+ 332.333n {logic} 332.533n 0 416.667n 0 416.867n {logic} 499.000n {logic} 499.200n 0
+ 583.333n 0 583.533n {logic} 665.667n {logic} 665.867n 0 916.667n 0 916.867n {logic}
+ 999.000n {logic} 999.200n 0 1083.333n 0 1083.533n {logic} 1165.667n {logic} 1165.867n 0
+ 1250.000n 0 1250.200n {logic} 1332.333n {logic} 1332.533n 0 1416.667n 0 1416.867n {logic}
+ 1499.000n {logic} 1499.200n 0 1583.333n 0 1583.533n {logic} 1665.667n {logic} 1665.867n 0
+ 1916.667n 0 1916.867n {logic} 1999.000n {logic} 1999.200n 0 2083.333n 0 2083.533n {logic}
+ 2165.667n {logic} 2165.867n 0 2250.000n 0 2250.200n {logic} 2332.333n {logic} 2332.533n 0
+ 2416.667n 0 2416.867n {logic} 2499.000n {logic} 2499.200n 0 2583.333n 0 2583.533n {logic}
+ 2665.667n {logic} 2665.867n 0 2916.667n 0 2916.867n {logic} 2999.000n {logic} 2999.200n 0
+ 3083.333n 0 3083.533n {logic} 3165.667n {logic} 3165.867n 0 3250.000n 0 3250.200n {logic}
+ 3332.333n {logic} 3332.533n 0 3416.667n 0 3416.867n {logic} 3499.000n {logic} 3499.200n 0
+ 3583.333n 0 3583.533n {logic} 3665.667n {logic} 3665.867n 0)

* shifters and phase buffers as in the top level
Xup_trk trk trk_up vddl vdda 0 level_up
Xup_dbl dbl dbl_up vddl vdda 0 level_up
Xbuf_trk trk_up 0 0 vdda vdda trk_buf sky130_fd_sc_hd__buf_4
Xbuf_dbl dbl_up 0 0 vdda vdda dbl_buf sky130_fd_sc_hd__buf_4
Cwtrk trk_buf 0 20f
Cwdbl dbl_buf 0 20f

* pair into both arrays and the preamp
Xpair vip vin topp topn trk_buf dbl_buf vdda 0 bootstrap_pair
Xcdacp topp vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 vddl vref 0 cdac
Xcdacn topn vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 vddl vref 0 cdac
Xpreamp topp topn outp outn vbn vdda 0 preamp
Xbias vbn vdda 0 bias

* Breakpoints every {fine} through each hold edge hold the step there.
* PULSE's eighth argument is the number of pulses, and each pulse needs a
* width, because ngspice sets no further breakpoints after one of zero width.
Vfine1 fine1 0 pulse(0 1 833.133n {fine} {fine} {fine} {4*fine} {window/(4*fine)})
Vfine2 fine2 0 pulse(0 1 1833.133n {fine} {fine} {fine} {4*fine} {window/(4*fine)})
Vfine3 fine3 0 pulse(0 1 2833.133n {fine} {fine} {fine} {4*fine} {window/(4*fine)})
Vfine4 fine4 0 pulse(0 1 3833.133n {fine} {fine} {fine} {4*fine} {window/(4*fine)})

* Gear, because trapezoidal ringing on the small internal nodes reads as
* false overshoot. Truncation tolerance 1, because at the default the steps
* outside the windows, through the track phase and the pump, left the hold
* edge's peak 11 mV under a run with a 0.1 ns ceiling throughout.
.options method=gear trtol=1

.control
set filetype=binary
save v(vip) v(vin) v(topp) v(topn) v(trk_buf) v(dbl_buf) v(vdda)
save v(xpair.xp.trk_b) v(xpair.xp.trk_d1) v(xpair.xp.trk_late) v(xpair.xp.grd) v(xpair.xp.grd_mid) v(xpair.xp.dbl_b) v(xpair.xp.dbl_a) v(xpair.xp.pump) v(xpair.xp.pump_b) v(xpair.xp.top) v(xpair.xp.bot) v(xpair.xp.gate) v(xpair.xp.ctl) v(xpair.xp.dis)
save v(xpair.xn.trk_b) v(xpair.xn.trk_d1) v(xpair.xn.trk_late) v(xpair.xn.grd) v(xpair.xn.grd_mid) v(xpair.xn.dbl_b) v(xpair.xn.dbl_a) v(xpair.xn.pump) v(xpair.xn.pump_b) v(xpair.xn.top) v(xpair.xn.bot) v(xpair.xn.gate) v(xpair.xn.ctl) v(xpair.xn.dis)
tran 0.5n 3840n 0 1n
write pair_stress.raw
.endc
.end
