* Way down from the core rail vdda into the logic rail vddl, polarity kept
.subckt level_down in out vddl vss

* first inverter, input at vdda level
* With its gate up to 0.25 V above its source, the PMOS is simply held off
* harder. Minimum devices, the next stage is one inverter.
XM1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1p mid in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* second inverter on vddl
* drives a few kit-cell inputs of the logic
XM2n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM2p out mid vddl vddl sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.ends level_down
