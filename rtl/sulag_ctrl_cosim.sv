// Vector wrapper that lets ngspice's d_cosim run the SULAG controller in Icarus.
`timescale 1ns / 1ps

module sulag_ctrl_cosim (
    input  logic [4:0]  digital_in,
    output logic [17:0] digital_out
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       above_high;
  logic       below_low;
  logic       bias_en;
  logic       mute;
  logic [2:0] fg_reset;
  logic       s1_g0;
  logic       s1_g20;
  logic       s2_g0;
  logic       s2_g10;
  logic       s2_g20;
  logic       s3_g0;
  logic       s3_g10;
  logic       s3_g20;
  logic       discharge;
  logic       ready;
  logic [2:0] gain_code;

  assign {clk, rst_n, en, above_high, below_low} = digital_in;

  assign digital_out = {bias_en, mute, fg_reset, s1_g0, s1_g20, s2_g0, s2_g10, s2_g20,
                        s3_g0, s3_g10, s3_g20, discharge, ready, gain_code};

  sulag_ctrl controller (
      .clk       (clk),
      .rst_n     (rst_n),
      .en        (en),
      .above_high(above_high),
      .below_low (below_low),
      .bias_en   (bias_en),
      .mute      (mute),
      .fg_reset  (fg_reset),
      .s1_g0     (s1_g0),
      .s1_g20    (s1_g20),
      .s2_g0     (s2_g0),
      .s2_g10    (s2_g10),
      .s2_g20    (s2_g20),
      .s3_g0     (s3_g0),
      .s3_g10    (s3_g10),
      .s3_g20    (s3_g20),
      .discharge (discharge),
      .ready     (ready),
      .gain_code (gain_code)
  );

endmodule

// BIT ORDER
// ivlng takes the first node of each bracket on the A-device line as the
// most significant bit, so the nodes are listed in the order of this table.
//
//   digital_in   node         digital_out   node
//   4            clk          17            bias_en
//   3            rst_n        16            mute
//   2            en           15..13        fg_reset[2:0]
//   1            above_high   12, 11        s1_g0, s1_g20
//   0            below_low    10..8         s2_g0, s2_g10, s2_g20
//                             7..5          s3_g0, s3_g10, s3_g20
//                             4             discharge
//                             3             ready
//                             2..0          gain_code[2:0]
