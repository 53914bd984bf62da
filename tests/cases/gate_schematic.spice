.subckt pair d g s b
xm1_1 mid g s b sky130_fd_pr__nfet_01v8 l=0.2 w=10 nf=2
xm1_2 mid g s b sky130_fd_pr__nfet_01v8 l=0.2 w=10 nf=2
xm2_1 d bias mid b sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1
xmb_1 bias bias s b sky130_fd_pr__nfet_01v8 l=0.2 w=10 nf=2
.ends pair
