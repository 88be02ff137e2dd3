* Level shifter from the logic rail vddl up to the core rail vdda
.subckt level_up in out vddl vdda vss

* input inverter on vddl
* minimum NMOS, PMOS at twice its width for a mid-rail threshold
XMin in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip in_b in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull-downs
* 1 um against a 0.42 um PMOS at L = 0.3 wins by about a factor of six at
* ss_cold, where its gate sees only vddl
XMn1 x in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 x_b in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair on vdda
* L = 0.3 keeps the pull-ups weak, so the pull-downs flip them at once
XMp1 x x_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 x_b x vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold-down capacitors
* A pull-down that turns off injects its channel charge into its floating
* node, which fell to -0.3 V at tt before these PMOS gates (about 8 fF, on
* while the node is low) were added.
XCx vdda x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCx_b vdda x_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter on vdda
* sized like a buf_1 output, enough for a buffer gate or an output pin
XMon out x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMop out x vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.ends level_up
