* pin_receiver: vdd-level input pin into the vdda domain
.subckt pin_receiver pin out vdda vss

* pass device
* Its gate on vdda clamps the inner node near vdda - Vth, so no core device sees the
* pin's vdd level. lvt keeps that node near 1.1 V, well over the inverter's threshold.
XM1 inner vdda pin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper
* Pulls the inner node the rest of the way to vdda once the inverter has switched,
* so the inverter draws no crossbar current. Long and narrow, so the pass device
* overrides it on a falling pin.
XM2 inner mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first inverter
* strong NMOS and weak PMOS put the threshold near 0.6 V, below the clamped high level
XM3 mid inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum PMOS
XM4 mid inner vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* sized like a buf_2 output, for the clock tree of the logic
XM5 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* twice the NMOS for equal edges
XM6 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78

.ends pin_receiver
