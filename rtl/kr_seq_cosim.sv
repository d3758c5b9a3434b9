// Single-vector wrapper of kr_seq for the d_cosim code model.
module kr_seq_cosim #(
    parameter int INTEGRATE_CYCLES = 100
) (
    input  logic [1:0] in,  // {en, clk}
    output logic [8:0] out  // {clamp, loop, ready, shr, shs, clear, pre, sel, wake}
);

  kr_seq #(
      .INTEGRATE_CYCLES(INTEGRATE_CYCLES)
  ) sequencer (
      .clk  (in[0]),
      .en   (in[1]),
      .wake (out[0]),
      .sel  (out[1]),
      .pre  (out[2]),
      .clear(out[3]),
      .shs  (out[4]),
      .shr  (out[5]),
      .ready(out[6]),
      .loop (out[7]),
      .clamp(out[8])
  );

endmodule
