* StrongARM latch with NAND SR latch, clk low resets, clk high evaluates
.subckt strongarm inp inn clk q qb vdd vss

* clocked tail
* 2 um sets about 200 uA of evaluation current, enough for a few ns regeneration
XM1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* L = 0.35 um lowers the lvt threshold to about 0.56 V at ss_cold, below the preamp output CM
XM2 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches XM2
XM3 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled NMOS
* small, so the regenerative nodes stay light
XM4 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches XM4
XM5 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled PMOS
* same width as the NMOS, the PMOS only restores the winning side
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches XM6
XM7 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* minimum width recharges 10 fF nodes well inside the 83 ns reset half
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset of on
XM9 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset of dp, so no charge from the last decision stays on the pair
XM10 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset of dn
XM11 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch, q = nand(op, qb) and qb = nand(on, q)
* op falls when inp wins, so it sets q. Both latch nodes sit high in reset, which holds q.
* NAND pull-down stacks
* The latch nodes drive the lower devices, whose sources sit on vss. Their gate
* load is then the same for either stored state, which keeps the old decision
* out of the next one.
* 0.84 um per series device keeps the stack near a 0.42 um single NMOS
XM12 q qb sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lower device of the q stack
XM13 sq op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from op
* NMOS width, because each pull-up acts alone against two NMOS in series
XM14 q op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from qb
XM15 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* qb stack, matches XM12
XM16 qb q sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lower device of the qb stack
XM17 sqb on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from on
XM18 qb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from q
XM19 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends strongarm
