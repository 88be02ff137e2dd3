* Core LDO, vdd to the 1.6 V core rail vdda, with start-up and rail-good
.subckt core_ldo vdd vref vdda good vss

* bias
* five 100 um segments of 0.35 um high_po set about 2 uA at tt, one bias unit
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB5 rb4 vbn vss sky130_fd_pr__res_high_po_0p35 l=100
* W/L = 1 with L = 2 for mirror accuracy, about 0.15 V of overdrive
XMB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider
* Four equal segments of four 45 um units, about 46 kohm each, draw 2.2 uA.
* The detector taps sit inside the top segment, so the segments stay equal.
XRD16 vdda div15 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD15 div15 tap_start vss sky130_fd_pr__res_high_po_0p35 l=45
XRD14 tap_start tap_good vss sky130_fd_pr__res_high_po_0p35 l=45
XRD13 tap_good tap vss sky130_fd_pr__res_high_po_0p35 l=45
XRD12 tap div11 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD11 div11 div10 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD10 div10 div9 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD9 div9 div8 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD8 div8 div7 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD7 div7 div6 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD6 div6 div5 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD5 div5 div4 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD4 div4 div3 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD3 div3 div2 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD2 div2 div1 vss sky130_fd_pr__res_high_po_0p35 l=45
XRD1 div1 vss vss sky130_fd_pr__res_high_po_0p35 l=45

* loop probe
* The rail testbench injects its loop-gain signal in this 0 V source.
Vloop fb tap 0

* error amplifier
* W/L = 8 at 4 uA runs the pair near weak inversion, L = 1 for matching
XM1 mirror fb source1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 gate vref source2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* About 48 kohm of degeneration sets Gm near 35 uS, which puts the loop
* crossover under 1.5 MHz at every load and corner.
XRS source1 source2 vss sky130_fd_pr__res_high_po_0p35 l=42
* two bias units a side
XM5 source1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 source2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 4 for output resistance, W = 32 so the gate can rise to within
* 0.15 V of vdd and shut the pass device at ff_hot
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PI network on the gate
* 75 kohm gives a gain near 3 from tap to gate above the zero and puts the
* gate pole at 1/(2 pi Rz Cgate), about 7 MHz, over four times the crossover.
XRZ gate zero vss sky130_fd_pr__res_high_po_0p35 l=68
* About 11.6 pF of MIM puts the zero near 150 kHz. It can sit over the decoupling.
XCZ1 zero replica sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCZ2 zero replica sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCZ3 zero replica sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCZ4 zero replica sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* The replica, 1/56 of the pass device on one bias unit, is the AC ground of
* the PI capacitor. Because it tracks the gate voltage that the pass device
* needs, the integrator starts from there when the start-up lets go.
XMR replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS replica vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
* lvt W = 56 gives 35 mV of dropout at 150 uA at ss_cold. L = 0.5 rather than
* 0.35 cuts its leakage at ff_hot, so the amplifier can still shut it off.
XMP vdda gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* start-up
* The gate is held at ground until vdda reaches 1.37 V. The switch to the
* replica then stays closed for about 30 ns, so the gate jumps to the replica
* level at once. Charging it through Rz alone let vdda overshoot to 1.73 V
* at ff_hot.
* W = 2 overpowers the replica through the switch
XMS gate start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size, the switch only charges the gate
XSN gate release replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP gate release_n replica vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold
* The start-up comparator needs about 0.8 V of vdd, and below that the gate
* drifted up with the replica and held the pass device off. XH1 lifts hold to
* vref while vdda is under about 0.7 V, and XMH keeps the gate at ground, so
* vdda follows vdd from the start of the ramp. This relies on vref being up
* before vdd.
XH1 hold vdda vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bias unit, draws nothing once hold is low
XH2 hold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so a gate at vref turns it fully on. L = 0.5 keeps its leakage off the
* gate at ff_hot.
XMH gate hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up comparator, tap_start against vref
* two bias units in the tail, about 10 ns from the tap crossing to release
XC1 start_diode tap_start start_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 start_out vref start_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 start_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load keeps the first stage working from vdd = 0.8 V
XC3 start_diode start_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 start_out start_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ten bias units pull start low in 2 to 4 ns. They carry current only while
* the rail is low, when the lvt stage above them holds start high.
XC6 start start_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC7 start vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* release delay
* minimum inverter
XI1 start_n start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 start_n start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One bias unit discharges the 32 fF gate below in about 30 ns.
XI3 release start_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4 release start_n delay vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7 delay vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR vss release vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter
XI5 release_n release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6 release_n release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail-good comparator, tap_good against vref
* one bias unit, speed does not matter here
XG3 good_diode tap_good good_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4 good_out vref good_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5 good_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as in the start-up comparator
XG6 good_diode good_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7 good_out good_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG8 bad good_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG9 bad vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Minimum inverter on vdda. Its input swings to vdd, which puts 1.98 V across
* its devices at ff_hot, 20 mV inside the stress limit.
XG1 good bad vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 good bad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleeder
* The amplifier lifts the pass gate only to about 0.15 V below vdd, where the
* lvt pass device still passes over 10 uA at ff_hot, so with no load vdda rose
* to 1.84 V. An off lvt device of a seventh of the pass width feeds a mirror
* of gain 40, which draws about 17 uA from vdda at ff_hot and 20 nA at tt.
XLR leak vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLD leak leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB vdda leak vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* decoupling
* 32 thin-oxide gates of 100 x 10 um, about 250 pF, set the dominant pole,
* and a 1 pC clock edge moves vdda by 4 mV. L = 10 keeps the channel
* resistance well under a nanosecond.
XCD1 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD2 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD3 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD4 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD5 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD6 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD7 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD8 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD9 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD10 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD11 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD12 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD13 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD14 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD15 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD16 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD17 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD18 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD19 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD20 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD21 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD22 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD23 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD24 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD25 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD26 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD27 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD28 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD29 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD30 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD31 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD32 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

.ends core_ldo
