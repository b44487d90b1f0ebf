* rp_dline: each ring node's capacitance at code 0. The ring nodes are held at 0.75 V and vr at
* 1.57 V (the ring's own operating point at tt), one node at a time driven with 1 V ac and the
* others ac-grounded, so the current is the node's capacitance to everything else (no Miller).
* dline.spice is the schematic's netlist or the extracted line (make dline-cap).
.include corner.spice
.include dline.spice
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0
vdd vdd 0 {vdd}
vss vss 0 0
vpb pbias 0 0.8
vr vr 0 1.57
* stage 1 on its ring path, the injection inputs mid-rail, code 0 with the fast drivers
vsel sel 0 0
vseln seln 0 {vdd}
vip injp 0 0.9
vin injn 0 0.9
vsl slow 0 0
vt0 th0 0 0
vt1 th1 0 0
vt2 th2 0 0
vt3 th3 0 0
vt4 th4 0 0
vt5 th5 0 0
vt6 th6 0 0
vt7 th7 0 0
vp0 ph0 0 dc 0.75 ac {a0}
vp1 ph1 0 dc 0.75 ac {a1}
vp2 ph2 0 dc 0.75 ac {a2}
vp3 ph3 0 dc 0.75 ac {a3}
vp4 ph4 0 dc 0.75 ac {a4}
vp5 ph5 0 dc 0.75 ac {a5}
vp6 ph6 0 dc 0.75 ac {a6}
vp7 ph7 0 dc 0.75 ac {a7}
x1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 injp injn sel seln th0 th1 th2 th3 th4 th5 th6 th7 slow pbias vr vdd vss rp_dline
.control
set num_threads=1
foreach n 0 1 2 3 4 5 6 7
  alterparam a$n = 1
  reset
  ac lin 1 100meg 100meg
  let c = abs(imag(i(vp$n))) / (2 * 3.14159265 * 100e6) * 1e15
  echo "ph$n C_fF" $&c
  alterparam a$n = 0
end
.endc
.end
