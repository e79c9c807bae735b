* KRIQ master offset trim

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.option method=gear reltol=1e-4 seed=1
.csparam vhalf={vsup/2}

.include ../../cells/kriq_ota.spice
.include ../../cells/kriq_cmp.spice
.include ../../cells/kriq_gmq.spice
.include ../../cells/kriq_qstart.spice
.include ../../cells/kriq_odac.spice
.include ../../cells/kriq_bias.spice
.include ../../cells/kriq_qloop.spice

* supply, PTAT reference and the bias at the untrimmed code
vdd vdd 0 {vsup}
biref 0 iref i=10u*(temper+273.15)/300.15
vpd pd_n 0 {vsup}
vt3 t3 0 {vsup}
vt210 t210 0 0
xbias iref t210 t210 t210 t3 pd_n vfreq ibc ibga ibgb iq vdd 0 kriq_bias

* offset trim code, one source a bit
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* DAC alone, outputs held at the master's common mode, QEN high unless the half step is measured
vqd qd 0 {vsup}
xdac b5 b4 b3 b2 b1 b0 qd dmp dmn iref vdd 0 kriq_odac
vdmp dmp 0 0.32
vdmn dmn 0 0.32

* master with its inputs 0.5 mV either side of VCM and its outputs shorted, for its gm
xrepg vcmg vcmg vcmg vcmg vfreq vcmg vfreq vdd 0 kriq_ota
vin vin 0 0
einp gp vcmg vin 0 0.5
einn gn vcmg vin 0 -0.5
xmasterg gp gn gmp gmn vfreq vqg vfreq vdd 0 kriq_ota
vqg vqg 0 0.66
vshort gmp gmn 0

* comparator with the Gm-cell enables and the synchroniser as loads
vcmc cmc 0 0.32
vdc dc 0 pwl(0 -25m 1u -25m 1.001u 0 1.2u 0 1.201u 25m 2.2u 25m 2.201u 0 2.4u 0 2.401u -25m)
ecp cp cmc dc 0 0.5
ecn cn cmc dc 0 -0.5
xcmp cp cn ibc vdd ccmp ccmpb vdd 0 kriq_cmp
ccmp ccmp 0 15f
ccmpb ccmpb 0 10f

* whole loop cell with the master, VQ at its preset (QEN low) and the code on the same pins
xrep vcm vcm vcm vcm vfreq vcm vfreq vdd 0 kriq_ota
xmaster vcm vcm mp mn vfreq vq vfreq vdd 0 kriq_ota
vkick kick 0 0
vqen qen 0 0
vaz az_src 0 pwl(0 {vsup} 0.5u {vsup} 0.501u 0 1.5u 0 1.501u {vsup} 1.7u {vsup} 1.701u 0 2.7u 0 2.701u {vsup} 2.9u {vsup} 2.901u 0)
raz az_src az 1k
xloop mp mn vcm ibc ibga ibgb iref kick pd_n qen az b5 b4 b3 b2 b1 b0 cmp vq vdd 0 kriq_qloop

* known offset current on MP, returned from MN: a fixed part and a +-10 nA sequence
istim mn mp 0
iseq mn mp pwl(0 -10n 1.6u -10n 1.601u 10n 2.8u 10n 2.801u -10n)

.control
set num_threads=1

* DAC, all 64 codes
echo "qloop_otrim: DAC codes 0 to 63, outputs at 0.32 V"
let idiff = vector(64)
let icommon = vector(64)
let c = 0
while c lt 64
  let bit5 = floor(c/32)
  let bit4 = floor(c/16) - 2*floor(c/32)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  let v5 = bit5*1.2
  let v4 = bit4*1.2
  let v3 = bit3*1.2
  let v2 = bit2*1.2
  let v1 = bit1*1.2
  let v0 = bit0*1.2
  alter vb5 dc = $&v5
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  op
  let ip = i(vdmp)
  let in = i(vdmn)
  let idiff[c] = (ip - in)/2
  let icommon[c] = ip + in
  let c = c + 1
end
let idiff_na = idiff*1e9
let icommon_na = icommon*1e9
print idiff_na icommon_na

* step, monotonicity and the common-mode error
let steps = idiff_na[1,63] - idiff_na[0,62]
let step_na = (idiff_na[63] - idiff_na[0])/63
let step_min_na = vecmin(steps)
let step_max_na = vecmax(steps)
let full_scale_na = idiff_na[63]
let bottom_na = idiff_na[0]
let code32_na = idiff_na[32]
let code31_na = idiff_na[31]
let common_max_na = vecmax(abs(icommon_na))
let common_steps = common_max_na/step_na
print step_na step_min_na step_max_na full_scale_na bottom_na code31_na code32_na
print common_max_na common_steps
let monotonic = step_min_na gt 0
print monotonic
let d32v = idiff[32]
set d32 = "$&d32v"

* half step added while QEN is low
alter vb5 dc = 1.2
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vqd dc = 0
op
let d32_search = (i(vdmp) - i(vdmn))/2
let half_step_na = ($d32 - d32_search)*1e9
print half_step_na
set d32s = "$&d32_search"
alter vqd dc = 1.2

* unit and master gm over temperature
echo "qloop_otrim: step against the master's gm at -40 C, 27 C and 85 C"
alter vb5 dc = 0
option temp=-40
op
set dlow = "$&i(vdmp)"
set dlown = "$&i(vdmn)"
set ioff = "$&i(vshort)"
alter vin dc = 1e-3
op
let gm_cold_us = (i(vshort) - $ioff)/1e-3*1e6
set gm_cold = "$&gm_cold_us"
alter vin dc = 0
alter vb5 dc = 1.2
alter vb4 dc = 1.2
alter vb3 dc = 1.2
alter vb2 dc = 1.2
alter vb1 dc = 1.2
alter vb0 dc = 1.2
op
let step_cold_na = ((i(vdmp) - i(vdmn)) - ($dlow - $dlown))/2/63*1e9
set step_cold = "$&step_cold_na"
echo "gm_cold_us = $gm_cold"
print step_cold_na

option temp=85
op
set dhigh = "$&i(vdmp)"
set dhighn = "$&i(vdmn)"
set ioff = "$&i(vshort)"
alter vin dc = 1e-3
op
let gm_hot_us = (i(vshort) - $ioff)/1e-3*1e6
set gm_hot = "$&gm_hot_us"
alter vin dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
let step_hot_na = (($dhigh - $dhighn) - (i(vdmp) - i(vdmn)))/2/63*1e9
set step_hot = "$&step_hot_na"
echo "gm_hot_us = $gm_hot"
print step_hot_na

option temp=27
op
set ioff = "$&i(vshort)"
alter vin dc = 1e-3
op
let gm_27_us = (i(vshort) - $ioff)/1e-3*1e6
print gm_27_us
alter vin dc = 0

* the step referred to the master's input, and how far it moves from -40 C to 85 C
let step_hot_cold = $step_hot/$step_cold
let gm_hot_cold = $gm_hot/$gm_cold
let tracking_err_pct = (step_hot_cold/gm_hot_cold - 1)*100
let step_input_cold_uv = $step_cold/$gm_cold*1e3
let step_input_hot_uv = $step_hot/$gm_hot*1e3
print step_hot_cold gm_hot_cold tracking_err_pct step_input_cold_uv step_input_hot_uv

* comparator delay, -25 mV, 0 as during AZ, then +25 mV, 0 and -25 mV
echo "qloop_otrim: comparator delay for 25 mV of overdrive after 200 ns at zero"
alter vb5 dc = 1.2
let istim_fix = -$d32s
alter istim dc = $&istim_fix
tran 0.2n 3.4u
meas tran t_cmp_rise trig v(dc) val=10m rise=1 td=1.1u targ v(ccmp) val=0.6 rise=1 td=1.1u
meas tran t_cmp_fall trig v(dc) val=-10m fall=1 td=2.3u targ v(ccmp) val=0.6 fall=1 td=2.3u
let cmp_rise_ns = t_cmp_rise*1e9
let cmp_fall_ns = t_cmp_fall*1e9
let cmp_delay_ns = (cmp_rise_ns + cmp_fall_ns + abs(cmp_rise_ns - cmp_fall_ns))/2
print cmp_rise_ns cmp_fall_ns cmp_delay_ns

* master regeneration from +-10 nA with VQ at its preset, AZ released at 1.7 us and 2.9 us
echo "qloop_otrim: master regeneration from a 10 nA residue to 25 mV"
let vd = v(mp) - v(mn)
meas tran t_regen_pos when vd=25m rise=1 td=1.7u
meas tran t_regen_neg when vd=-25m fall=1 td=2.9u
meas tran t_follow_pos when v(cmp)=0.6 rise=1 td=1.7u
meas tran t_follow_neg when v(cmp)=0.6 fall=1 td=2.9u
meas tran vq_search max v(vq) from=0.5u to=3.4u
let regen_pos_ns = (t_regen_pos - 1.7e-6)*1e9
let regen_neg_ns = (t_regen_neg - 2.9e-6)*1e9
let follow_pos_ns = (t_follow_pos - 1.7e-6)*1e9
let follow_neg_ns = (t_follow_neg - 2.9e-6)*1e9
let regen_ns = (regen_pos_ns + regen_neg_ns + abs(regen_pos_ns - regen_neg_ns))/2
let follow_ns = (follow_pos_ns + follow_neg_ns + abs(follow_pos_ns - follow_neg_ns))/2
let vq_search_mv = vq_search*1e3
print regen_pos_ns regen_neg_ns follow_pos_ns follow_neg_ns regen_ns follow_ns vq_search_mv

* one decision at 50 MHz: AZ for 80 ns, then the synchronised CMP is read 280 ns later
* Bisection on the bench's own offset current finds the residue at which the decision flips,
* which is what the release of AZ adds to the master's offset.
echo "qloop_otrim: residue at which one decision flips, code 32"
alter @iseq[pwl] = [ 0 0 1 0 ]
alter @vaz[pwl] = [ 0 1.2 80n 1.2 81n 0 ]
set low = -40e-9
set high = 40e-9
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = ($low + $high)/2
  set midv = "$&mid"
  let istim_try = mid - $d32s
  alter istim dc = $&istim_try
  tran 0.2n 400n
  meas tran cmp_read find v(cmp) at=360n
  if cmp_read gt 0.6
    set high = "$midv"
  else
    set low = "$midv"
  end
end
let az_flip_na = ($low + $high)/2*1e9
print az_flip_na

* whole search at 50 MHz for known offset currents, bit by bit as the logic runs it
echo "qloop_otrim: search at 50 MHz for known offset currents"
foreach offset 137e-9 -411e-9 -6e-9 590e-9
  alter istim dc = $offset
  set code = 0
  foreach weight 32 16 8 4 2 1
    let try = $code + $weight
    set tryv = "$&try"
    let v5 = floor(try/32)*1.2
    let v4 = (floor(try/16) - 2*floor(try/32))*1.2
    let v3 = (floor(try/8) - 2*floor(try/16))*1.2
    let v2 = (floor(try/4) - 2*floor(try/8))*1.2
    let v1 = (floor(try/2) - 2*floor(try/4))*1.2
    let v0 = (try - 2*floor(try/2))*1.2
    alter vb5 dc = $&v5
    alter vb4 dc = $&v4
    alter vb3 dc = $&v3
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    tran 0.2n 400n
    meas tran cmp_read find v(cmp) at=360n
    if cmp_read lt 0.6
      set code = "$tryv"
    end
  end
  let code_found = $code
  let residue_na = (idiff[code_found] + $offset)*1e9
  echo "offset $offset A"
  print code_found residue_na
end
.endc
.end
