* KRIQ bias and trim DAC
.subckt kriq_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 PD_N VFREQ IBC IBGA IBGB IQ VDD VSS

* power-down drive
* minimum inverter, drives two switch gates only
xpd_n PD PD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_p PD PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reference diode
* 83 unit fingers of 1u/2u, so one finger carries IREF/83 (0.12 uA at 27 C), the unit of the mirrors;
* 83 rather than 84 centres the trim span between the untrimmed cutoffs at ss and ff
xref IREF IREF VSS VSS sg13_lv_nmos w=83u l=2u ng=83
* PD high parks the mirror gates at VSS, IREF then flows to VSS through the switch
xref_off IREF PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* fixed part of I_f
* The DAC counts in half-width fingers of 0.5u/2u, about IREF/166 each, because the cutoff goes as
* I_f to the power 0.64 and steps of one 1u finger were too coarse at the segment edges.
* 64 half fingers, 63% of the centre current, the bottom of the trim span
xdac_base SUM IREF VSS VSS sg13_lv_nmos w=32u l=2u ng=64

* binary steps
* 4, 8 and 17 half fingers, 6% of the bottom current a code
* every trim switch is 1u/0.13u, a few kohm on, against the Mohm of the finger groups
xdac_b0 d_b0 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=4
xsw_b0 SUM TRIM0 d_b0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_b1 d_b1 IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=8
xsw_b1 SUM TRIM1 d_b1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_b2 d_b2 IREF VSS VSS sg13_lv_nmos w=8.5u l=2u ng=17
xsw_b2 SUM TRIM2 d_b2 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* MSB
* 38 half fingers, code 8 is the untrimmed centre at 102 (6.1 uA at 27 C)
xdac_b3 d_b3 IREF VSS VSS sg13_lv_nmos w=19u l=2u ng=38
xsw_b3 SUM TRIM3 d_b3 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* step boosts
* Equal current steps would make the low codes' cutoff steps too large and the high
* codes' too small. The codes run in four segments of four (TRIM3 and TRIM2), and each
* segment's step grows by one half finger: TRIM2 adds 1 and 2 to bits 0 and 1, TRIM3
* adds 2 and 4, and both together add 9 to bit 2, so the current runs nearly
* geometrically from 64 to 149 half fingers and every cutoff step stays near 3.5% to 4.5%.
xdac_c0 d_c0 IREF VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xsc0_a s_c0 TRIM2 d_c0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsc0_b SUM TRIM0 s_c0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_c1 d_c1 IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=2
xsc1_a s_c1 TRIM2 d_c1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsc1_b SUM TRIM1 s_c1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e0 d_e0 IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=2
xse0_a s_e0 TRIM3 d_e0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse0_b SUM TRIM0 s_e0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e1 d_e1 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=4
xse1_a s_e1 TRIM3 d_e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse1_b SUM TRIM1 s_e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e2 d_e2 IREF VSS VSS sg13_lv_nmos w=4.5u l=2u ng=9
xse2_a s_e2 TRIM3 d_e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse2_b SUM TRIM2 s_e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* DAC cascode
* The L 2u fingers lose about 7% of current per 0.1 V of drain voltage, and VFREQ follows VDD,
* so the cascode holds their drains on SUM, 0.15 V to 0.32 V over the corners and codes.
* W/L 16 keeps it in weak inversion up to code 15, 0.17 V of drain-source voltage at ss_cold
xcas VFREQ VCAS SUM VSS sg13_lv_nmos w=16u l=1u ng=4

* cascode bias
* 4 fingers, 0.48 uA, off with IREF while PD is high
xcb_ref PCAS IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=4
* PMOS mirror, 1:1
xcb_pd PCAS PCAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* matched to xcb_pd
xcb_pm VCAS PCAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* near the cascode's current density, so VCAS is one cascode Vgs above VCAS_S
xcb_top VCAS VCAS VCAS_S VSS sg13_lv_nmos w=1u l=1u ng=1
* W/L 1/20 in triode sets VCAS_S, and so SUM, a little above the fingers' saturation voltage at every corner
xcb_bot VCAS_S VCAS VSS VSS sg13_lv_nmos w=0.3u l=6u ng=1
* holds the cascode off while PD is high
xcb_off VCAS PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* VFREQ diode
* a quarter of each transconductor's M3 (8u/2u in four fingers)
xfreq VFREQ VFREQ VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* PD_N low pulls VFREQ to VDD and turns every M3 off
xfreq_off VFREQ PD_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* loop bias sinks
* 17 fingers, 2.0 uA for the comparator tail
xibc IBC IREF VSS VSS sg13_lv_nmos w=17u l=2u ng=17
* 17 fingers each, 2.0 uA for the Gm cell tails
xibga IBGA IREF VSS VSS sg13_lv_nmos w=17u l=2u ng=17
xibgb IBGB IREF VSS VSS sg13_lv_nmos w=17u l=2u ng=17
* 4 fingers, i = 0.48 uA, so v0 = i/Gm tracks the Gm tails
xiq IQ IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=4

* wire loads
* SUM runs along the 82-finger array and its switches
cw_sum SUM VSS 8f
cw_vcas VCAS VSS 3f
cw_pcas PCAS VSS 2f
cw_vcas_s VCAS_S VSS 1f
cw_pd PD VSS 3f
* finger group to switch, and between the two switches of a step boost
cw_d_b0 d_b0 VSS 1f
cw_d_b1 d_b1 VSS 1f
cw_d_b2 d_b2 VSS 1f
cw_d_b3 d_b3 VSS 1f
cw_d_c0 d_c0 VSS 1f
cw_d_c1 d_c1 VSS 1f
cw_d_e0 d_e0 VSS 1f
cw_d_e1 d_e1 VSS 1f
cw_d_e2 d_e2 VSS 1f
cw_s_c0 s_c0 VSS 0.5f
cw_s_c1 s_c1 VSS 0.5f
cw_s_e0 s_e0 VSS 0.5f
cw_s_e1 s_e1 VSS 0.5f
cw_s_e2 s_e2 VSS 0.5f
.ends kriq_bias
