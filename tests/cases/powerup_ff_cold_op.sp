operating point of stack_switch at ff_cold with hv at 0 V, cut from the power-up ramp deck that belstack study powerup wrote on the core of 23 fingers that signoff extracted with capacitance only at 3d636e1; PDK_ROOT stands for the kit's folder
* corner ff_cold: ff, 1.98 V, -40 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1
.temp -40
.param vdd=1.98
.param cload=1e-12
.param vhv=5.0
* stack_switch: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit
.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3
X0 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X1 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X2 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X3 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=74.7988 ps=493.57999 w=6.73 l=2
X4 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X5 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X6 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X7 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X8 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X9 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X10 g4 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X11 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X12 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X13 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X14 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X15 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X16 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X17 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X18 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X19 g3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X20 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X21 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X22 d3 vss sky130_fd_pr__cap_mim_m3_1 l=5.81 w=5.81
X23 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X24 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X25 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X26 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X27 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X28 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X29 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X30 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X31 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X32 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X33 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X34 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X35 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X36 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X37 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X38 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X39 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X40 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X41 g3 d2 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98738k
X42 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X43 g4 d3 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98738k
X44 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X45 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X46 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X47 g2 d1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.98738k
X48 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X49 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X50 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X51 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X52 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X53 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X54 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X55 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X56 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X57 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X58 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X59 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X60 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X61 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X62 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X63 vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40
X64 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X65 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X66 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X67 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.9517 pd=14.04 as=0 ps=0 w=6.73 l=2
X68 g2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X69 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X70 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X71 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X72 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X73 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X74 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X75 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
X76 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X77 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X78 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X79 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X80 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X81 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X82 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X83 d2 g3 d3 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X84 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X85 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X86 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X87 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=2.17 ps=14.62 w=7 l=0.15
X88 vss g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X89 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X90 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X91 d1 vss sky130_fd_pr__cap_mim_m3_1 l=11.83 w=11.83
X92 vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40
X93 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X94 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X95 d3 g4 out d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X96 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X97 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X98 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X99 d1 g2 d1 d1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=55.5254 ps=356.01999 w=0.42 l=2
X100 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X101 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X102 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X103 d2 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.0469 pd=7.8 as=57.3756 ps=368.78 w=3.61 l=2
X104 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X105 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X106 d1 g2 d2 d1 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X107 out g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X108 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X109 d2 vss sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
X110 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X111 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X112 vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40
X113 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X114 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 ad=0.97585 pd=7.02 as=0 ps=0 w=6.73 l=2
Cw0 d1 d2 3.76624e-14
Cw1 d1 d3 3.7303e-16
Cw2 d1 g1 4.99228e-15
Cw3 d1 g2 1.2652e-14
Cw4 d1 g3 1.318e-17
Cw5 d1 hv 3.29382e-14
Cw6 d1 vss 6.65015e-14
Cw7 d2 d3 4.16273e-14
Cw8 d2 g2 6.02873e-15
Cw9 d2 g3 1.31049e-14
Cw10 d2 g4 2.291e-17
Cw11 d2 hv 3.23981e-14
Cw12 d2 vss 2.56344e-14
Cw13 d3 g2 4.0629e-16
Cw14 d3 g3 6.00847e-15
Cw15 d3 g4 2.70065e-14
Cw16 d3 hv 5.86018e-14
Cw17 d3 out 3.57745e-14
Cw18 d3 vss 2.52499e-14
Cw19 g1 g2 1.127e-17
Cw20 g1 hv 3.5367e-16
Cw21 g1 vss 9.9968e-15
Cw22 g2 g3 5.16996e-15
Cw23 g2 g4 3.4449e-16
Cw24 g2 hv 2.02124e-15
Cw25 g2 vss 6.31479e-15
Cw26 g3 g4 8.67803e-15
Cw27 g3 hv 1.71806e-15
Cw28 g3 vss 6.55301e-15
Cw29 g4 hv 8.5857e-16
Cw30 g4 out 5.44238e-15
Cw31 g4 vss 1.33154e-14
Cw32 hv out 7.75784e-15
Cw33 hv vss 3.2241e-13
Cw34 out vss 3.06947e-15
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
xdut hv out vdd 0 fire stack_switch
vhv hv 0 pwl(0 0 1e-05 {vhv})
vdd vdd 0 {vdd}
vfire fire 0 0
cload out 0 {cload}
.option method=gear
dpw1 0 hv pw2dn_junction_bottom area=163.526 pj=51.82
dsw1 0 hv pw2dn_junction_sidewall area=163.526 pj=51.82
dpw2 xdut.d1 hv pw2dn_junction_bottom area=224.781 pj=63.08
dsw2 xdut.d1 hv pw2dn_junction_sidewall area=224.781 pj=63.08
dpw3 xdut.d2 hv pw2dn_junction_bottom area=224.781 pj=63.08
dsw3 xdut.d2 hv pw2dn_junction_sidewall area=224.781 pj=63.08
dpw4 xdut.d3 hv pw2dn_junction_bottom area=424.102 pj=99.72
dsw4 xdut.d3 hv pw2dn_junction_sidewall area=424.102 pj=99.72
.model pw2dn_junction_bottom d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = 0
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 0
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
.model pw2dn_junction_sidewall d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = 0
+ mj = 0.23357
+ pb = 0.5348
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.001675
+ tphp = 0.001675
+ js = 0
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
print v(hv) v(out) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) i(vhv)
print v(xdut.xrd4.t1) v(xdut.xrd4.t2) @b.xdut.xrd4.brbody[i]
.endc
.end
