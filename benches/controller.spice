* trim controller rtl in icarus, between the tester and the stage's logic pins
* the bench drives trim_start_source, trim_load_source and trim_in_source, which is bit 0 of the code
* loaded by trim_load; the other bits of trim_in are low

.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
* one threshold, because a bridge input between two thresholds is unknown, and 0 to x to 1 is
* two rising edges in verilog
.model logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.5n t_fall=0.5n

rstart trim_start_source trim_start 1k
rload trim_load_source trim_load 1k
rtrim_in trim_in_source trim_in 1k

vtrim_in_low trim_in_low 0 0
abridge_in [clk rst_n trim_start trim_load trim_in_low trim_in_low trim_in_low trim_in_low trim_in_low trim_in cmp_out]
+ [d_clk d_rst_n d_start d_load d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp] logic_in
actrl [d_clk d_rst_n d_start d_load d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_pol d_en] trim_ctrl_rtl
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_pol d_en]
+ [code5 code4 code3 code2 code1 code0 trim_done pol_drive cmp_en_drive] logic_out

* the controller's output drivers
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k
rpol pol_drive pol 1k
rcmp_en cmp_en_drive cmp_en 1k
ccmp_out cmp_out 0 5f
