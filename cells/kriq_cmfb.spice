* KRIQ common-mode correction loops
.subckt kriq_cmfb N1P N1N OUTP OUTN MP MN IREF PD_N QEN VFREQ VCN1 VCOUT VDD VSS

* sense pairs
* 1.2 Mohm a side, 0.42 uS differential on each node, the same on N1, OUT and the master
xrs_n1p N1P SN1 VSS rppd w=0.5u l=118u b=19
xrs_n1n N1N SN1 VSS rppd w=0.5u l=118u b=19
xrs_outp OUTP SOUT VSS rppd w=0.5u l=118u b=19
xrs_outn OUTN SOUT VSS rppd w=0.5u l=118u b=19
xrs_mp MP SM VSS rppd w=0.5u l=118u b=19
xrs_mn MN SM VSS rppd w=0.5u l=118u b=19

* bias
* 4 fingers on IREF, 0.48 uA into the PMOS diode
xbn PB IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=4
* two 1u/4u fingers, 0.24 uA a finger for the tails and second stages
xbp PB PB VDD VDD sg13_lv_pmos w=2u l=4u ng=2
* PD_N low turns the tails off
xbp_off PB PD_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* N1 error amplifier
* tail 1.44 uA, low overdrive for the tail's 0.15 V at ss_cold
xt1 T1 PB VDD VDD sg13_lv_pmos w=6u l=4u ng=6
* input pair in weak inversion, 128 um2 each for 0.2 mV of pair offset; bulk on the tail
* N1's sense on the output side, because the second stage inverts
xa1 D1 SM T1 T1 sg13_lv_pmos w=32u l=4u ng=4
xa2 E1 G1 T1 T1 sg13_lv_pmos w=32u l=4u ng=4
* input switch: N1's sense while running, the master's during the preset, so the main pair is
* balanced and the preset pair alone sets VCN1. Both nodes sit near 0.3 V, where an NMOS is well on.
xg1n G1 PREN SN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xg1m G1 PRE SM VSS sg13_lv_nmos w=1u l=0.13u ng=1
* mirror load, long and in strong inversion so its offset share stays near 0.1 mV
xa3 D1 D1 VSS VSS sg13_lv_nmos w=4u l=24u ng=1
xa4 E1 D1 VSS VSS sg13_lv_nmos w=4u l=24u ng=1
* second stage at the mirror's current density, so E1 rests at D1 and the pair has no systematic offset
xa5 VCN1 E1 VSS VSS sg13_lv_nmos w=4u l=24u ng=1
xa6 VCN1 PB VDD VDD sg13_lv_pmos w=3u l=4u ng=3
* Miller capacitor, 3.3 pF for a unity gain near 350 kHz, and its zero moved into the left half plane
xcc1 E1 Z1 cap_cmim w=47u l=47u
xrz1 Z1 VCN1 VSS rppd w=0.5u l=59u b=9
* PD_N low turns the correction sources off
xvc1_off VCN1 PD_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* OUT error amplifier
* the same stages at a twelfth of the current: OUT's loop runs at a tenth to a twelfth of N1's
* bandwidth (24 kHz against 306 kHz at tt, cmfb bench), because the two nodes drive each other through S2 and S4, and a faster OUT loop
* integrates the bump that N1's recovery puts on OUT and overshoots a common-mode step. The preset,
* not this loop's slew, brings VCOUT to its working point at start-up.
xt2 T2 PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
xb1 D2 SM T2 T2 sg13_lv_pmos w=32u l=4u ng=4
xb2 E2 G2 T2 T2 sg13_lv_pmos w=32u l=4u ng=4
* the same input switch
xg2n G2 PREN SOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1
xg2m G2 PRE SM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xb3 D2 D2 VSS VSS sg13_lv_nmos w=4u l=24u ng=1
xb4 E2 D2 VSS VSS sg13_lv_nmos w=4u l=24u ng=1
* twice the mirror's width at its density, for the 0.12 uA that xb6 gives, so E2 rests at D2
xb5 VCOUT E2 VSS VSS sg13_lv_nmos w=8u l=24u ng=2
xb6 VCOUT PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
xcc2 E2 Z2 cap_cmim w=47u l=47u
xrz2 Z2 VCOUT VSS rppd w=0.5u l=59u b=9
xvc2_off VCOUT PD_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* preset followers
* While PREN is low a second pair on each mirror compares the amplifier's output with VFREQ, and
* the main pair's inputs are tied, so VCN1 and VCOUT follow VFREQ, near their working point, and
* each Miller capacitor holds the working stage voltages. At release its tail opens, both mirror
* sides lose the same current and the Miller stage keeps its state.
* 0.96 uA, a preset slew of 0.3 V/us from VDD
xtp1 TPS1 PB VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xtps1 TP1 PREN TPS1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
* While the loop runs the idle pair's sources and drains are pulled to VSS and its drains are cut
* from the mirror, so it is off whatever VCN1 does; its wells sit on VDD for that reason
xtpo1 TP1 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output on the diode side, so the follower feeds back negatively through the second stage
xp1 PD1 VCN1 TP1 VDD sg13_lv_pmos w=8u l=4u ng=2
xp2 PE1 VFREQ TP1 VDD sg13_lv_pmos w=8u l=4u ng=2
* drain switches, near 0.35 V where an NMOS is well on, and their pull-downs
xsd1 D1 PRE PD1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse1 E1 PRE PE1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xkd1 PD1 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xke1 PE1 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* the same for the OUT amplifier
xtp2 TPS2 PB VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xtps2 TP2 PREN TPS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtpo2 TP2 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xq1 PD2 VCOUT TP2 VDD sg13_lv_pmos w=8u l=4u ng=2
xq2 PE2 VFREQ TP2 VDD sg13_lv_pmos w=8u l=4u ng=2
xsd2 D2 PRE PD2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse2 E2 PRE PE2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xkd2 PD2 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xke2 PE2 PREN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* latched-master detector
* Either device conducts once |v0| exceeds about one threshold, which it does only while the master
* is latched, from the kick until VQ nears lock. At lock |v0| is 50 mV to 64 mV, and the pair's leakage
* moves the master's current by 0.06 nA at tt and 2.9 nA at ff_hot (operating point with VQ and v0
* held), well inside a 20 nA offset DAC step. L 2u keeps that leakage and the drain-induced part low.
xla LN MP MN VSS sg13_lv_nmos w=0.5u l=2u ng=1
xlb LN MN MP VSS sg13_lv_nmos w=0.5u l=2u ng=1
* 30 nA pull-up into 0.29 pF, so LN rises about 3 us after the master unlatches, once the
* filter's start-up oscillation has died away
xlp LN PB VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
xlc LN VSS cap_cmim w=14u l=14u

* hold logic
* PREN = QEN and LN: the preset holds from power-up through the offset search and the kick until
* the master unlatches. L 0.5u limits the crowbar current while LN ramps through the threshold.
xn1p PRE QEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xn1q PRE LN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xn1a PRE QEN N1S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xn1b N1S LN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi1p PREN PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1n PREN PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cw_sn1 SN1 VSS 5f
cw_sout SOUT VSS 5f
cw_sm SM VSS 5f
cw_pb PB VSS 5f
cw_t1 T1 VSS 3f
cw_t2 T2 VSS 3f
cw_d1 D1 VSS 3f
cw_d2 D2 VSS 3f
cw_e1 E1 VSS 3f
cw_e2 E2 VSS 3f
cw_z1 Z1 VSS 2f
cw_z2 Z2 VSS 2f
cw_g1 G1 VSS 2f
cw_g2 G2 VSS 2f
cw_tp1 TP1 VSS 2f
cw_pd1 PD1 VSS 1f
cw_pe1 PE1 VSS 1f
cw_pd2 PD2 VSS 1f
cw_pe2 PE2 VSS 1f
cw_tp2 TP2 VSS 2f
cw_tps1 TPS1 VSS 1f
cw_tps2 TPS2 VSS 1f
cw_ln LN VSS 3f
cw_pre PRE VSS 1f
cw_pren PREN VSS 3f
cw_n1s N1S VSS 0.5f
.ends kriq_cmfb
