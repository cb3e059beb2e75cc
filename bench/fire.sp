fire bench of stack_switch: written by belstack benches (belstack/benches.tcl); do not edit
xdut hv out vdd 0 fire stack_switch
vhv hv 0 {vhv}
vdd vdd 0 {vdd}
vfire fire 0 pwl(0 0 1e-09 0 1.05e-09 {vdd})
cload out 0 {cload}
.option method=gear
* p-well junctions, which the schematic and the extracted netlist leave out
dpw1 0 hv pw2dn_junction_bottom area=163.526 pj=51.82
dsw1 0 hv pw2dn_junction_sidewall area=163.526 pj=51.82
dpw2 xdut.d1 hv pw2dn_junction_bottom area=224.781 pj=63.08
dsw2 xdut.d1 hv pw2dn_junction_sidewall area=224.781 pj=63.08
dpw3 xdut.d2 hv pw2dn_junction_bottom area=224.781 pj=63.08
dsw3 xdut.d2 hv pw2dn_junction_sidewall area=224.781 pj=63.08
dpw4 xdut.d3 hv pw2dn_junction_bottom area=424.102 pj=99.72
dsw4 xdut.d3 hv pw2dn_junction_sidewall area=424.102 pj=99.72
.nodeset v(xdut.d1)=1.25 v(xdut.g2)=1.25 v(xdut.d2)=2.5 v(xdut.g3)=2.5 v(xdut.d3)=3.75 v(xdut.g4)=3.75 v(out)=5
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
tran 2.47528e-11 2.41e-07 0 2.47528e-11
let tend = time[length(time)-1]
let short = tend lt 2.40999759e-07
meas tran supply0 find v(hv) at=0
meas tran supplyvdd find v(vdd) at=0
let high = 0.9*supply0
let low = 0.1*supply0
let half = 0.5*supply0
let trigger = 0.5*supplyvdd
meas tran falling90 when v(out)=$&high fall=1
meas tran falling10 when v(out)=$&low fall=1
meas tran fired when v(fire)=$&trigger rise=1
meas tran crossed when v(out)=$&half fall=1
let fall_ps = (falling10-falling90)*1e12
let delay_ps = (crossed-fired)*1e12
* Vds of every device, Vgs and Vgd of the upper ones, from the trigger edge to the stop
let vd1 = v(xdut.d1)
let vd2 = v(xdut.d2)-v(xdut.d1)
let vd3 = v(xdut.d3)-v(xdut.d2)
let vd4 = v(out)-v(xdut.d3)
let vds1 = abs(vd1)
let device1 = vds1
let vds2 = abs(vd2)
let vgs2 = abs(v(xdut.g2)-v(xdut.d1))
let vgd2 = abs(v(xdut.g2)-v(xdut.d2))
let device2 = vds2
let device2 = (device2+vgs2+abs(device2-(vgs2)))/2
let device2 = (device2+vgd2+abs(device2-(vgd2)))/2
let vds3 = abs(vd3)
let vgs3 = abs(v(xdut.g3)-v(xdut.d2))
let vgd3 = abs(v(xdut.g3)-v(xdut.d3))
let device3 = vds3
let device3 = (device3+vgs3+abs(device3-(vgs3)))/2
let device3 = (device3+vgd3+abs(device3-(vgd3)))/2
let vds4 = abs(vd4)
let vgs4 = abs(v(xdut.g4)-v(xdut.d3))
let vgd4 = abs(v(xdut.g4)-v(out))
let device4 = vds4
let device4 = (device4+vgs4+abs(device4-(vgs4)))/2
let device4 = (device4+vgd4+abs(device4-(vgd4)))/2
let stress = device1
let stress = (stress+device2+abs(stress-(device2)))/2
let stress = (stress+device3+abs(stress-(device3)))/2
let stress = (stress+device4+abs(stress-(device4)))/2
meas tran stressfire max stress from=1e-09 to=2.41e-07
let stress_v = stressfire
* each term, and the time each device spends above the rating
meas tran mostvds1 max vds1 from=1e-09 to=2.41e-07
let vds1_v = mostvds1
meas tran mostvds2 max vds2 from=1e-09 to=2.41e-07
let vds2_v = mostvds2
meas tran mostvds3 max vds3 from=1e-09 to=2.41e-07
let vds3_v = mostvds3
meas tran mostvds4 max vds4 from=1e-09 to=2.41e-07
let vds4_v = mostvds4
meas tran mostvgs2 max vgs2 from=1e-09 to=2.41e-07
let vgs2_v = mostvgs2
meas tran mostvgs3 max vgs3 from=1e-09 to=2.41e-07
let vgs3_v = mostvgs3
meas tran mostvgs4 max vgs4 from=1e-09 to=2.41e-07
let vgs4_v = mostvgs4
meas tran mostvgd2 max vgd2 from=1e-09 to=2.41e-07
let vgd2_v = mostvgd2
meas tran mostvgd3 max vgd3 from=1e-09 to=2.41e-07
let vgd3_v = mostvgd3
meas tran mostvgd4 max vgd4 from=1e-09 to=2.41e-07
let vgd4_v = mostvgd4
let rating = 1.8
let above1 = device1 gt rating
meas tran spent1 integ above1 from=1e-09 to=2.41e-07
let over1_ns = spent1*1e9
let above2 = device2 gt rating
meas tran spent2 integ above2 from=1e-09 to=2.41e-07
let over2_ns = spent2*1e9
let above3 = device3 gt rating
meas tran spent3 integ above3 from=1e-09 to=2.41e-07
let over3_ns = spent3*1e9
let above4 = device4 gt rating
meas tran spent4 integ above4 from=1e-09 to=2.41e-07
let over4_ns = spent4*1e9
* every counted term back under the rating at the stop
let unrecovered = stress[length(stress)-1] gt rating
* least g1 while out falls from 90 to 10 percent of hv
let collapse = falling90+1e-12
meas tran least min v(xdut.g1) from=collapse to=falling10
let g1_least_v = least
meas tran checkhv find v(hv) at=0
let wrong = 0
meas tran check1 find v(xdut.d1) at=0
let wrong = wrong + (check1 gt checkhv*0.375)
meas tran check2 find v(xdut.d2) at=0
let wrong = wrong + (check2 gt checkhv*0.625)
meas tran check3 find v(xdut.d3) at=0
let wrong = wrong + (check3 gt checkhv*0.875)
let railtop = v(hv)[0]+1
let railbottom = -1
let outside_out = (v(out)[0] gt railtop) + (v(out)[0] lt railbottom)
let outside_d1 = (v(xdut.d1)[0] gt railtop) + (v(xdut.d1)[0] lt railbottom)
let outside_d2 = (v(xdut.d2)[0] gt railtop) + (v(xdut.d2)[0] lt railbottom)
let outside_d3 = (v(xdut.d3)[0] gt railtop) + (v(xdut.d3)[0] lt railbottom)
let outside_g1 = (v(xdut.g1)[0] gt railtop) + (v(xdut.g1)[0] lt railbottom)
let outside_g2 = (v(xdut.g2)[0] gt railtop) + (v(xdut.g2)[0] lt railbottom)
let outside_g3 = (v(xdut.g3)[0] gt railtop) + (v(xdut.g3)[0] lt railbottom)
let outside_g4 = (v(xdut.g4)[0] gt railtop) + (v(xdut.g4)[0] lt railbottom)
if short > 0
  echo "error: the transient stopped before its end"
end
if wrong > 0
  echo "error: an inner node of the block is missing or off its tap at the operating point"
end
if unrecovered > 0
  echo "error: a gate has not recovered by the end of the run"
end
if outside_out > 0
  echo "error: node out is outside the supplies by more than 1 V at the operating point"
end
if outside_d1 > 0
  echo "error: node xdut.d1 is outside the supplies by more than 1 V at the operating point"
end
if outside_d2 > 0
  echo "error: node xdut.d2 is outside the supplies by more than 1 V at the operating point"
end
if outside_d3 > 0
  echo "error: node xdut.d3 is outside the supplies by more than 1 V at the operating point"
end
if outside_g1 > 0
  echo "error: node xdut.g1 is outside the supplies by more than 1 V at the operating point"
end
if outside_g2 > 0
  echo "error: node xdut.g2 is outside the supplies by more than 1 V at the operating point"
end
if outside_g3 > 0
  echo "error: node xdut.g3 is outside the supplies by more than 1 V at the operating point"
end
if outside_g4 > 0
  echo "error: node xdut.g4 is outside the supplies by more than 1 V at the operating point"
end
if short+wrong+unrecovered+outside_out+outside_d1+outside_d2+outside_d3+outside_g1+outside_g2+outside_g3+outside_g4 eq 0
  echo "fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "stress_v = $&stress_v"
  echo "vds1_v = $&vds1_v"
  echo "vds2_v = $&vds2_v"
  echo "vds3_v = $&vds3_v"
  echo "vds4_v = $&vds4_v"
  echo "vgs2_v = $&vgs2_v"
  echo "vgs3_v = $&vgs3_v"
  echo "vgs4_v = $&vgs4_v"
  echo "vgd2_v = $&vgd2_v"
  echo "vgd3_v = $&vgd3_v"
  echo "vgd4_v = $&vgd4_v"
  echo "over1_ns = $&over1_ns"
  echo "over2_ns = $&over2_ns"
  echo "over3_ns = $&over3_ns"
  echo "over4_ns = $&over4_ns"
  echo "g1_least_v = $&g1_least_v"
end
.endc
.end
