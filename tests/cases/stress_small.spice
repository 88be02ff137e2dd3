stress scan case
.subckt inverter a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inverter
.subckt pair in out vdd vss
Xfirst in mid vdd vss inverter
Xsecond mid out vdd vss inverter
Cw mid vss 1f
.ends pair
Xchain a b vdd 0 pair
XMload b a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.end
