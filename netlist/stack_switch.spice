* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
.subckt stack_switch hv out vdd vss fire
* stack
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15
xm3 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15
xm4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15
* gate divider
xrd4 hv g4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd3 g4 g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd2 g3 g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd1 g2 g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
* turn-on capacitors
xct2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=16.465 l=16.465
xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=16.465 l=16.465
xct4 g4 g1 sky130_fd_pr__cap_mim_m3_1 w=16.465 l=16.465
* clamps
xk2 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xk3 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xk4 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* settling resistors
xrs2 g2 d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs3 g3 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs4 g4 d3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
* balance capacitors
xcb1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=8.685 l=8.685
xcb2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=5.19 l=5.19
xcb3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=3.095 l=3.095
* charge resistor and supply diode
xrc hv out vss sky130_fd_pr__res_xhigh_po w=0.35 l=893.745
xds out hv sky130_fd_pr__diode_pd2nw_05v5 area=16.0 perim=16.0 rs_int=0
* driver
xdn1 drive1 fire vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.8 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 m=1
xdp1 drive1 fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.8 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 m=2
xdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.8 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 m=4
xdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6.625 nf=1 ad=1.921 as=1.921 pd=13.83 ps=13.83 m=7
xdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.625 nf=1 ad=1.921 as=1.921 pd=13.83 ps=13.83 m=14
xdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6.875 nf=1 ad=1.994 as=1.994 pd=14.33 ps=14.33 m=27
xdn4 g1 drive3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=53
xdp4 g1 drive3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=106
.ends stack_switch
