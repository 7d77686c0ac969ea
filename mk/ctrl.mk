# Controller: tables, synthesis check and reset test

CTRL_SOURCES := $(shell cat rtl/rouqa_ctrl.f)

.PHONY: tables rtl-synth ctrl-reset

# rtl/rouqa_tables.sv from the recorded figures in scripts/table_figures.txt
tables:
	$(PYTHON) scripts/make_tables.py

# synthesis with the stock yosys flow at both DAC widths; fails on a latch or on anything it cannot map
ctrl_synth = read_slang $(CTRL_SOURCES) --top rouqa_ctrl -G DAC_BITS=$(1); hierarchy -check -top rouqa_ctrl; \
	proc; check -assert; synth -top rouqa_ctrl; select -assert-none t:$$dlatch t:$$_DLATCH_*; check -assert

rtl-synth:
	mkdir -p build/rtl_synth
	yosys -q -l build/rtl_synth/yosys_dac6.log -p '$(call ctrl_synth,6)'
	yosys -q -l build/rtl_synth/yosys_dac7.log -p '$(call ctrl_synth,7)'
	@for bits in 6 7; do echo "DAC_BITS $$bits"; \
		sed -n '/Printing statistics/,/CHECK pass/p' build/rtl_synth/yosys_dac$$bits.log | grep -E 'cells|\$$_'; \
	done

# reset test at both DAC widths
ctrl-reset:
	mkdir -p build/ctrl_reset
	for bits in 6 7; do \
		iverilog -g2012 -Ptb_reset.DAC_BITS=$$bits -o build/ctrl_reset/reset_$$bits.vvp \
			$(CTRL_SOURCES) benches/logic/reset_tb.sv && \
		vvp -n build/ctrl_reset/reset_$$bits.vvp | tee build/ctrl_reset/reset_$$bits.out && \
		grep -q '^x_outputs = 0$$' build/ctrl_reset/reset_$$bits.out || exit 1; \
	done
