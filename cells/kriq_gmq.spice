* KRIQ Q-loop transconductor
.subckt kriq_gmq INP INN EN IBG OUT VDD VSS

* tail bias with enable
* four 2u fingers at L 2u, W/L 4 at 2 uA
xm0 PB PB VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* in series with the diode, W/L 2 keeps its drop under 50 mV
xm1 PB EN IBG VSS sg13_lv_nmos w=1u l=0.5u ng=1
* holds the tails off while EN is low, only leakage when on
xm2 PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* split tails
* half the diode each, 1 uA a side, 0.13 V saturation voltage for ss_cold headroom
xm3 S1 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
* matched to xm3
xm4 S2 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2

* input pair
* W/L 10 keeps 1 uA in weak inversion so 1/gm is a third of 1/Gm, bulk on the source for headroom
xm5 D1 INP S1 S1 sg13_lv_pmos w=10u l=1u ng=2
* matched to xm5
xm6 D2 INN S2 S2 sg13_lv_pmos w=10u l=1u ng=2

* degeneration
* 118 kohm, with the pair's 2/gm it sets Gm to 10 uS, and rppd's corner spread partly offsets that of 1/gm
xr0 S1 S2 VSS rppd w=0.5u l=22.5u b=9

* cascode bias
* one diode finger, 0.5 uA
xm13 VBN PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* W/L 1/13 at 0.5 uA puts the mirrors' drains near 0.16 V, just above their saturation voltage
xm14 VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1

* NMOS mirrors
* L 4u, W/L 1 keeps the saturation voltage near 0.12 V at 1 uA
xm7 N1 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* matched to xm7
xm8 N2 D2 VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* sinks the INP side current from OUT
xm9 N3 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* feeds the INN side current to the PMOS mirror
xm10 N4 D2 VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* NMOS cascodes
* an L 4u NMOS alone gives only about 3 Mohm at 1 uA, L 2u and W/L 2 lift it past 20 Mohm down to OUT at 0.3 V
xm15 D1 VBN N1 VSS sg13_lv_nmos w=4u l=2u ng=1
* matched to xm15
xm16 D2 VBN N2 VSS sg13_lv_nmos w=4u l=2u ng=1
* output cascode
xm17 OUT VBN N3 VSS sg13_lv_nmos w=4u l=2u ng=1
* lifts the cascode source to VDD while EN is low, so xm17 blocks with negative Vgs, long-channel NMOS leak 10 nA at Vgs 0 at ff_hot
xm20 N3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
* matched to xm15
xm18 G2 VBN N4 VSS sg13_lv_nmos w=4u l=2u ng=1

* PMOS mirror
* no headroom for a cascode at ss_cold, L 8u and W/L 3 give 25 Mohm down to 0.4 V of drain-source voltage
xm11 G2 G2 VDD VDD sg13_lv_pmos w=24u l=8u ng=4
* sources the INN side current into OUT
xm12 OUT G2 VDD VDD sg13_lv_pmos w=24u l=8u ng=4
* holds the wide output PMOS off while EN is low, its leakage reached 3.5 nA at ff_hot with G2 floating
xm19 G2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* wire loads
* PB and VBN run along three and four gates, G2 along the two 24u PMOS
cw_pb PB VSS 5f
cw_vbn VBN VSS 5f
cw_g2 G2 VSS 5f
* S1 and S2 reach the ends of the bent degeneration resistor
cw_s1 S1 VSS 4f
cw_s2 S2 VSS 4f
* D1 and D2 cross from the pair to two mirror gates
cw_d1 D1 VSS 4f
cw_d2 D2 VSS 4f
* mirror drain to cascode source
cw_n1 N1 VSS 1f
cw_n2 N2 VSS 1f
cw_n3 N3 VSS 1f
cw_n4 N4 VSS 1f
.ends kriq_gmq
