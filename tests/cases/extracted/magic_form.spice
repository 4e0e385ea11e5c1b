* Pair in Magic's extracted form, fingers in both orientations
* ==============================================================================
*  magic_form.spice   Extracted pair, fingers in both orientations
* ==============================================================================
.subckt pair inp inn fold_p fold_n tail vss
X0 fold_p inp tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X1 tail inp fold_p tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X2 fold_p inp tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X3 tail inp fold_p tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X4 fold_n inn tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X5 tail inn fold_n tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X6 fold_n inn tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X7 tail inn fold_n tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X8 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
X9 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1.25 pd=5.5 as=1.25 ps=5.5 w=5 l=0.15
Cw0 fold_n fold_p 3.86681e-15
Cw1 fold_n tail 1.11311e-14
.ends pair
