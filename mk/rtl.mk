RTL_VVP := build/rtl/wta8_logic.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/wta8_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s wta8_logic -o $@ $<
