// Vector wrapper that lets ngspice's d_cosim run jw_seq in Icarus.
`timescale 1ps / 1ps
module jw_seq_vec (
    input  logic [3:0] in,   // {en, rst_n, clk, dclk}
    output logic [4:0] out   // {ring_go, cm_trk, ready, rc_run, bias_en}
);

  jw_seq sequencer (
      .clk    (in[1]),
      .rst_n  (in[2]),
      .en     (in[3]),
      .dclk   (in[0]),
      .bias_en(out[0]),
      .rc_run (out[1]),
      .ready  (out[2]),
      .cm_trk (out[3]),
      .ring_go(out[4])
  );

endmodule
