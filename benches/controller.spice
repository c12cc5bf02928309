* trim controller rtl in icarus, between the tester and the stage's logic pins
* the bench drives trim_start_source and trim_load_source and sets load_code, the code that
* trim_load loads, in the two's complement of trim_code

.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
* one threshold, because a bridge input between two thresholds is unknown, and 0 to x to 1 is
* two rising edges in verilog
.model logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.5n t_fall=0.5n

rstart trim_start_source trim_start 1k
rload trim_load_source trim_load 1k

* the code held at trim_in
.param load_unsigned={load_code < 0 ? load_code + 128 : load_code}
vtrim_in0 trim_in0_source 0 {(floor(load_unsigned) - 2*floor(load_unsigned/2))*vdd_logic}
vtrim_in1 trim_in1_source 0 {(floor(load_unsigned/2) - 2*floor(load_unsigned/4))*vdd_logic}
vtrim_in2 trim_in2_source 0 {(floor(load_unsigned/4) - 2*floor(load_unsigned/8))*vdd_logic}
vtrim_in3 trim_in3_source 0 {(floor(load_unsigned/8) - 2*floor(load_unsigned/16))*vdd_logic}
vtrim_in4 trim_in4_source 0 {(floor(load_unsigned/16) - 2*floor(load_unsigned/32))*vdd_logic}
vtrim_in5 trim_in5_source 0 {(floor(load_unsigned/32) - 2*floor(load_unsigned/64))*vdd_logic}
vtrim_in6 trim_in6_source 0 {(floor(load_unsigned/64) - 2*floor(load_unsigned/128))*vdd_logic}
rtrim_in0 trim_in0_source trim_in0 1k
rtrim_in1 trim_in1_source trim_in1 1k
rtrim_in2 trim_in2_source trim_in2 1k
rtrim_in3 trim_in3_source trim_in3 1k
rtrim_in4 trim_in4_source trim_in4 1k
rtrim_in5 trim_in5_source trim_in5 1k
rtrim_in6 trim_in6_source trim_in6 1k

abridge_in [clk rst_n trim_start trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp_out]
+ [d_clk d_rst_n d_start d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp] logic_in
actrl [d_clk d_rst_n d_start d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_pol d_en] trim_ctrl_rtl
abridge_out [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_pol d_en]
+ [code6 code5 code4 code3 code2 code1 code0 trim_done pol_drive cmp_en_drive] logic_out

* the controller's output drivers
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k
rtrim6 code6 trim6 1k
rpol pol_drive pol 1k
rcmp_en cmp_en_drive cmp_en 1k
ccmp_out cmp_out 0 5f
