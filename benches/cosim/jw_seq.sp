.subckt jw_seq clk rst_n en dclk bias_en rc_run cm_trk ring_go ready vddc vss

* BRIDGES
* Every delay and edge is given, because XSPICE's defaults are 1 ns. The model's own
* output delay stands for a typical sg13g2 flip-flop's clock-to-Q with its load.
aadc [en rst_n clk dclk] [den drst_n dclk500 dword] seq_adc
acosim [den drst_n dclk500 dword] [dgo dcm dready drc_run dbias_en] seq_rtl
adac [dgo dcm dready drc_run dbias_en] [ring_go cm_trk ready rc_run bias_en] seq_dac

.model seq_adc adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model seq_dac dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 40p t_fall = 40p)
.model seq_rtl d_cosim delay = 250p simulation = "ivlng" sim_args = ["$ROOT/build/jw_seq.vvp"]

.ends jw_seq
