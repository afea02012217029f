# Wake-up sequencer through the stock OpenROAD flow, to a routed design under build/seq_flow

.PHONY: seq-flow

seq-flow:
	bash flow/wake_seq.sh
