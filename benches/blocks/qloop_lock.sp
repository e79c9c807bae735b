* KRIQ Q-loop lock

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.option method=gear reltol=1e-4 seed=1

* pre sets the master's state before KICK (-1 opposite to the kick, +1 the same), kickmp kicks MP instead of MN
.param pre=-1 kickmp=0

.include ../../cells/kriq_ota.spice
.include ../../cells/kriq_cmp.spice
.include ../../cells/kriq_gmq.spice
.include ../../cells/kriq_qstart.spice
.include ../../cells/kriq_qloop.spice
.include ../../cells/kriq_odac.spice

* supply and controls
vdd vdd 0 {vsup}
vpd pd_n 0 pulse(0 {vsup} 100n 1n 1n 1 2)
vkick kick 0 pulse(0 {vsup*(1-kickmp)} 1.7u 1n 1n 400n 1)
* loop released with the kick, no search, offset trim at mid-scale
vqen qen 0 pwl(0 0 1.7u 0 1.701u {vsup})
vaz az 0 0
votrim5 otrim5 0 {vsup}
votrim_low otrim_low 0 0

* IREF diode stand-in for the offset trim's bias
iiref vdd iref 10u
xirefd iref iref 0 0 sg13_lv_nmos w=84u l=2u ng=84

* frequency bias stand-in
xd vfreq vfreq vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ifreq vfreq 0 6.5u

* common-mode replica and master
xrep vcm vcm vcm vcm vfreq vcm vfreq vdd 0 kriq_ota
xmaster vcm vcm mp mn vfreq vq vfreq vdd 0 kriq_ota

* loop bias stand-ins
ibc ibc 0 2u
ibga ibga 0 2u
ibgb ibgb 0 2u
iref vq 0 0.5u

* defined master state during power-down, opposite to the kick for pre = -1
.if (pre == -1)
.ic v(mp)=0.28 v(mn)=0.38
.elseif (pre == 1)
.ic v(mp)=0.38 v(mn)=0.28
.endif

* kick on MP for the other lock polarity
.if (kickmp == 1)
vkickp kickp 0 pulse(0 {vsup} 1.7u 1n 1n 400n 1)
xkickp mp kickp 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
.endif

xloop mp mn vcm ibc ibga ibgb iref kick pd_n qen az otrim5 otrim_low otrim_low otrim_low otrim_low otrim_low cmp vq vdd 0 kriq_qloop

* preset switch leakage check, PD_N and QEN high and both nodes at 0.9 V
vqs_pd qs_pd 0 {vsup}
vqs_q qs_q 0 0.9
vqs_qc qs_qc 0 0.9
xqs 0 qs_pd qs_pd 0 qs_mp qs_mn qs_q qs_qc vdd 0 kriq_qstart
vqs_mp qs_mp 0 0.3
vqs_mn qs_mn 0 0.3

* master conductance check, own bias, VQ held at the lock value
xd2 vfreq2 vfreq2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ifreq2 vfreq2 0 6.5u
xrep2 vcm2 vcm2 vcm2 vcm2 vfreq2 vcm2 vfreq2 vdd 0 kriq_ota
xmaster2 vcm2 vcm2 op2 on2 vfreq2 vqhold vfreq2 vdd 0 kriq_ota
vqhold vqhold 0 0.7
vdiff vdiff 0 0
ep2 op2 vcm2 vdiff 0 0.5
en2 on2 vcm2 vdiff 0 -0.5

.control
set num_threads=1
echo "qloop_lock: 40 us start-up transient"
tran 2n 40u

* lock values over the last 5 us
meas tran vq_lock avg v(vq) from=35u to=40u
meas tran vq_max max v(vq) from=35u to=40u
meas tran vq_min min v(vq) from=35u to=40u
let vdm = v(mp) - v(mn)
meas tran v_lock avg vdm from=35u to=40u
let vcmo = (v(mp) + v(mn))/2
meas tran cm_lock avg vcmo from=35u to=40u
let ripple_mvpp = (vq_max - vq_min)*1e3
let v_abs_mv = abs(v_lock)*1e3
print ripple_mvpp v_abs_mv
set vql = "$&vq_lock"
set vlk = "$&v_lock"

* check the kick polarity at the end of KICK and at lock
meas tran v_kick find vdm at=2.1u
meas tran cmp_lock find v(cmp) at=40u

* settle, the last 50 ns window whose mean is more than 2 mV from the lock value
linearize v(vq)
let k = 0
let tset = 0
while k < 798
  let ia = 50 + k*25
  let ib = ia + 24
  let wmean = mean(v(vq)[ia,ib])
  if abs(wmean - $vql) > 2m
    let tset = (k + 1)*50n
  end
  let k = k + 1
end
let settle_us = tset*1e6
print settle_us

echo "qloop_lock: master conductance at the lock VQ"
alter vqhold dc = $vql
dc vdiff -1m 1m 2m
let vq_leak_na = -i(vqs_q)[0]*1e9
let vqc_leak_na = -i(vqs_qc)[0]*1e9
print vq_leak_na vqc_leak_na
let idm = (i(ep2) - i(en2))/2
let g0 = -(idm[1] - idm[0])/2m
let g_lock_us = g0*1e6
print g_lock_us

* k7 from VQ 10 mV either side
let vqa = $vql + 10m
alter vqhold dc = $&vqa
dc vdiff -1m 1m 2m
let idm = (i(ep2) - i(en2))/2
let gplus = -(idm[1] - idm[0])/2m
set gp = "$&gplus"
let vqb = $vql - 10m
alter vqhold dc = $&vqb
dc vdiff -1m 1m 2m
let idm = (i(ep2) - i(en2))/2
let gminus = -(idm[1] - idm[0])/2m
let k7 = ($gp - gminus)/20m
let k7_ms_per_v = k7*1e3
print k7_ms_per_v

* R2 for a loop Q of 1/2, with Gm*v0 = i at lock and the nominal capacitors
let c1q = 1p
let c2q = 10p
let a = k7*0.5u/c1q
let r2_kohm = 2/sqrt(a*c2q)/1e3
let gm_us = 0.5u/abs($vlk)*1e6
print gm_us a r2_kohm
.endc
.end
