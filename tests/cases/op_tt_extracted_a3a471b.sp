operating point at tt of stack_switch at a3a471b with stack_core as signoff extract wrote it then (X28 the kit pd2nw supply diode with its own rs_int), under the hold bench head; PDK_ROOT stands for the kit's folder
* corner tt: tt, 1.80 V, 27 C, res typical, cap typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.80
.param cload=1e-12
.param vhv=5.0
* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
* stack_core, extracted by Magic
.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3
X0 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X1 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X2 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X3 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=0.638 pd=4.98 as=42.6978 ps=275.17999 w=2.2 l=2
X4 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X5 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X6 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X7 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X8 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X9 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=56.2698 ps=372.26001 w=6.4 l=2
X10 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X11 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X12 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X13 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X14 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X15 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X16 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X17 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=0 ps=0 w=6.4 l=2
X18 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X19 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X20 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X21 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X22 d2 vss sky130_fd_pr__cap_mim_m3_1 l=6.6 w=6.6
X23 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X24 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X25 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X26 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X27 d3 vss sky130_fd_pr__cap_mim_m3_1 l=5.24 w=5.24
X28 out hv sky130_fd_pr__diode_pd2nw_05v5 perim=16 area=16
X29 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X30 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X31 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X32 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=41.6654 ps=268.06 w=0.42 l=2
X33 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X34 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X35 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=0 ps=0 w=6.4 l=2
X36 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X37 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X38 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X39 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X40 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X41 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=0 ps=0 w=6.4 l=2
X42 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X43 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X44 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X45 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X46 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X47 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X48 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X49 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X50 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=0 ps=0 w=6.4 l=2
X51 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X52 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X53 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X54 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X55 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X56 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X57 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X58 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X59 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X60 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X61 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X62 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X63 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X64 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.69 as=0 ps=0 w=6.4 l=2
X65 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X66 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X67 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X68 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X69 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X70 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X71 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X72 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X73 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X74 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X75 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X76 g2 d1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98607k
X77 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X78 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X79 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X80 g3 d2 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98607k
X81 g4 d3 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98607k
X82 d1 vss sky130_fd_pr__cap_mim_m3_1 l=11.04 w=11.04
X83 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X84 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X85 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.856 pd=13.38 as=0 ps=0 w=6.4 l=2
X86 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
Cw0 d1 d2 2.40937e-14
Cw1 d1 d3 3.7384e-16
Cw2 d1 g1 3.31719e-15
Cw3 d1 g2 9.89626e-15
Cw4 d1 g3 9.45e-18
Cw5 d1 hv 2.80914e-14
Cw6 d1 vss 4.95171e-14
Cw7 d2 d3 2.77234e-14
Cw8 d2 g2 4.09099e-15
Cw9 d2 g3 1.01459e-14
Cw10 d2 g4 1.826e-17
Cw11 d2 hv 2.76089e-14
Cw12 d2 vss 2.31652e-14
Cw13 d3 g2 2.7996e-16
Cw14 d3 g3 4.07815e-15
Cw15 d3 g4 2.04432e-14
Cw16 d3 hv 4.70704e-14
Cw17 d3 out 2.20064e-14
Cw18 d3 vss 2.37918e-14
Cw19 g1 g2 8.37e-18
Cw20 g1 hv 3.3669e-16
Cw21 g1 vss 7.26982e-15
Cw22 g2 g3 4.92142e-15
Cw23 g2 g4 2.6594e-16
Cw24 g2 hv 1.82044e-15
Cw25 g2 vss 6.49537e-15
Cw26 g3 g4 8.05625e-15
Cw27 g3 hv 1.45293e-15
Cw28 g3 vss 6.50386e-15
Cw29 g4 hv 8.4611e-16
Cw30 g4 out 3.41159e-15
Cw31 g4 vss 1.26384e-14
Cw32 hv out 2.64958e-15
Cw33 hv vss 2.8614e-13
Cw34 out vss 6.0392e-16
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
xdut hv out vdd 0 fire stack_switch
vhv hv 0 pwl(0 {vhv} 0.00017685 {vhv} 0.00017785 0 0.00017835 0 0.00017935 {vhv})
vdd vdd 0 {vdd}
vfire fire 0 pwl(0 0 1e-06 0 1.001e-06 {vdd} 1.1e-06 {vdd} 1.101e-06 0 5.17e-05 0 5.1701e-05 {vdd} 0.0001017 {vdd} 0.000101701 0)
cload out 0 {cload}
.option method=gear
* p-well junctions, which the schematic and the extracted netlist leave out
dpw1 0 hv pw2dn_junction area=132.192 pj=46.06
dpw2 xdut.d1 hv pw2dn_junction area=193.446 pj=57.32
dpw3 xdut.d2 hv pw2dn_junction area=193.446 pj=57.32
dpw4 xdut.d3 hv pw2dn_junction area=342.938 pj=84.8
.nodeset v(xdut.d1)=1.25 v(xdut.g2)=1.25 v(xdut.d2)=2.5 v(xdut.g3)=2.5 v(xdut.d3)=3.75 v(xdut.g4)=3.75 v(out)=5
.model pw2dn_junction d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.control
op
print v(out)
.endc
.end
