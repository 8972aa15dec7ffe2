* encoder and validity check, cosimulated in icarus

.subckt logic q0 q1 q2 q3 q4 q5 q6 q7 qdark clk rst_n pd_n code0 code1 code2 valid vdd vss

* thresholds follow the supply parameter, not the vdd node
abridge_in [clk rst_n pd_n q7 q6 q5 q4 q3 q2 q1 q0 qdark]
+ [dclk drst_n dpd_n dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dqdark] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* icarus keeps the port order of the module, each vector msb first
alogic [dclk drst_n dpd_n dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dqdark]
+ [dcode2 dcode1 dcode0 dvalid] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wta8_logic.vvp"]

abridge_out [dcode2 dcode1 dcode0 dvalid] [code2 code1 code0 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends
