* The frame logic's RTL in Icarus through d_cosim, with the ports of its gate netlist
* (cells/dunlink_logic_gates.spice). make cosim compiles logic/ into build/logic/dunlink_logic.vvp.
* The bridges switch at half of VDDL and drive VDDL levels with 1 ns edges, about a kit gate's at
* the fanout of a driver input. vdd and vss are the switched rail and ground, which the gate
* netlist draws from and this view does not, and the power-good reset holds the logic while the
* rail is low.
.subckt dunlink_logic clk reset_b send data search code0 code1 code2 code3 rx_data
+ line code_eff0 code_eff1 code_eff2 code_eff3 bit_clock code_used0 code_used1 code_used2 code_used3 hold
+ vdd vss
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.2n fall_delay=0.2n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dunlink_logic.vvp"]
ainputs [clk reset_b send data search code3 code2 code1 code0 rx_data]
+ [dclk dreset_b dsend ddata dsearch dcode3 dcode2 dcode1 dcode0 drx_data] logic_in
alogic [dclk dreset_b dsend ddata dsearch dcode3 dcode2 dcode1 dcode0 drx_data]
+ [dline dcode_eff3 dcode_eff2 dcode_eff1 dcode_eff0 dbit_clock dcode_used3 dcode_used2 dcode_used1 dcode_used0 dhold] logic_rtl
aoutputs [dline dcode_eff3 dcode_eff2 dcode_eff1 dcode_eff0 dbit_clock dcode_used3 dcode_used2 dcode_used1 dcode_used0 dhold]
+ [line code_eff3 code_eff2 code_eff1 code_eff0 bit_clock code_used3 code_used2 code_used1 code_used0 hold] logic_out
.ends
