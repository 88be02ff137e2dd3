* Logic LDO, vdd to the 1.35 V logic rail vddl, with start-up and rail-good
.subckt logic_ldo vdd vref vddl good vss

* bias
* five 100 um segments of 0.35 um high_po set about 2 uA at tt, one bias unit
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRB5 rb4 vbn vss sky130_fd_pr__res_high_po_0p35 l=100
* The mirrors on vbn are small (1 x 1 um for a unit), so vbn settles during
* the vdd ramp. With the core's 2 x 2 um units it was still 0.1 V low at the
* release, and the start-up path ran on a seventh of its current.
XMB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider
* Nine equal segments of three 30 um units, about 31 kohm each, draw 1.6 uA.
* The start-up tap sits one unit and the rail-good tap two units below vddl,
* inside the top segment, so the segments stay equal.
XRD27 vddl tap_start vss sky130_fd_pr__res_high_po_0p35 l=30
XRD26 tap_start tap_good vss sky130_fd_pr__res_high_po_0p35 l=30
XRD25 tap_good tap vss sky130_fd_pr__res_high_po_0p35 l=30
XRD24 tap div23 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD23 div23 div22 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD22 div22 div21 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD21 div21 div20 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD20 div20 div19 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD19 div19 div18 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD18 div18 div17 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD17 div17 div16 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD16 div16 div15 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD15 div15 div14 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD14 div14 div13 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD13 div13 div12 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD12 div12 div11 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD11 div11 div10 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD10 div10 div9 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD9 div9 div8 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD8 div8 div7 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD7 div7 div6 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD6 div6 div5 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD5 div5 div4 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD4 div4 div3 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD3 div3 div2 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD2 div2 div1 vss sky130_fd_pr__res_high_po_0p35 l=30
XRD1 div1 vss vss sky130_fd_pr__res_high_po_0p35 l=30

* loop probe
* The rail testbench injects its loop-gain signal in this 0 V source.
Vloop fb tap 0

* error amplifier
* No degeneration and a small tail: Gm near 16 uS puts the crossover under
* 1 MHz, and the pair steers fully within about 0.1 V, so the gate can rise
* to within 0.15 V of vdd and shut the leaky lvt pass device at ff_hot.
* W = 8, L = 2 keeps the pair in weak inversion and its offset near 1 mV
XM1 mirror fb source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 gate vref source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 1.4 uA at tt
XM5 source vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt leaves the pair room at ss_cold. W/L = 4 keeps the load near weak
* inversion, so it stays saturated with the gate 0.15 V below vdd, and its
* small gate (16 um2) lets the mirror node follow the release.
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PI network on the gate
* 100 kohm gives a gain near 1.6 from tap to gate above the zero and puts the
* gate pole near 11 MHz, over ten times the crossover.
XRZ gate zero vss sky130_fd_pr__res_high_po_0p35 l=100
* About 20 pF of MIM puts the zero near 80 kHz, under half the lowest
* crossover. It can sit over the decoupling.
XCZ1 zero replica sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCZ2 zero replica sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCZ3 zero replica sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCZ4 zero replica sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* The replica, a quarter of the pass device on about 1.4 uA, is the AC ground
* of the PI capacitor. When the start-up lets go, the gate jumps to it and the
* pass device carries about 6 uA, close to the idle load and the divider, so
* the integrator has little to make up.
XMR replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS replica vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device
* lvt W = 32 lets vddl keep up with vdda during the vdd ramp (about 1 mA into
* the decoupling) without running more than 0.1 V ahead of it.
XMP vddl gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold
* The start-up comparator needs about 0.8 V of vdd. Below that, XH1 lifts hold
* to vref while vddl is under about 0.7 V, and XMH keeps the pass gate at
* ground, so vddl follows vdd from the start of the ramp. This relies on vref
* being up before vdd.
XH1 hold vddl vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bias unit, draws nothing once hold is low
XH2 hold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, so a gate at vref turns it fully on
XMH gate hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The gate is held at ground until vddl reaches 1.25 V. The switch to the
* replica then stays closed for about 30 ns, so the gate jumps to the replica
* level at once. vddl lands near 1.3 V and the loop takes it from there.
* W = 4 overpowers the replica through the switch
XMS gate start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt NMOS, so the switch conducts with the replica near 1 V at ss_cold
XSN gate release replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP gate release_n replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up comparator, tap_start against vref
* small pair, its offset only moves the release
XC1 start_diode tap_start start_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 start_out vref start_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one bias unit
XC5 start_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Four more units join the tail while start is high, so the comparator turns
* within a few ns of the tap crossing. vddl rises by about 15 mV a ns there.
XC8 start_tail start boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC9 boost vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load keeps the first stage working from vdd = 0.8 V
XC3 start_diode start_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 start_out start_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt at the shortest length, a small load on start_out
XC6 start start_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A fifth of a bias unit keeps the mirror conducting while both inputs are
* off, so XC4 holds start_out at vdd when vref rises late. With no current
* there, XC2's gate-drain charge lifted start_out 33 mV over vdd at ff_hot.
XC10 start_diode vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About twenty bias units pull start low in about 2 ns. They carry current only
* while the rail is low, when the lvt stage above them holds start high.
XC7 start vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* release delay
* minimum inverter
XI1 start_n start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 start_n start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One bias unit discharges the 32 fF gate below in about 30 ns.
XI3 release start_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4 release start_n delay vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7 delay vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR vss release vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter
XI5 release_n release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6 release_n release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail-good comparator, tap_good against vref
* It trips at vddl = 27/25 vref = 1.296 V. The pair's offset has a sigma of
* 1.2 mV (3.36 mV um over 4 um for each of two devices) and the lvt loads add
* about 1.4 mV through their gm, so about 2 mV at vddl and 6 mV at 3 sigma,
* inside the 16 mV down to 1.28 V and the 24 mV up to 1.32 V. Fixed-seed
* mismatch runs gave 1.8 to 2.0 mV.
XG3 good_diode vref good_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4 good_out tap_good good_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one bias unit, speed does not matter here
XG5 good_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long lvt loads, for matching
XG6 good_diode good_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG7 good_out good_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The loads' W/L against half the tail current, so the second stage turns
* where the first one balances. A wider device here tripped at 1.23 V at
* ff_hot, where the lvt threshold is near zero.
XG8 ok good_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG9 ok vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level down to vddl
* ok swings to vdd. The pass device with its gate on vddl clamps ok_low near
* vddl - Vth, as in the pin receiver, and the keeper finishes the swing. A
* high ok is the good state, so a rail too low to pass it reads as not good.
XG10 ok_low vddl ok vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow, so the pass device overrides it
XG11 ok_low bad vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverters on vddl
XG12 bad ok_low vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG13 bad ok_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1 good bad vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 good bad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleeder
* The lvt pass device leaks several uA at ff_hot even with its gate near vdd,
* and the amplifier then holds vddl only with a larger pass current. An off
* lvt device of a quarter of its width feeds a mirror of gain 12, which draws
* about 5 uA from vddl at ff_hot and a few nA at tt.
XLR leak vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLD leak leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB vddl leak vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* decoupling
* 15 thin-oxide gates of 100 x 10 um, about 116 pF, set the dominant pole,
* and a 2 pC clock edge moves vddl by 17 mV.
XCD1 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD2 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD3 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD4 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD5 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD6 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD7 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD8 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD9 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD10 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD11 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD12 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD13 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD14 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
XCD15 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

.ends logic_ldo
