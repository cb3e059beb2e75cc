fire bench of stack_switch: written by belstack benches (belstack/benches.tcl); do not edit
xdut hv out vdd 0 fire stack_switch
vhv hv 0 {vhv}
vdd vdd 0 {vdd}
vfire fire 0 pwl(0 0 1e-09 0 1.05e-09 {vdd})
cload out 0 {cload}
* p-well junctions, which the schematic and the extracted netlist leave out
dpw1 0 hv pw2dn_junction area=112.894 pj=42.82
dpw2 xdut.d1 hv pw2dn_junction area=112.894 pj=42.82
dpw3 xdut.d2 hv pw2dn_junction area=112.894 pj=42.82
dpw4 xdut.d3 hv pw2dn_junction area=112.894 pj=42.82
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
tran 4.88763e-12 5.44382e-09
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
* Vds and Vgd of every device, Vgs of the upper ones, over the discharge edge
let vd1 = v(xdut.d1)
let vd2 = v(xdut.d2)-v(xdut.d1)
let vd3 = v(xdut.d3)-v(xdut.d2)
let vd4 = v(out)-v(xdut.d3)
let stress = abs(vd1)
let term = abs(vd2)
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(vd3)
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(vd4)
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g1)-v(xdut.d1))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g2)-v(xdut.d2))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g2)-v(xdut.d1))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g3)-v(xdut.d3))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g3)-v(xdut.d2))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g4)-v(out))
let stress = (stress+term+abs(stress-(term)))/2
let term = abs(v(xdut.g4)-v(xdut.d3))
let stress = (stress+term+abs(stress-(term)))/2
meas tran stressfire max stress from=fired to=5.44382e-09
let stress_v = stressfire
meas tran checkhv find v(hv) at=0
let wrong = 0
meas tran check1 find v(xdut.d1) at=0
let wrong = wrong + (check1 gt checkhv*0.375)
meas tran check2 find v(xdut.d2) at=0
let wrong = wrong + (check2 gt checkhv*0.625)
meas tran check3 find v(xdut.d3) at=0
let wrong = wrong + (check3 gt checkhv*0.875)
if wrong > 0
  echo "error: an inner node of the block is missing or off its tap at the operating point"
else
  echo "fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "stress_v = $&stress_v"
end
.endc
.end
