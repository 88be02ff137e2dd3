* bootstrap_switch: constant-VGS bootstrapped sampling switch, one side

.subckt bootstrap_switch vin vout trk dbl vdd vss

* phase inverters
* 2/4 um drives the discharge device and the dummy within about 0.3 ns
XMtrkn trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrkp trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* delay of about 0.4 ns, minimum inverter into a MIM load
* Keep this inverter at minimum length. A long channel couples the trk edge
* into its weak output and kicks trk_d1 past the rail.
XMd1n trk_d1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p trk_d1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 5 x 5 um, 53 fF sets the delay
XCdelay trk_d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 1/2 um holds trk_late against the kick from grd
XMd2n trk_late trk_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p trk_late trk_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate ground enable
* grd = NAND(trk, trk_late) rises with trk at hold, so C3 is pulled down while
* the gate is discharged and the top switch never sees more than about vdd.
* At track it falls only after trk_late, so the bottom plate stays grounded
* while the top switch dumps C3 charge into the gate.
* trk device at the bottom of the stack, so grd_mid never floats at ground
* while grd is pulled up
XMg1n grd trk_late grd_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same width as the upper device
XMg2n grd_mid trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 4 um pull-up charges the 8 um bottom-plate gate as fast as the main gate falls
XMg1p grd trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, its edge is the late one
XMg2p grd trk_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pump clock buffers
* 1/2 um holds the pump capacitor drive against the doubler kick
XMdbn dbl_b dbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdbp dbl_b dbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdan dbl_a dbl_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdap dbl_a dbl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock doubler
* small pair, it only charges the precharge gate
XMx1 vdd pump_b pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches XMx1
XMx2 vdd pump pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pump capacitors with a MIM load on each node, Cr = 53/(53 + 9 + 3) = 0.81,
* so the boost is set by a MIM ratio and not by device parasitics
XC1 pump dbl_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 pump_b dbl_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 2 x 2 um MIM loads
XCl1 pump vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCl2 pump_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* precharge of C3
* lvt and 1 um charge C3 to vdd within one pump half cycle at ss_cold
XMpre vdd pump top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom-plate ground, 8 um holds it within about 30 mV of vss while the gate charges
XMbot bot grd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost capacitor
* 14 x 14 um gives k near 0.88 against about 55 fF of gate and junction.
* The shield's source, charged from C3 at each track edge, takes about 0.08
* off that.
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* C3 across gate and source while tracking
* 2 um lifts the bottom plate to vin within a few ns
XMin vin gate bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n-well on the boosted top plate
* 4 um keeps the gate close to the top plate while the bottom plate is
* grounded at hold, which takes some of the discharge off the shield
XMtop gate ctl top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start and keep the top switch on
* minimum, ctl is a small node
XMstart ctl trk bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, only the top switch gate to hold
XMkeep ctl gate bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 um holds ctl at vdd against the kick from the top plate
XMoff ctl trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* lvt shield keeps the discharge device under vdd while the gate is boosted.
* At hold the discharge device pulls dis down within about 20 ps, while the
* gate, still joined to the top plate, falls only as fast as the shield can
* carry its charge. At six times the discharge device the shield holds dis
* high enough to stay under 1.9 V at ss_cold, where twice read 2.11 V. Its
* source is charged from C3 at every track edge, which costs about 0.15 V of
* boost.
XMshield gate vdd dis vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 4 um on trk_b's fast edge pulls the main gate through threshold in well
* under 1 ns. A slower edge here lets the bottom plate win and costs SFDR.
XMdis dis trk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch
* 10 um gives Ron near 100 ohm at k*vdd of drive
XMmain vin gate vout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half-width dummy, channel shorted to the top plate
XMdummy vout trk_b vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends bootstrap_switch
