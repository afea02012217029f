* wake-up sequencer, Icarus RTL through d_cosim, driving through a cell's output resistance
aseq_in [clk en bias_ok] [clk_d en_d ok_d] seq_in
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
aseq [clk_d en_d ok_d] [bias_en_d release_d ready_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"] delay=200p
aseq_out [bias_en_d release_d ready_d] [bias_en_o release_o ready_o] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)
Rseq_en bias_en_o bias_en 2k
Rseq_rel release_o release 2k
Rseq_rdy ready_o ready 2k
Cready ready 0 10f
