* vref decoupling, thin-oxide NMOS capacitors (about 124 pF, 16000 um2 of gate)

.subckt vref_decap vref vss

* 32 x 100/5 um keeps the peak droop of the MSB step under 0.5 LSB with the 10 ohm
* source, and vref is back within 1 uV long before the decision
* L=5 keeps the channel resistance negligible against the nanosecond driver edges
XM1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM10 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM11 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM12 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM13 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM14 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM15 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM16 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM17 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM18 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM19 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM20 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM21 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM22 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM23 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM24 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM25 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM26 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM27 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM28 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM29 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM30 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM31 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM32 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
.ends vref_decap
