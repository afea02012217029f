# Wake-up sequencer: the Icarus image that d_cosim loads, and its testbench

.PHONY: seq seq-test

seq: build/seq/wake_seq.vvp

build/seq/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s wake_seq -o $@ $<

seq-test:
	tests/seq/run.sh
