* KRIQ macro
.subckt kriq_top INP INN OUTP OUTN VCM IREF TRIM3 TRIM2 TRIM1 TRIM0 CLK RST_N EN READY VDD VSS
xanalog INP INN OUTP OUTN VCM IREF TRIM3 TRIM2 TRIM1 TRIM0 PD_N AZ QEN KICK
+ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 CMP VQ VDD VSS kriq_analog
xctrl CLK RST_N EN CMP PD_N AZ QEN KICK READY OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0
+ VDD VSS kriq_ctrl

* wire loads
cw_pd_n PD_N VSS 15f
cw_az AZ VSS 10f
cw_qen QEN VSS 10f
cw_kick KICK VSS 10f
cw_cmp CMP VSS 10f
cw_otrim5 OTRIM5 VSS 8f
cw_otrim4 OTRIM4 VSS 8f
cw_otrim3 OTRIM3 VSS 8f
cw_otrim2 OTRIM2 VSS 8f
cw_otrim1 OTRIM1 VSS 8f
cw_otrim0 OTRIM0 VSS 8f
.ends kriq_top
