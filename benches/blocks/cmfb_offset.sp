* KRIQ correction amplifier offset over mismatch

* corner, with the kit's mismatch draw for every device
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.option method=gear reltol=1e-4 seed=1

.include ../../cells/kriq_cmfb.spice

* supply, reference and the master's common mode
vdd vdd 0 {vsup}
vpd pd_n 0 {vsup}
vref ref 0 0.33
vin in 0 0.33
* QEN high and the master at zero hold the amplifiers running; VFREQ only reaches the idle preset pairs
vfreq vfreq 0 0.45

* reference diode as in kriq_bias, 10 uA on 84 fingers
iref vdd iref 10u
xref iref iref 0 0 sg13_lv_nmos w=84u l=2u ng=84

* Thirty copies, each with its own draw. N1 and OUT both sit on the swept input, the
* master on the reference, so each copy gives both amplifiers' offsets. The outputs
* load the three slaves' correction fingers (or S4's) as in the filter.

xa1 in in in in ref ref iref pd_n pd_n vfreq vcn1_1 vcout_1 vdd 0 kriq_cmfb
xa2 in in in in ref ref iref pd_n pd_n vfreq vcn1_2 vcout_2 vdd 0 kriq_cmfb
xa3 in in in in ref ref iref pd_n pd_n vfreq vcn1_3 vcout_3 vdd 0 kriq_cmfb
xa4 in in in in ref ref iref pd_n pd_n vfreq vcn1_4 vcout_4 vdd 0 kriq_cmfb
xa5 in in in in ref ref iref pd_n pd_n vfreq vcn1_5 vcout_5 vdd 0 kriq_cmfb
xa6 in in in in ref ref iref pd_n pd_n vfreq vcn1_6 vcout_6 vdd 0 kriq_cmfb
xa7 in in in in ref ref iref pd_n pd_n vfreq vcn1_7 vcout_7 vdd 0 kriq_cmfb
xa8 in in in in ref ref iref pd_n pd_n vfreq vcn1_8 vcout_8 vdd 0 kriq_cmfb
xa9 in in in in ref ref iref pd_n pd_n vfreq vcn1_9 vcout_9 vdd 0 kriq_cmfb
xa10 in in in in ref ref iref pd_n pd_n vfreq vcn1_10 vcout_10 vdd 0 kriq_cmfb
xa11 in in in in ref ref iref pd_n pd_n vfreq vcn1_11 vcout_11 vdd 0 kriq_cmfb
xa12 in in in in ref ref iref pd_n pd_n vfreq vcn1_12 vcout_12 vdd 0 kriq_cmfb
xa13 in in in in ref ref iref pd_n pd_n vfreq vcn1_13 vcout_13 vdd 0 kriq_cmfb
xa14 in in in in ref ref iref pd_n pd_n vfreq vcn1_14 vcout_14 vdd 0 kriq_cmfb
xa15 in in in in ref ref iref pd_n pd_n vfreq vcn1_15 vcout_15 vdd 0 kriq_cmfb
xa16 in in in in ref ref iref pd_n pd_n vfreq vcn1_16 vcout_16 vdd 0 kriq_cmfb
xa17 in in in in ref ref iref pd_n pd_n vfreq vcn1_17 vcout_17 vdd 0 kriq_cmfb
xa18 in in in in ref ref iref pd_n pd_n vfreq vcn1_18 vcout_18 vdd 0 kriq_cmfb
xa19 in in in in ref ref iref pd_n pd_n vfreq vcn1_19 vcout_19 vdd 0 kriq_cmfb
xa20 in in in in ref ref iref pd_n pd_n vfreq vcn1_20 vcout_20 vdd 0 kriq_cmfb
xa21 in in in in ref ref iref pd_n pd_n vfreq vcn1_21 vcout_21 vdd 0 kriq_cmfb
xa22 in in in in ref ref iref pd_n pd_n vfreq vcn1_22 vcout_22 vdd 0 kriq_cmfb
xa23 in in in in ref ref iref pd_n pd_n vfreq vcn1_23 vcout_23 vdd 0 kriq_cmfb
xa24 in in in in ref ref iref pd_n pd_n vfreq vcn1_24 vcout_24 vdd 0 kriq_cmfb
xa25 in in in in ref ref iref pd_n pd_n vfreq vcn1_25 vcout_25 vdd 0 kriq_cmfb
xa26 in in in in ref ref iref pd_n pd_n vfreq vcn1_26 vcout_26 vdd 0 kriq_cmfb
xa27 in in in in ref ref iref pd_n pd_n vfreq vcn1_27 vcout_27 vdd 0 kriq_cmfb
xa28 in in in in ref ref iref pd_n pd_n vfreq vcn1_28 vcout_28 vdd 0 kriq_cmfb
xa29 in in in in ref ref iref pd_n pd_n vfreq vcn1_29 vcout_29 vdd 0 kriq_cmfb
xa30 in in in in ref ref iref pd_n pd_n vfreq vcn1_30 vcout_30 vdd 0 kriq_cmfb

* correction-finger gates on each output
xl1a vdd vcn1_1 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl1b vdd vcout_1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl2a vdd vcn1_2 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl2b vdd vcout_2 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl3a vdd vcn1_3 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl3b vdd vcout_3 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl4a vdd vcn1_4 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl4b vdd vcout_4 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl5a vdd vcn1_5 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl5b vdd vcout_5 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl6a vdd vcn1_6 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl6b vdd vcout_6 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl7a vdd vcn1_7 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl7b vdd vcout_7 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl8a vdd vcn1_8 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl8b vdd vcout_8 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl9a vdd vcn1_9 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl9b vdd vcout_9 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl10a vdd vcn1_10 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl10b vdd vcout_10 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl11a vdd vcn1_11 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl11b vdd vcout_11 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl12a vdd vcn1_12 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl12b vdd vcout_12 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl13a vdd vcn1_13 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl13b vdd vcout_13 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl14a vdd vcn1_14 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl14b vdd vcout_14 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl15a vdd vcn1_15 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl15b vdd vcout_15 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl16a vdd vcn1_16 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl16b vdd vcout_16 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl17a vdd vcn1_17 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl17b vdd vcout_17 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl18a vdd vcn1_18 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl18b vdd vcout_18 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl19a vdd vcn1_19 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl19b vdd vcout_19 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl20a vdd vcn1_20 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl20b vdd vcout_20 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl21a vdd vcn1_21 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl21b vdd vcout_21 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl22a vdd vcn1_22 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl22b vdd vcout_22 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl23a vdd vcn1_23 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl23b vdd vcout_23 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl24a vdd vcn1_24 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl24b vdd vcout_24 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl25a vdd vcn1_25 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl25b vdd vcout_25 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl26a vdd vcn1_26 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl26b vdd vcout_26 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl27a vdd vcn1_27 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl27b vdd vcout_27 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl28a vdd vcn1_28 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl28b vdd vcout_28 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl29a vdd vcn1_29 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl29b vdd vcout_29 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xl30a vdd vcn1_30 vdd vdd sg13_lv_pmos w=12u l=2u ng=6
xl30b vdd vcout_30 vdd vdd sg13_lv_pmos w=4u l=2u ng=2

.control
set num_threads=1
set wr_singlescale
* output level at lock, the VFREQ diode's gate at the centre code plus 30 mV
let vop = 0.51
dc vin 0.325 0.335 10u
let vos1 = vector(30)
let vos2 = vector(30)
let k = 0
meas dc x1_1 when v(vcn1_1)=$&vop
meas dc x2_1 when v(vcout_1)=$&vop
let vos1[0] = (x1_1 - 0.33)*1e3
let vos2[0] = (x2_1 - 0.33)*1e3
meas dc x1_2 when v(vcn1_2)=$&vop
meas dc x2_2 when v(vcout_2)=$&vop
let vos1[1] = (x1_2 - 0.33)*1e3
let vos2[1] = (x2_2 - 0.33)*1e3
meas dc x1_3 when v(vcn1_3)=$&vop
meas dc x2_3 when v(vcout_3)=$&vop
let vos1[2] = (x1_3 - 0.33)*1e3
let vos2[2] = (x2_3 - 0.33)*1e3
meas dc x1_4 when v(vcn1_4)=$&vop
meas dc x2_4 when v(vcout_4)=$&vop
let vos1[3] = (x1_4 - 0.33)*1e3
let vos2[3] = (x2_4 - 0.33)*1e3
meas dc x1_5 when v(vcn1_5)=$&vop
meas dc x2_5 when v(vcout_5)=$&vop
let vos1[4] = (x1_5 - 0.33)*1e3
let vos2[4] = (x2_5 - 0.33)*1e3
meas dc x1_6 when v(vcn1_6)=$&vop
meas dc x2_6 when v(vcout_6)=$&vop
let vos1[5] = (x1_6 - 0.33)*1e3
let vos2[5] = (x2_6 - 0.33)*1e3
meas dc x1_7 when v(vcn1_7)=$&vop
meas dc x2_7 when v(vcout_7)=$&vop
let vos1[6] = (x1_7 - 0.33)*1e3
let vos2[6] = (x2_7 - 0.33)*1e3
meas dc x1_8 when v(vcn1_8)=$&vop
meas dc x2_8 when v(vcout_8)=$&vop
let vos1[7] = (x1_8 - 0.33)*1e3
let vos2[7] = (x2_8 - 0.33)*1e3
meas dc x1_9 when v(vcn1_9)=$&vop
meas dc x2_9 when v(vcout_9)=$&vop
let vos1[8] = (x1_9 - 0.33)*1e3
let vos2[8] = (x2_9 - 0.33)*1e3
meas dc x1_10 when v(vcn1_10)=$&vop
meas dc x2_10 when v(vcout_10)=$&vop
let vos1[9] = (x1_10 - 0.33)*1e3
let vos2[9] = (x2_10 - 0.33)*1e3
meas dc x1_11 when v(vcn1_11)=$&vop
meas dc x2_11 when v(vcout_11)=$&vop
let vos1[10] = (x1_11 - 0.33)*1e3
let vos2[10] = (x2_11 - 0.33)*1e3
meas dc x1_12 when v(vcn1_12)=$&vop
meas dc x2_12 when v(vcout_12)=$&vop
let vos1[11] = (x1_12 - 0.33)*1e3
let vos2[11] = (x2_12 - 0.33)*1e3
meas dc x1_13 when v(vcn1_13)=$&vop
meas dc x2_13 when v(vcout_13)=$&vop
let vos1[12] = (x1_13 - 0.33)*1e3
let vos2[12] = (x2_13 - 0.33)*1e3
meas dc x1_14 when v(vcn1_14)=$&vop
meas dc x2_14 when v(vcout_14)=$&vop
let vos1[13] = (x1_14 - 0.33)*1e3
let vos2[13] = (x2_14 - 0.33)*1e3
meas dc x1_15 when v(vcn1_15)=$&vop
meas dc x2_15 when v(vcout_15)=$&vop
let vos1[14] = (x1_15 - 0.33)*1e3
let vos2[14] = (x2_15 - 0.33)*1e3
meas dc x1_16 when v(vcn1_16)=$&vop
meas dc x2_16 when v(vcout_16)=$&vop
let vos1[15] = (x1_16 - 0.33)*1e3
let vos2[15] = (x2_16 - 0.33)*1e3
meas dc x1_17 when v(vcn1_17)=$&vop
meas dc x2_17 when v(vcout_17)=$&vop
let vos1[16] = (x1_17 - 0.33)*1e3
let vos2[16] = (x2_17 - 0.33)*1e3
meas dc x1_18 when v(vcn1_18)=$&vop
meas dc x2_18 when v(vcout_18)=$&vop
let vos1[17] = (x1_18 - 0.33)*1e3
let vos2[17] = (x2_18 - 0.33)*1e3
meas dc x1_19 when v(vcn1_19)=$&vop
meas dc x2_19 when v(vcout_19)=$&vop
let vos1[18] = (x1_19 - 0.33)*1e3
let vos2[18] = (x2_19 - 0.33)*1e3
meas dc x1_20 when v(vcn1_20)=$&vop
meas dc x2_20 when v(vcout_20)=$&vop
let vos1[19] = (x1_20 - 0.33)*1e3
let vos2[19] = (x2_20 - 0.33)*1e3
meas dc x1_21 when v(vcn1_21)=$&vop
meas dc x2_21 when v(vcout_21)=$&vop
let vos1[20] = (x1_21 - 0.33)*1e3
let vos2[20] = (x2_21 - 0.33)*1e3
meas dc x1_22 when v(vcn1_22)=$&vop
meas dc x2_22 when v(vcout_22)=$&vop
let vos1[21] = (x1_22 - 0.33)*1e3
let vos2[21] = (x2_22 - 0.33)*1e3
meas dc x1_23 when v(vcn1_23)=$&vop
meas dc x2_23 when v(vcout_23)=$&vop
let vos1[22] = (x1_23 - 0.33)*1e3
let vos2[22] = (x2_23 - 0.33)*1e3
meas dc x1_24 when v(vcn1_24)=$&vop
meas dc x2_24 when v(vcout_24)=$&vop
let vos1[23] = (x1_24 - 0.33)*1e3
let vos2[23] = (x2_24 - 0.33)*1e3
meas dc x1_25 when v(vcn1_25)=$&vop
meas dc x2_25 when v(vcout_25)=$&vop
let vos1[24] = (x1_25 - 0.33)*1e3
let vos2[24] = (x2_25 - 0.33)*1e3
meas dc x1_26 when v(vcn1_26)=$&vop
meas dc x2_26 when v(vcout_26)=$&vop
let vos1[25] = (x1_26 - 0.33)*1e3
let vos2[25] = (x2_26 - 0.33)*1e3
meas dc x1_27 when v(vcn1_27)=$&vop
meas dc x2_27 when v(vcout_27)=$&vop
let vos1[26] = (x1_27 - 0.33)*1e3
let vos2[26] = (x2_27 - 0.33)*1e3
meas dc x1_28 when v(vcn1_28)=$&vop
meas dc x2_28 when v(vcout_28)=$&vop
let vos1[27] = (x1_28 - 0.33)*1e3
let vos2[27] = (x2_28 - 0.33)*1e3
meas dc x1_29 when v(vcn1_29)=$&vop
meas dc x2_29 when v(vcout_29)=$&vop
let vos1[28] = (x1_29 - 0.33)*1e3
let vos2[28] = (x2_29 - 0.33)*1e3
meas dc x1_30 when v(vcn1_30)=$&vop
meas dc x2_30 when v(vcout_30)=$&vop
let vos1[29] = (x1_30 - 0.33)*1e3
let vos2[29] = (x2_30 - 0.33)*1e3
echo "N1 amplifier offsets (mV): $&vos1"
echo "OUT amplifier offsets (mV): $&vos2"
* sample mean and sigma
let n1_mean_mv = mean(vos1)
let out_mean_mv = mean(vos2)
let n1_sigma_mv = sqrt(mean((vos1 - n1_mean_mv)^2)*30/29)
let out_sigma_mv = sqrt(mean((vos2 - out_mean_mv)^2)*30/29)
echo "n1_mean_mv = $&n1_mean_mv"
echo "n1_sigma_mv = $&n1_sigma_mv"
echo "out_mean_mv = $&out_mean_mv"
echo "out_sigma_mv = $&out_sigma_mv"
.endc
.end
