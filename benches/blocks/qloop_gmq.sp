* KRIQ Q-loop transconductor

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vsup=1.2
.option method=gear reltol=1e-4 seed=1
.csparam vtop={vsup}
.csparam vtop15={vsup-0.15}
.csparam vtop10={vsup-0.1}
.csparam vtop20={vsup-0.2}
.csparam vtop30={vsup-0.3}

.include ../../cells/kriq_gmq.spice

* supply and enable
vdd vdd 0 {vsup}
ven en 0 {vsup}

* bias sink stand-in, 2 uA that bottoms out at VSS when the cell is off
bsink ibg 0 i = 2u*tanh(max(v(ibg), 0)/20m)

* inputs and output
vcm cm 0 0.33
vd d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
vout out 0 0.6

xgm inp inn en ibg out vdd 0 kriq_gmq

.control
set num_threads=1
echo "qloop_gmq: Gm against differential input at input common mode 0.2, 0.33 and 0.45 V"
foreach cmv 0.2 0.33 0.45
  alter vcm dc = $cmv
  dc vd -200m 200m 5m
  let iout = i(vout)
  let gm = deriv(iout)
  meas dc gm0_us find gm at=0
  meas dc i_p50 find iout at=50m
  meas dc i_m50 find iout at=-50m
  meas dc i_p150 find iout at=150m
  meas dc i_m150 find iout at=-150m
  meas dc i_p200 find iout at=200m
  meas dc i_m200 find iout at=-200m
  let gm0_us = gm0_us*1e6
  let gm50_ratio = (i_p50 - i_m50)/100m/(gm0_us*1e-6)
  let i_p150_ua = i_p150*1e6
  let i_m150_ua = i_m150*1e6
  let i_p200_ua = i_p200*1e6
  let i_m200_ua = i_m200*1e6
  echo "cm $cmv V"
  print gm0_us gm50_ratio i_p150_ua i_p200_ua i_m150_ua i_m200_ua
end
alter vcm dc = 0.33

echo "qloop_gmq: output current at 50 mV and 200 mV input, OUT at 0.3 V, 0.6 V and VDD - 0.15 V"
foreach vin 50m 200m -200m
  alter vd dc = $vin
  dc vout 0.3 $&vtop15 0.05
  let iout_ua = i(vout)*1e6
  echo "input $vin"
  let iout_030_ua = iout_ua[0]
  let iout_060_ua = iout_ua[6]
  let iout_top_ua = iout_ua[length(iout_ua)-1]
  print iout_030_ua iout_060_ua iout_top_ua
end

echo "qloop_gmq: output resistance at 50 mV input"
alter vd dc = 50m
dc vout 0.1 $&vtop 0.01
let rout_mohm = 1/deriv(-i(vout))/1e6
meas dc rout_030 find rout_mohm at=0.3
meas dc rout_060 find rout_mohm at=0.6
meas dc rout_070 find rout_mohm at=0.7
meas dc rout_vdd030 find rout_mohm at=$&vtop30
meas dc rout_vdd020 find rout_mohm at=$&vtop20

echo "qloop_gmq: disabled cell, OUT from 0.1 V to VDD - 0.1 V"
alter ven dc = 0
foreach vin 200m -200m
  alter vd dc = $vin
  dc vout 0.1 $&vtop10 0.05
  let ioff_na = abs(i(vout))*1e9
  let idd_off_na = -i(vdd)*1e9
  meas dc ioff_max_na max ioff_na
  meas dc ioff_020_na find ioff_na at=0.2
  meas dc ioff_060_na find ioff_na at=0.6
  meas dc idd_off_max_na max idd_off_na
end
.endc
.end
