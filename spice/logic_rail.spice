* Internal logic rail, native NMOS follower on a two-diode reference
* Draft: not yet in naiad_adc.spice or behind any row; it is the start of the
* fix for the stress of the logic on vdd, and its bench is benches/rail.spice.
.subckt logic_rail vdd vlogic vss

* reference resistor, about 180 kohm
* two 100 um segments of 0.35 um high_po set 1 to 3 uA through the diodes
XR1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 l=100
XR2 r1 ref vss sky130_fd_pr__res_high_po_0p35 l=100

* reference diodes
* Two stacked NMOS diodes hold ref near 1.45 to 1.55 V at every corner. Their
* threshold rises at ss_cold and falls at ff_hot, which cancels most of the
* follower's own threshold shift. 1 um x 1 um keeps them in weak inversion.
XD1 ref ref mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower diode, also the gate of the bleed mirror
XD2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter
* about 3 pF, so edge current on vlogic coupled through the follower's Cgs barely moves ref
XCR vss ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower
* nfet_03v3_nvt at its shortest bin (0.6 um), 100 um in all for a drop of
* 0.1 to 0.25 V at tens of uA
XF1 vdd ref vlogic vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* second half of the follower
XF2 vdd ref vlogic vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.6 ad=14.5 as=14.5 pd=100.58 ps=100.58

* bleed
* The native follower has a threshold near zero at ff_hot, so with the logic
* idle vlogic would float up to ref. Twice the diode current (about 6 uA at
* ff_hot, under 1 uA at ss_cold) keeps it a few tens of mV below.
XB vlogic mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling
* 16 MOS capacitors of 3.1 pF, 50 pF in all, hold the droop of a clock edge
* under about 60 mV
XC1 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC2 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC3 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC5 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC6 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC7 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC8 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC9 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC10 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC11 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC12 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC13 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC14 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC15 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC16 vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends logic_rail
