* KRIQ control logic, Icarus co-simulation with kit output buffers
.subckt kriq_ctrl CLK RST_N EN CMP PD_N AZ QEN KICK READY OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 VDD VSS

* input thresholds at half the supply
aadc [CLK RST_N EN CMP] [clk_d rst_n_d en_d cmp_d] ctrl_adc
.model ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* RTL in Icarus, compiled by make logic
* The deck defines the model kriq_ctrl_vvp, because only a deck knows the project's path.
acosim [clk_d rst_n_d en_d cmp_d]
+ [pd_n_d az_d qen_d kick_d ready_d otrim5_d otrim4_d otrim3_d otrim2_d otrim1_d otrim0_d] kriq_ctrl_vvp

* kit buffers give the analog switches the edges of real cells
adac [pd_n_d az_d qen_d kick_d ready_d otrim5_d otrim4_d otrim3_d otrim2_d otrim1_d otrim0_d]
+ [pd_n_a az_a qen_a kick_a ready_a otrim5_a otrim4_a otrim3_a otrim2_a otrim1_a otrim0_a] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* buf_2 on PD_N, which fans out to the bias and start switches
xbuf_pd_n PD_N pd_n_a VDD VSS sg13g2_buf_2
* buf_1 for the single-gate loads and the READY pin
xbuf_az AZ az_a VDD VSS sg13g2_buf_1
xbuf_qen QEN qen_a VDD VSS sg13g2_buf_1
xbuf_kick KICK kick_a VDD VSS sg13g2_buf_1
xbuf_ready READY ready_a VDD VSS sg13g2_buf_1
xbuf_otrim5 OTRIM5 otrim5_a VDD VSS sg13g2_buf_1
xbuf_otrim4 OTRIM4 otrim4_a VDD VSS sg13g2_buf_1
xbuf_otrim3 OTRIM3 otrim3_a VDD VSS sg13g2_buf_1
xbuf_otrim2 OTRIM2 otrim2_a VDD VSS sg13g2_buf_1
xbuf_otrim1 OTRIM1 otrim1_a VDD VSS sg13g2_buf_1
xbuf_otrim0 OTRIM0 otrim0_a VDD VSS sg13g2_buf_1
.ends kriq_ctrl
