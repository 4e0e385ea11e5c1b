* Pair in Magic's RC-extracted form, pieces of each net named NET__PIECE
* ==============================================================================
*  rc_form.spice   Extracted pair with wire resistors
* ==============================================================================
.subckt pair inp inn fold_p fold_n tail vss
X0 fold_p__label2xt3 inp__label0xt1 tail__label4xt7 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X1 tail__label4xt8 inp__label0xt2 fold_p__label2xt3 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X2 fold_p__label2xt4 inp__label0xt5 tail__label4xt9 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X3 tail__label4xt9 inp__label0xt5 fold_p__label2xt4 tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X4 fold_n__label3xt1 inn__label1xt1 tail__label4xt10 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X5 tail__label4xt10 inn__label1xt2 fold_n__label3xt1 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X6 fold_n inn tail__label4xt11 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X7 tail__label4xt11 inn__label1xt3 fold_n__label3xt2 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X8 tail__label4xt7 tail__label4xt7 tail__label4xt7 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X9 tail__label4xt12 tail__label4xt12 tail__label4xt12 tail__label4xt6 sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
Rw0 inp inp__label0xn1 9.86421
Rw1 inp__label0xn1 inp__label0xt1 6.0005
Rw2 inp__label0xn1 inp__label0xt2 6.0005
Rw3 tail tail__label4xt6 1.25
Cw0 fold_n__label3xt1 fold_p__label2xt3 3.86681e-15
Cw1 fold_n tail__label4xt6 1.11311e-14
.ends pair
