* trim code held by the tester, comparator off
* code is two's complement in 0.125 mV steps

.param code=0
.param ucode={code < 0 ? code + 128 : code}
.param bit0={floor(ucode) - 2*floor(ucode/2)}
.param bit1={floor(ucode/2) - 2*floor(ucode/4)}
.param bit2={floor(ucode/4) - 2*floor(ucode/8)}
.param bit3={floor(ucode/8) - 2*floor(ucode/16)}
.param bit4={floor(ucode/16) - 2*floor(ucode/32)}
.param bit5={floor(ucode/32) - 2*floor(ucode/64)}
.param bit6={floor(ucode/64) - 2*floor(ucode/128)}

vtrim0 trim0_source 0 {bit0*vdd_logic}
vtrim1 trim1_source 0 {bit1*vdd_logic}
vtrim2 trim2_source 0 {bit2*vdd_logic}
vtrim3 trim3_source 0 {bit3*vdd_logic}
vtrim4 trim4_source 0 {bit4*vdd_logic}
vtrim5 trim5_source 0 {bit5*vdd_logic}
vtrim6 trim6_source 0 {bit6*vdd_logic}
vpol pol_source 0 0
vcmp_en cmp_en_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
rtrim6 trim6_source trim6 1k
rpol pol_source pol 1k
rcmp_en cmp_en_source cmp_en 1k
ccmp_out cmp_out 0 5f
