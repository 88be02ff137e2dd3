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

* latch node buffers
* The first inverter gives op and on the same gate load for either stored state,
* so the old decision leaves no offset in the next one. Minimum size, as its load is
* one inverter.
XM12 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS at twice the NMOS width for a mid-rail threshold
XM13 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* second inverter, drives one NAND
XM14 sb opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS of the second inverter
XM15 sb opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* on side, matches XM12
XM16 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches XM13
XM17 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches XM14
XM18 rb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches XM15
XM19 rb onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch, q = nand(sb, qb) and qb = nand(rb, q)
* sb follows op, which falls when inp wins, so it sets q. Both sit high in reset, which holds q.
* 0.84 um per series device keeps the stack near a 0.42 um single NMOS
XM20 q qb sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lower device of the q stack, set input
XM21 sq sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* mid-node tie
* A repeated decision turns the lower device off under a floating mid node, and its
* channel charge pulls that node under vss, so the upper device sees more than 2 V
* at ff_hot. This PMOS ties the mid node to q while sb is low. Minimum size.
XM22 sq sb q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up from sb
* NMOS width, because each pull-up acts alone against two NMOS in series
XM23 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from qb
XM24 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* qb stack, matches XM20
XM25 qb q sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lower device of the qb stack, reset input
XM26 sqb rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* mid-node tie, matches XM22
XM27 sqb rb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up from rb
XM28 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up from q
XM29 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends strongarm
