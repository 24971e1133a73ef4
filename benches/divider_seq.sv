`timescale 1ps / 1fs

module divider_seq (
    input  logic       tc,
    output logic [4:0] ratio
);
  localparam int Length = 17;

  // clock-to-output of the logic in ps, short in the first pass and long in the second
  localparam int ShortDelay = 50;
  localparam int LongDelay = 900;

  // every ratio from 16 to 29 and every ordered pair of b
  logic [4:0] ratios[Length];
  logic [4:0] index;
  logic second_pass;
  logic [4:0] early;
  logic [4:0] late;

  initial begin
    ratios = '{5'd16, 5'd17, 5'd21, 5'd22, 5'd26, 5'd25, 5'd24, 5'd27, 5'd28,
               5'd20, 5'd18, 5'd23, 5'd19, 5'd29, 5'd23, 5'd22, 5'd20};
    index = 5'd0;
    second_pass = 1'b0;
    early = 5'd24;
    late = 5'd24;
  end

  always_ff @(posedge tc) begin
    index <= (index == 5'(Length - 1)) ? 5'd0 : index + 5'd1;
    if (index == 5'(Length - 1)) second_pass <= 1'b1;
  end

  // Each delay gets its own register because Verilator gives one variable a single
  // delay even when two branches assign it with different ones.
  always @(posedge tc) begin
    early <= #ShortDelay ratios[index];
    late <= #LongDelay ratios[index];
  end

  assign ratio = second_pass ? late : early;
endmodule
