* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3
* stack
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=23 mult=23
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=23 mult=23
xm3 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=23 mult=23
xm4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=23 mult=23
* gate capacitors
xcm2 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xcm3 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=2.0 w=3.61 nf=1 ad=1.047 as=1.047 pd=7.8 ps=7.8 m=1 mult=1
xcm4 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=2.0 w=6.73 nf=1 ad=1.952 as=1.952 pd=14.04 ps=14.04 m=9 mult=9
* clamps
xk2 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk3 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk4 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* settling resistors
xrs2 g2 d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs3 g3 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs4 g4 d3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
* balance capacitors
xcb1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=11.83 l=11.83
xcb2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=7.065 l=7.065
xcb3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=5.81 l=5.81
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
xct2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=12.775 l=12.775
xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=10.83 l=10.83
xct4 g4 g1 sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
* charge resistor
xrc hv out vss sky130_fd_pr__res_xhigh_po w=0.35 l=718.65
* driver
xdn1 drive1 fire vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.69 nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 m=1 mult=1
xdp1 drive1 fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1.38 nf=1 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 m=1 mult=1
xdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2.76 nf=1 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 m=1 mult=1
xdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=5.52 nf=1 ad=1.601 as=1.601 pd=11.62 ps=11.62 m=1 mult=1
xdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=5.52 nf=1 ad=1.601 as=1.601 pd=11.62 ps=11.62 m=2 mult=2
xdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=5.52 nf=1 ad=1.601 as=1.601 pd=11.62 ps=11.62 m=4 mult=4
xdn4 drive4 drive3 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.31 nf=1 ad=1.83 as=1.83 pd=13.2 ps=13.2 m=7 mult=7
xdp4 drive4 drive3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.795 nf=1 ad=1.971 as=1.971 pd=14.17 ps=14.17 m=13 mult=13
xdn5 drive5 drive4 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.795 nf=1 ad=1.971 as=1.971 pd=14.17 ps=14.17 m=26 mult=26
xdp5 drive5 drive4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.93 nf=1 ad=2.01 as=2.01 pd=14.44 ps=14.44 m=51 mult=51
xdn6 g1 drive5 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=101 mult=101
xdp6 g1 drive5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=202 mult=202
.ends stack_switch
