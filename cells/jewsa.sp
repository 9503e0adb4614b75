.subckt jewsa inp inn clk2g clk500 rst_n en ibias dout0 dout1 dout2 dout3 dclk ready vdda vddc vss

* SEQUENCER
xseq clk500 rst_n en dclk bias_en rc_run cm_trk ring_go ready vddc vss jw_seq

* BIAS AND CLOCKS
xbias ibias bias_en vbn vbp vrl vdda vss jw_bias
xclk clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc vss jw_clkgen

* CHANNELS
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda vss jw_channel
xch1 inp inn trk1 trkb1 eq1 az1 azb1 lclk1 vbn vbp vrl dout1 vdda vss jw_channel
xch2 inp inn trk2 trkb2 eq2 az2 azb2 lclk2 vbn vbp vrl dout2 vdda vss jw_channel
xch3 inp inn trk3 trkb3 eq3 az3 azb3 lclk3 vbn vbp vrl dout3 vdda vss jw_channel

* WIRES
* input pair to the four switches, about 100 um each
cwinp inp vss 12f
cwinn inn vss 12f

.ends jewsa
