* KRIQ core alone, Q at f0 with the Q loop and correction loops as bench servos
.include cells/kriq_filter.spice

* correction loops, bench stand-in
* The core is judged alone, so the bench holds N1 and OUT at the master's
* common mode by servos at the operating point. The real kriq_cmfb is judged
* with the whole macro. The sense pairs are the cell's own.
.subckt kriq_cmfb N1P N1N OUTP OUTN MP MN IREF PD_N QEN VFREQ VCN1 VCOUT VDD VSS
xrs_n1p N1P SN1 VSS rppd w=0.5u l=118u b=19
xrs_n1n N1N SN1 VSS rppd w=0.5u l=118u b=19
xrs_outp OUTP SOUT VSS rppd w=0.5u l=118u b=19
xrs_outn OUTN SOUT VSS rppd w=0.5u l=118u b=19
xrs_mp MP SM VSS rppd w=0.5u l=118u b=19
xrs_mn MN SM VSS rppd w=0.5u l=118u b=19
bvcn1 VCN1 VSS v=max(0, min(v(VDD), 0.6 + 1000*(v(SN1)-v(SM))))
bvcout VCOUT VSS v=max(0, min(v(VDD), 0.6 + 1000*(v(SOUT)-v(SM))))
.ends kriq_cmfb

* supply, and VFREQ from a diode at the untrimmed centre current
vdd vdd 0 {vdd}
bfreq vfreq 0 i=5u*(temper+273.15)/300.15
xfreq vfreq vfreq vdd vdd sg13_lv_pmos w=2u l=2u ng=1
vpd pd_n 0 {vdd}

* 500 ohm a side from VCM
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rinp sp inp 500
rinn sn inn 500

* ADC sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

xdut inp inn outp outn mp mn vcm vfreq vq iref pd_n pd_n vdd 0 kriq_filter
riref iref 0 1meg

* master forced to v0, the loop's amplitude at lock
rforce mp mpf 1
vforce mpf mn dc 58m

* VQ servo at the Q loop's lock point, the master's chord conductance over v0 at zero
bservo vqs 0 v=max(0, min({vdd}, 0.7 + 1e8*i(vforce)))
rservo vqs vq 1
rhold vq vqh 1e15
vhold vqh 0 dc 0

.control
set num_threads=1
op
let vq_lock = v(vq)
let i_master = i(vforce)
let n1_cm_mv = ((v(xdut.n1p)+v(xdut.n1n))/2 - (v(mp)+v(mn))/2)*1e3
echo "vq_lock_v = $&vq_lock"
echo "master_residual_a = $&i_master"
echo "n1_minus_master_cm_mv = $&n1_cm_mv"
let vfreq_v = v(vfreq)
let vcn1_v = v(xdut.vcn1)
let vcout_v = v(xdut.vcout)
let vcm_v = v(vcm)
echo "vfreq_v = $&vfreq_v"
echo "vcn1_v = $&vcn1_v"
echo "vcout_v = $&vcout_v"
echo "vcm_v = $&vcm_v"

* open the VQ servo and the forcing, hold VQ; the master stays at v0 as in lock
alter rservo = 1e15
alter rhold = 1
alter vhold dc = $&vq_lock
ac dec 100 100k 100meg
let h = v(outp)-v(outn)
let hdb = vdb(h)
let ph = cph(h)
meas ac g_pass find hdb at=100k
meas ac f90 when ph=-1.5707963
meas ac g90 find hdb at=f90
let g3 = g_pass - 3
meas ac f3 when hdb=g3
let q_gain_db = g90 - g_pass
let fc_mhz = f3/1e6
echo "q_gain_db = $&q_gain_db"
echo "fc_mhz = $&fc_mhz"
.endc
.end
