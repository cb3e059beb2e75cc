* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3
* stack
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=17 mult=17
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=17 mult=17
xm3 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=17 mult=17
xm4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=17 mult=17
* gate capacitors
xcm2 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xcm3 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=2.0 w=2.195 nf=1 ad=0.6365 as=0.6365 pd=4.97 ps=4.97 m=1 mult=1
xcm4 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=2.0 w=6.395 nf=1 ad=1.855 as=1.855 pd=13.37 ps=13.37 m=7 mult=7
* clamps
xk2 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk3 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk4 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* settling resistors
xrs2 g2 d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs3 g3 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs4 g4 d3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
* balance capacitors
xcb1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=11.035 l=11.035
xcb2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xcb3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24
* supply diode: emitter-base junctions of vertical pnp units, collector on the substrate
xds vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40 m=3 mult=3
.ends stack_core
.subckt stack_switch hv out vdd vss fire
xcore hv out vss g1 g2 g3 g4 d1 d2 d3 stack_core
* gate divider
xrd4 hv g4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd3 g4 g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd2 g3 g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd1 g2 g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
* turn-on capacitors
xct2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=11.21 l=11.21
xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=9.365 l=9.365
xct4 g4 g1 sky130_fd_pr__cap_mim_m3_1 w=13.925 l=13.925
* charge resistor
xrc hv out vss sky130_fd_pr__res_xhigh_po w=0.35 l=694.33
* driver
xdn1 drive1 fire vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.715 nf=1 ad=1.947 as=1.947 pd=14.01 ps=14.01 m=1 mult=1
xdp1 drive1 fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.715 nf=1 ad=1.947 as=1.947 pd=14.01 ps=14.01 m=2 mult=2
xdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.715 nf=1 ad=1.947 as=1.947 pd=14.01 ps=14.01 m=4 mult=4
xdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.715 nf=1 ad=1.947 as=1.947 pd=14.01 ps=14.01 m=8 mult=8
xdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.715 nf=1 ad=1.947 as=1.947 pd=14.01 ps=14.01 m=16 mult=16
xdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.93 nf=1 ad=2.01 as=2.01 pd=14.44 ps=14.44 m=31 mult=31
xdn4 g1 drive3 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.93 nf=1 ad=2.01 as=2.01 pd=14.44 ps=14.44 m=62 mult=62
xdp4 g1 drive3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.99 nf=1 ad=2.027 as=2.027 pd=14.56 ps=14.56 m=123 mult=123
.ends stack_switch
