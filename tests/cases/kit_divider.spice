vsupply supply 0 1.8
xtop supply middle 0 sky130_fd_pr__res_high_po w=0.35 l=17.88
xbottom middle 0 0 sky130_fd_pr__res_high_po w=0.35 l=17.88
vdrain drain 0 1.8
xdevice drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
