// Wake-up sequencer of the Jewsa sampler macro.
module jw_seq #(
    parameter int N_BIAS = 7,  // clk cycles from bias_en to rc_run
    parameter int N_CM   = 1,  // clk cycles of common-mode track from rc_run
    parameter int N_HALT = 4,  // clk cycles of halted auto-zero from the track's end to ring_go
    parameter int N_AZ   = 8   // clk cycles from rc_run to the earliest ready
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic dclk,   // the macro's word clock, which runs only once the ring does
    output logic bias_en,
    output logic rc_run,
    output logic cm_trk,   // every channel tracks the input's common mode
    output logic ring_go,  // the clock generator synchronises this and starts its ring
    output logic ready
);

  localparam int LAST = N_BIAS + N_AZ - 1;
  localparam int CM_END = N_BIAS + N_CM - 1;
  localparam int GO = N_BIAS + N_CM + N_HALT - 1;
  localparam int COUNT_BITS = $clog2(LAST + 1);

  // en low clears everything at once, even with both clocks stopped; release is synchronous
  logic clear_n;
  assign clear_n = rst_n & en;

  // RING-RUNNING FLAG
  logic ring_seen;

  always_ff @(posedge dclk or negedge clear_n) begin
    if (!clear_n) ring_seen <= 1'b0;
    else ring_seen <= 1'b1;
  end

  // SEQUENCE
  logic sync;
  logic [1:0] ring_sync;
  logic [COUNT_BITS-1:0] count;
  logic count_done;

  // the count stops at LAST and holds there, so a late ring flag still finds it done
  assign count_done = (count == COUNT_BITS'(LAST));

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sync      <= 1'b0;
      bias_en   <= 1'b0;
      rc_run    <= 1'b0;
      cm_trk    <= 1'b0;
      ring_go   <= 1'b0;
      ready     <= 1'b0;
      ring_sync <= 2'b00;
      count     <= '0;
    end else begin
      sync      <= 1'b1;
      bias_en   <= sync;  // second synchroniser stage
      ring_sync <= {ring_sync[0], ring_seen};

      if (bias_en && !count_done) count <= count + 1'b1;

      // the count passes each value once, so each of these is a single step
      if (bias_en && count == COUNT_BITS'(N_BIAS - 1)) begin
        rc_run <= 1'b1;
        cm_trk <= 1'b1;
      end
      if (count == COUNT_BITS'(CM_END)) cm_trk <= 1'b0;
      if (count == COUNT_BITS'(GO)) ring_go <= 1'b1;
      ready <= rc_run && (ready || (count_done && ring_sync[1]));
    end
  end

endmodule
