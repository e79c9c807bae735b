* KRIQ Q-loop comparator

* corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vsup=1.2
.option method=gear reltol=1e-4 seed=1
.csparam vhalf={vsup/2}
.csparam vtop={vsup}

.include ../../cells/kriq_cmp.spice

* supply, bias stand-in and inputs
vdd vdd 0 {vsup}
ibc ibc 0 2u
vcm cm 0 0.33
vd d 0 0
vstep s 0 pulse(-25m 25m 100n 1n 1n 1u 2u)
bdiff dd 0 v = v(d) + v(s)
einp inp cm dd 0 0.5
einn inn cm dd 0 -0.5

xcmp inp inn ibc vdd cmp cmpb vdd 0 kriq_cmp

* synchroniser and Gm enable loads
ccmp cmp 0 15f
ccmpb cmpb 0 10f

* second copy with independent inputs for the full-swing check
vp2 inp2 0 0.33
vn2 inn2 0 0.33
ibc2 ibc2 0 2u
xcmp2 inp2 inn2 ibc2 vdd cmp2 cmpb2 vdd 0 kriq_cmp

.control
set num_threads=1
echo "qloop_cmp: offset at input common mode 0.2, 0.33 and 0.45 V"
alter vstep dc = 0
foreach cmv 0.2 0.33 0.45
  alter vcm dc = $cmv
  dc vd -10m 10m 0.05m
  meas dc vos_mv when v(cmp)=$&vhalf
  let vos_mv = vos_mv*1e3
  echo "cm $cmv V"
  print vos_mv
end

echo "qloop_cmp: supply current"
alter vcm dc = 0.33
alter vd dc = 0
op
let idd_ua = -i(vdd)*1e6
print idd_ua
alter vd dc = 50m
op
let idd_high_ua = -i(vdd)*1e6
print idd_high_ua

echo "qloop_cmp: delay for a 25 mV overdrive, -25 mV to +25 mV and back"
alter vd dc = 0
tran 0.5n 2.5u
meas tran t_rise trig v(dd) val=0 rise=1 targ v(cmp) val=$&vhalf rise=1
meas tran t_fall trig v(dd) val=0 fall=1 targ v(cmp) val=$&vhalf fall=1
meas tran tb_fall trig v(dd) val=0 rise=1 targ v(cmpb) val=$&vhalf fall=1
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let tb_fall_ns = tb_fall*1e9
print t_rise_ns t_fall_ns tb_fall_ns

echo "qloop_cmp: no phase reversal, one input from VSS to VDD with the other at 0.33 V"
dc vp2 0 $&vtop 0.01
let wrong = ((v(inp2) gt 0.34) and (v(cmp2) lt vhalf)) or ((v(inp2) lt 0.32) and (v(cmp2) gt vhalf))
let errors_inp = mean(wrong)*length(wrong)
print errors_inp
alter vp2 dc = 0.33
dc vn2 0 $&vtop 0.01
let wrong = ((v(inn2) gt 0.34) and (v(cmp2) gt vhalf)) or ((v(inn2) lt 0.32) and (v(cmp2) lt vhalf))
let errors_inn = mean(wrong)*length(wrong)
print errors_inn

echo "qloop_cmp: highest input common mode that keeps the sign at +-50 mV"
alter vd dc = 50m
dc vcm 0 $&vtop 0.01
meas dc cm_max_pos when v(cmp)=$&vhalf fall=last
alter vd dc = -50m
dc vcm 0 $&vtop 0.01
let flipped = v(cmp) gt vhalf
let errors_neg = mean(flipped)*length(flipped)
print errors_neg
.endc
.end
