* Level shifter from vlogic to vdd, cascoded so that no device spans a full vdd swing
* Draft: not yet in naiad_adc.spice or behind any row. At ff_hot it still puts
* 2.007 V across a device of the cross-coupled pair, over the 2.0 V limit.
.subckt level_shifter in out outb vlogic vdd vss

* input inverters on vlogic
* They also sink the pull-down current, so 1 um NMOS, and PMOS at twice the width
XMI1 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS of the first inverter
XMI2 inb in vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second inverter, the source drive of the other side
XMI3 ind inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS of the second inverter
XMI4 ind inb vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down devices
* The gates sit on vlogic and the inverters drive the sources, so no input
* edge couples into x or xb through a gate. A device that is off holds only
* vdd minus vlogic. 1 um overpowers the cross-coupled PMOS at ss_cold.
XMN1 x vlogic inb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* other side, matches XMN1
XMN2 xb vlogic ind vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled PMOS
* minimum width and 0.3 um length keep the latch weak against the stacks
XMP1 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches XMP1
XMP2 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage for out, from x
* Each output device sits behind a cascode (PMOS gate on vss, NMOS gate on
* vlogic), so the x edge reaches the output only through the cascode and the
* load does not overshoot the rails. 3 um PMOS and 1.5 um NMOS per device give
* edges near 1 ns into 30 fF at ss_cold.
XMO1 po x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS cascode
XMO2 out vss po vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS cascode
XMO3 out vlogic no vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NMOS driver, gated from the vlogic side so that its gate never swings to vdd
XMO4 no inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage for outb, from xb, matches the one above
XMO5 pob xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS cascode
XMO6 outb vss pob vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS cascode
XMO7 outb vlogic nob vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NMOS driver
XMO8 nob ind vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends level_shifter
