* sar_logic

.subckt sar_logic CLK RST_N ROW_START CMP SAMPLE EQ
+ UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UPH DNH
+ DCDS9 DCDS8 DCDS7 DCDS6 DCDS5 DCDS4 DCDS3 DCDS2 DCDS1 DCDS0
+ VALID VDDD VSSD

* digital nets carry a d_ prefix because spice names ignore case
* vectors are listed msb first, and ivlng takes the two output ports in order
ain [CMP ROW_START RST_N CLK] [d_cmp d_row_start d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

acore [d_cmp d_row_start d_rst_n d_clk]
+ [d_dnh d_uph d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_up9
+ d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_eq d_sample
+ d_valid d_dcds9 d_dcds8 d_dcds7 d_dcds6 d_dcds5 d_dcds4 d_dcds3
+ d_dcds2 d_dcds1 d_dcds0] logic_core
* Clock pin to worst output of the routed logic at the kit's slow, typical and fast
* Liberty, from flow/harden. The corner is told by the logic supply, and a supply under
* 1.75 V takes the slow figure, which the crossings at 1.71 V share.
.include spice/logic_delay.sp
.param logic_delay={vddd < 1.75 ? logic_delay_ss : (vddd < 1.85 ? logic_delay_tt : logic_delay_ff)}
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]
+ delay={logic_delay}

aout [d_dnh d_uph d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_up9
+ d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_eq d_sample
+ d_valid d_dcds9 d_dcds8 d_dcds7 d_dcds6 d_dcds5 d_dcds4 d_dcds3
+ d_dcds2 d_dcds1 d_dcds0]
+ [DNH UPH DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP9 UP8 UP7 UP6 UP5 UP4 UP3
+ UP2 UP1 UP0 EQ SAMPLE VALID DCDS9 DCDS8 DCDS7 DCDS6 DCDS5 DCDS4 DCDS3
+ DCDS2 DCDS1 DCDS0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.ends sar_logic
