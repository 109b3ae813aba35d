* Test cells for benches/mmsplit.py: one lvt nfet in each block's subcircuit (bias's through a child
* subcircuit), so that a run shows which devices draw their mismatch.
.subckt unit d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bias d g s
X1 d g s unit
.ends
.subckt v2i d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt polysyn d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt expcore d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt gmtx d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt gaincell d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
