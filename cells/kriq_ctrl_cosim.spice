* KRIQ control logic, Icarus co-simulation with kit output buffers
.subckt kriq_ctrl CLK RST_N EN CMP PD_N KICK READY VDD VSS

* input thresholds at half the supply
aadc [CLK RST_N EN CMP] [clk_d rst_n_d en_d cmp_d] ctrl_adc
.model ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* RTL in Icarus, compiled by make logic
* The deck defines the model kriq_ctrl_vvp, because only a deck knows the project's path.
acosim [clk_d rst_n_d en_d cmp_d] [pd_n_d kick_d ready_d] kriq_ctrl_vvp

* kit buffers give the analog switches the edges of real cells
adac [pd_n_d kick_d ready_d] [pd_n_a kick_a ready_a] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* buf_2 on PD_N, which fans out to the bias and start switches
xbuf_pd_n PD_N pd_n_a VDD VSS sg13g2_buf_2
* buf_1 for the single KICK gate and the READY pin
xbuf_kick KICK kick_a VDD VSS sg13g2_buf_1
xbuf_ready READY ready_a VDD VSS sg13g2_buf_1
.ends kriq_ctrl
