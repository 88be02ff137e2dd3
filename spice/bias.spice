* Preamp tail bias, poly resistor reference into a diode-connected NMOS
.subckt bias vbn vdd vss

* reference resistor, about 88 kohm in four segments
* 21 um segments of 0.35 um high_po set about 12.5 uA at tt
XR1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 l=21
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=21
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=21
XR4 r3 vbn vss sky130_fd_pr__res_high_po_0p35 l=21

* mirror diode
* same unit as the preamp tail, L = 1 um for output resistance, W for about 0.1 V overdrive
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias
