hold bench of stack_switch: written by belstack benches (belstack/benches.tcl); do not edit
xdut hv out vdd 0 fire stack_switch
vhv hv 0 pwl(0 {vhv} 0.0001981 {vhv} 0.0001991 0 0.0001996 0 0.0002006 {vhv})
vdd vdd 0 {vdd}
vfire fire 0 pwl(0 0 1e-06 0 1.001e-06 {vdd} 1.1e-06 {vdd} 1.101e-06 0 6.02e-05 0 6.0201e-05 {vdd} 0.0001102 {vdd} 0.000110201 0)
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
tran 1n 0.0002592 0 2e-08
let tend = time[length(time)-1]
let short = tend lt 0.0002591997408
* operating point with the trigger low
meas tran supply0 find v(hv) at=0
meas tran out0 find v(out) at=0
meas tran current0 find i(vhv) at=0
let held_v = out0
let leakage_ua = -current0*1e6
meas tran standby0 find i(vdd) at=0
let standby_ua = -standby0*1e6
meas tran level1 find v(xdut.d1) at=0
meas tran level2 find v(xdut.d2) at=0
meas tran level3 find v(xdut.d3) at=0
* releases: g1 through a tenth of vdd, falling
meas tran supplyvdd find v(vdd) at=0
let tenth = 0.1*supplyvdd
meas tran release1 when v(xdut.g1)=$&tenth fall=1
meas tran release2 when v(xdut.g1)=$&tenth fall=2
let armed1 = release1+5.86e-05
let armed2 = release2+5.86e-05
let open1 = release1+1e-09
let open2 = release2+1e-09
* stress over every instant with the trigger off
let vd1 = v(xdut.d1)
let vd2 = v(xdut.d2)-v(xdut.d1)
let vd3 = v(xdut.d3)-v(xdut.d2)
let vd4 = v(out)-v(xdut.d3)
let vds1 = abs(vd1)
let vgs1 = abs(v(xdut.g1)-0)
let vgd1 = abs(v(xdut.g1)-v(xdut.d1))
let device1 = vds1
let device1 = (device1+vgs1+abs(device1-(vgs1)))/2
let device1 = (device1+vgd1+abs(device1-(vgd1)))/2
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
meas tran stressa max stress from=0 to=1e-06
meas tran stressb max stress from=open1 to=6.02e-05
meas tran stressc max stress from=open2 to=0.0002592
let stress_v = stressa
let stress_v = (stress_v+stressb+abs(stress_v-(stressb)))/2
let stress_v = (stress_v+stressc+abs(stress_v-(stressc)))/2
* stress by phase: operating point, re-arm, supply fall and supply rise
meas tran stressrearm max stress from=open2 to=0.0001981
meas tran stressfall max stress from=0.000198099 to=0.0001996
meas tran stressrise max stress from=0.000199599 to=0.0002592
let stress_op_v = stressa
let stress_rearm_v = stressb
let stress_rearm_v = (stress_rearm_v+stressrearm+abs(stress_rearm_v-(stressrearm)))/2
let stress_fall_v = stressfall
let stress_rise_v = stressrise
* spread at the operating point, each armed instant and the end
let most = vd1
let least = vd1
let most = (most+vd2+abs(most-(vd2)))/2
let least = (least+vd2-abs(least-(vd2)))/2
let most = (most+vd3+abs(most-(vd3)))/2
let least = (least+vd3-abs(least-(vd3)))/2
let most = (most+vd4+abs(most-(vd4)))/2
let least = (least+vd4-abs(least-(vd4)))/2
let spread = most-least
meas tran spreadop find spread at=0
meas tran spread1 find spread at=armed1
meas tran spread2 find spread at=armed2
meas tran spreadend find spread at=0.00025918
let spread_v = spreadop
let spread_v = (spread_v+spread1+abs(spread_v-(spread1)))/2
let spread_v = (spread_v+spread2+abs(spread_v-(spread2)))/2
let spread_v = (spread_v+spreadend+abs(spread_v-(spreadend)))/2
let spread_op_v = spreadop
let spread_armed_v = spread1
let spread_armed_v = (spread_armed_v+spread2+abs(spread_armed_v-(spread2)))/2
let spread_armed_v = (spread_armed_v+spreadend+abs(spread_armed_v-(spreadend)))/2
* spread over the re-arm after the long on-time, printed only
meas tran spreadwindow max spread from=open2 to=armed2
let spread_window_v = spreadwindow
* load at the end of the long on-time and at the armed instants
meas tran outon find v(out) at=0.0001102
let on_v = outon
meas tran outarmed1 find v(out) at=armed1
meas tran outarmed2 find v(out) at=armed2
let armed_v = outarmed1
let armed_v = (armed_v+outarmed2-abs(armed_v-(outarmed2)))/2
* re-arm after the long on-time: last instant out is off its held level or a drain off its own
let late = abs(v(out)-out0) gt 0.01
let late = late + (abs(v(xdut.d1)-level1) gt 0.01*supply0)
let late = late + (abs(v(xdut.d2)-level2) gt 0.01*supply0)
let late = late + (abs(v(xdut.d3)-level3) gt 0.01*supply0)
let lateness = (late gt 0)*time
meas tran lastlate max lateness from=open2 to=0.0001981
meas tran lateend find late at=0.00019808
let rearm_us = (lastlate-release2)*1e6
let unsettled = lateend gt 0
let unmoved = lastlate le 0
* least on-state Vgs of the upper devices at the end of the long on-time
meas tran drive2 find v(xdut.g2) at=0.0001102
meas tran source2 find v(xdut.d1) at=0.0001102
meas tran drive3 find v(xdut.g3) at=0.0001102
meas tran source3 find v(xdut.d2) at=0.0001102
meas tran drive4 find v(xdut.g4) at=0.0001102
meas tran source4 find v(xdut.d3) at=0.0001102
let von_v = drive2-source2
let term = drive3-source3
let von_v = (von_v+term-abs(von_v-(term)))/2
let term = drive4-source4
let von_v = (von_v+term-abs(von_v-(term)))/2
let von2_v = drive2-source2
let von3_v = drive3-source3
let von4_v = drive4-source4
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
if short+wrong+outside_out+outside_d1+outside_d2+outside_d3+outside_g1+outside_g2+outside_g3+outside_g4 eq 0
  echo "held_v = $&held_v"
  echo "leakage_ua = $&leakage_ua"
  echo "stress_v = $&stress_v"
  echo "spread_v = $&spread_v"
  echo "on_v = $&on_v"
  echo "armed_v = $&armed_v"
  if unsettled > 0
    echo "error: rearm_us: out or a drain is still off its held level at the end of the re-arm window"
  else
    if unmoved > 0
      echo "error: rearm_us: neither out nor a drain left its held level after the long on-time"
    else
      echo "rearm_us = $&rearm_us"
    end
  end
  echo "von_v = $&von_v"
  echo "stress_op_v = $&stress_op_v"
  echo "stress_rearm_v = $&stress_rearm_v"
  echo "stress_fall_v = $&stress_fall_v"
  echo "stress_rise_v = $&stress_rise_v"
  echo "spread_op_v = $&spread_op_v"
  echo "spread_armed_v = $&spread_armed_v"
  echo "spread_window_v = $&spread_window_v"
  echo "von2_v = $&von2_v"
  echo "von3_v = $&von3_v"
  echo "von4_v = $&von4_v"
  echo "standby_ua = $&standby_ua"
end
.endc
.end
