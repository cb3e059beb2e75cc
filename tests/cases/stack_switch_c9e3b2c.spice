* stack_switch as belstack netlist wrote it at commit c9e3b2c (15 fingers, the p-wells estimated), kept for review-supply-diode
.subckt stack_switch hv out vdd vss fire
* stack
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15 mult=15
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15 mult=15
xm3 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15 mult=15
xm4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=15 mult=15
* gate divider
xrd4 hv g4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd3 g4 g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd2 g3 g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
xrd1 g2 g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=371.54
* turn-on capacitors
xct2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=10.435 l=10.435
xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77
xct4 g4 g1 sky130_fd_pr__cap_mim_m3_1 w=12.95 l=12.95
* gate capacitors
xcm2 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=2.0 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xcm3 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=2.0 w=2.145 nf=1 ad=0.622 as=0.622 pd=4.87 ps=4.87 m=1 mult=1
xcm4 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=2.0 w=6.585 nf=1 ad=1.91 as=1.91 pd=13.75 ps=13.75 m=6 mult=6
* clamps
xk2 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk3 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xk4 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* settling resistors
xrs2 g2 d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs3 g3 d2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
xrs4 g4 d3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2972.12
* balance capacitors
xcb1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=8.685 l=8.685
xcb2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=5.19 l=5.19
xcb3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=3.095 l=3.095
* charge resistor and supply diode
xrc hv out vss sky130_fd_pr__res_xhigh_po w=0.35 l=610.12
xds out hv sky130_fd_pr__diode_pd2nw_05v5 area=16.0 perim=16.0 rs_int=0
* driver
xdn1 drive1 fire vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.39 nf=1 ad=1.853 as=1.853 pd=13.36 ps=13.36 m=1 mult=1
xdp1 drive1 fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.39 nf=1 ad=1.853 as=1.853 pd=13.36 ps=13.36 m=2 mult=2
xdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.39 nf=1 ad=1.853 as=1.853 pd=13.36 ps=13.36 m=4 mult=4
xdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.39 nf=1 ad=1.853 as=1.853 pd=13.36 ps=13.36 m=8 mult=8
xdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.815 nf=1 ad=1.976 as=1.976 pd=14.21 ps=14.21 m=15 mult=15
xdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.815 nf=1 ad=1.976 as=1.976 pd=14.21 ps=14.21 m=30 mult=30
xdn4 g1 drive3 vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=6.93 nf=1 ad=2.01 as=2.01 pd=14.44 ps=14.44 m=59 mult=59
xdp4 g1 drive3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=6.99 nf=1 ad=2.027 as=2.027 pd=14.56 ps=14.56 m=117 mult=117
.ends stack_switch
