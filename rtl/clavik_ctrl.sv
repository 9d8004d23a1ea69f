`timescale 1ns / 1ps

module clavik_ctrl (
    input  logic       en,
    input  logic [2:0] trim,
    output logic       en_q,
    output logic [6:0] leg,
    output logic [7:0] balance
);

  // trim is two's complement c; the time-constant current is (16 - c)/16 of nominal,
  // so 13 fixed legs plus (3 - c) switched legs are on
  logic signed [2:0] code;
  logic [2:0] legs_on;

  assign code = trim;
  assign legs_on = 3'(4'sd3 - 4'(code));

  always_comb begin
    for (int i = 0; i < 7; i++) leg[i] = en && (i < legs_on);
  end

  // mid-scale until the balance search is in place
  assign balance = en ? 8'd128 : 8'd0;
  assign en_q = en;

endmodule
