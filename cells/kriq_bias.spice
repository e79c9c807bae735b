* KRIQ bias and trim DAC
.subckt kriq_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 PD_N VFREQ IBC IBGA IBGB IQ VDD VSS

* power-down drive
* minimum inverter, drives two switch gates only
xpd_n PD PD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_p PD PD_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reference diode
* 84 unit fingers of 1u/2u, so one finger carries IREF/84 (0.12 uA at 27 C), the DAC's unit
xref IREF IREF VSS VSS sg13_lv_nmos w=84u l=2u ng=84
* PD high parks the mirror gates at VSS, IREF then flows to VSS through the switch
xref_off IREF PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* fixed part of I_f
* 21 fingers, half the centre current, the bottom of the trim span
xdac_base VFREQ IREF VSS VSS sg13_lv_nmos w=21u l=2u ng=21

* binary steps
* 2, 4 and 8 fingers, 4.8% of the centre current a code at the bottom of the range
* every trim switch is 1u/0.13u, a few kohm on, against the Mohm of the finger groups
xdac_b0 d_b0 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xsw_b0 VFREQ TRIM0 d_b0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_b1 d_b1 IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xsw_b1 VFREQ TRIM1 d_b1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_b2 d_b2 IREF VSS VSS sg13_lv_nmos w=8u l=2u ng=8
xsw_b2 VFREQ TRIM2 d_b2 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* MSB
* 21 fingers, code 8 is the untrimmed centre at 42 fingers (5.0 uA)
xdac_b3 d_b3 IREF VSS VSS sg13_lv_nmos w=21u l=2u ng=21
xsw_b3 VFREQ TRIM3 d_b3 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* step boosts
* fc goes as I_f to the power 0.46 here, so equal current steps would make the low
* codes' steps too large and the high codes' too small. TRIM2 adds 1 and 2 fingers
* to the steps of bits 0 and 1, and TRIM3 adds 2, 4 and 8 to bits 0 to 2, which keeps
* every step between 3% and 5% of cutoff over a span of -27% to +28%.
xdac_c0 d_c0 IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xsc0_a s_c0 TRIM2 d_c0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsc0_b VFREQ TRIM0 s_c0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_c1 d_c1 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xsc1_a s_c1 TRIM2 d_c1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsc1_b VFREQ TRIM1 s_c1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e0 d_e0 IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xse0_a s_e0 TRIM3 d_e0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse0_b VFREQ TRIM0 s_e0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e1 d_e1 IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xse1_a s_e1 TRIM3 d_e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse1_b VFREQ TRIM1 s_e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdac_e2 d_e2 IREF VSS VSS sg13_lv_nmos w=8u l=2u ng=8
xse2_a s_e2 TRIM3 d_e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xse2_b VFREQ TRIM2 s_e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1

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
.ends kriq_bias
