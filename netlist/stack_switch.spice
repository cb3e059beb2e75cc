* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3
* stack
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=18 mult=18
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=18 mult=18
xm3 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=18 mult=18
xm4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=18 mult=18
* gate capacitors
xcm2 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xcm3 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=2.0 w=2.57 nf=1 ad=0.7453 as=0.7453 pd=5.72 ps=5.72 m=1 mult=1
xcm4 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=2.0 w=6.77 nf=1 ad=1.963 as=1.963 pd=14.12 ps=14.12 m=7 mult=7
* clamps
xk2 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk3 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk4 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* settling resistors
xrs2 g2 d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs3 g3 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs4 g4 d3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
* balance capacitors
xcb1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=12.14 l=12.14
xcb2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=7.235 l=7.235
xcb3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=5.555 l=5.555
* supply diode
xds out hv sky130_fd_pr__diode_pd2nw_05v5 area=16.0 perim=16.0 rs_int=0
.ends stack_core
.subckt stack_switch hv out vdd vss fire
xcore hv out vss g1 g2 g3 g4 d1 d2 d3 stack_core
* gate divider
xrd4 hv g4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd3 g4 g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd2 g3 g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd1 g2 g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
* turn-on capacitors
xct2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xct4 g4 g1 sky130_fd_pr__cap_mim_m3_1 w=14.19 l=14.19
* charge resistor
xrc hv out vss sky130_fd_pr__res_xhigh_po w=0.35 l=721.24
* driver
xdn1 drive1 fire vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.485 nf=1 ad=0.1406 as=0.1406 pd=1.55 ps=1.55 m=1 mult=1
xdp1 drive1 fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=0.97 nf=1 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 m=1 mult=1
xdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1.94 nf=1 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 m=1 mult=1
xdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=3.875 nf=1 ad=1.124 as=1.124 pd=8.33 ps=8.33 m=1 mult=1
xdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=3.875 nf=1 ad=1.124 as=1.124 pd=8.33 ps=8.33 m=2 mult=2
xdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=5.165 nf=1 ad=1.498 as=1.498 pd=10.91 ps=10.91 m=3 mult=3
xdn4 drive4 drive3 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.195 nf=1 ad=1.797 as=1.797 pd=12.97 ps=12.97 m=5 mult=5
xdp4 drive4 drive3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.885 nf=1 ad=1.997 as=1.997 pd=14.35 ps=14.35 m=9 mult=9
xdn5 drive5 drive4 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.885 nf=1 ad=1.997 as=1.997 pd=14.35 ps=14.35 m=18 mult=18
xdp5 drive5 drive4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.885 nf=1 ad=1.997 as=1.997 pd=14.35 ps=14.35 m=36 mult=36
xdn6 g1 drive5 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.98 nf=1 ad=2.024 as=2.024 pd=14.54 ps=14.54 m=71 mult=71
xdp6 g1 drive5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.98 nf=1 ad=2.024 as=2.024 pd=14.54 ps=14.54 m=142 mult=142
.ends stack_switch
