* Comparator preamplifier, open loop, NMOS pair into diode loads
.subckt preamp inp inn outp outn vbn vdd vss

* tail, four units of the bias diode for about 50 uA
* W = 10 um keeps the tail saturated down to 0.2 V at ss_cold
XM1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail unit 2
XM2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail unit 3
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail unit 4
XM4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* moderate inversion for gm, 9 fF of gate a side keeps the top-plate charge error small
XM5 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches XM5
XM6 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode loads
* lvt and W = 4 um hold the output CM near 0.8 V at ss_cold
XM7 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XM7
XM8 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled loads
* It cancels half of the diode gm to double the gain. At half the diode width the
* loop gain stays near 0.5 at every corner, so the stage never latches.
XM9 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches XM9
XM10 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends preamp
