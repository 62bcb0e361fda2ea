// Coeta sequencer, d_cosim wrapper

`timescale 1ns / 1ps

// The output vector leaves in three ports of 32 bits or less, because the Icarus shim
// passes one 32-bit word a port. d_cosim lists ports in order and each one MSB first,
// so the instance still sees out[64:0] as one list.
module coeta_sequencer_cosim (
    input  logic [12:0] in,
    output logic [0:0]  out_hi,
    output logic [31:0] out_mid,
    output logic [31:0] out_lo
);

  logic [64:0] out;

  assign {out_hi, out_mid, out_lo} = out;

  coeta_sequencer sequencer (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .pd     (in[2]),
      .dem_en (in[3]),
      .trim   (in[12:4]),
      .ra     (out[15:0]),
      .rb     (out[31:16]),
      .rc     (out[47:32]),
      .tq     (out[56:48]),
      .smp_en (out[57]),
      .rst_en (out[58]),
      .vcmz_en(out[59]),
      .hold_en(out[60]),
      .pre_en (out[61]),
      .su     (out[62]),
      .pdq    (out[63]),
      .ready  (out[64])
  );

endmodule
