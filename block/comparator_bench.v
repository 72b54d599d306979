// testbench of the block logic check: the comparator netlist against comparator_model
`timescale 1ns / 1ps

module comparator_bench;
  localparam VECTORS = 65536;
  localparam SHOWN = 20;

  // The slowest arc in cells/*.v is dxor2_1's A to X_N, 0.692 ns, against
  // 0.519 ns for dand2_1 and 0.147 ns for the inverter. The longest paths are
  // six stages to EQ (an inverter, a bit's XOR2, three AND2 levels and the
  // enable stage) and five to PAR (an inverter and four XOR2 levels), and
  // either takes 2.91 ns at every cell's slowest arc. Even eight stages at
  // 0.692 ns come to 5.54 ns, inside the first half of the wait, so an output
  // that still moves in the second half is counted late and fails the check.
  localparam real SETTLE = 12.0;
  localparam real LATE = SETTLE / 2;

  reg [7:0] A;
  reg [7:0] B;
  wire EQ, EQ_N, PAR, PAR_N;
  wire expected_eq, expected_eq_n, expected_par, expected_par_n;

  comparator netlist (.A(A), .B(B), .EQ(EQ), .EQ_N(EQ_N), .PAR(PAR), .PAR_N(PAR_N));
  comparator_model model (.A(A), .B(B), .EQ(expected_eq), .EQ_N(expected_eq_n), .PAR(expected_par), .PAR_N(expected_par_n));

  integer index;
  integer vectors = 0;
  integer mismatching = 0;
  integer unknown = 0;
  integer late = 0;
  real applied = 0.0;
  real changed = 0.0;

  always @(EQ or EQ_N or PAR or PAR_N) changed = $realtime;

  function integer unknowns(input [3:0] outputs);
    integer bit_index;
    begin
      unknowns = 0;
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
          unknowns = unknowns + 1;
    end
  endfunction

  // The bench steps through every (A, B) in counting order, B fastest, and
  // drives only the true rails, all sixteen in one assignment. The netlist's
  // inverters make the complements, so a first-level pair is non-complementary
  // for one inverter delay after each change, and every later pair comes from
  // one DCVSL cell's X and X_N.
  initial begin
    for (index = 0; index < VECTORS; index = index + 1) begin
      {A, B} = index[15:0];
      applied = $realtime;
      #(SETTLE);
      vectors = vectors + 1;
      unknown = unknown + unknowns({EQ, EQ_N, PAR, PAR_N});
      if (changed > applied + LATE)
        late = late + 1;
      if ({EQ, EQ_N, PAR, PAR_N} !== {expected_eq, expected_eq_n, expected_par, expected_par_n}) begin
        mismatching = mismatching + 1;
        if (mismatching <= SHOWN)
          $display("mismatch at A %h B %h: EQ %b EQ_N %b PAR %b PAR_N %b, model EQ %b EQ_N %b PAR %b PAR_N %b",
                   A, B, EQ, EQ_N, PAR, PAR_N, expected_eq, expected_eq_n, expected_par, expected_par_n);
      end
    end
    if (mismatching > SHOWN)
      $display("%0d more mismatching vectors", mismatching - SHOWN);
    $display("comparator_bench: vectors %0d, mismatching %0d, outputs at x or z %0d, late %0d",
             vectors, mismatching, unknown, late);
    $finish(0);
  end
endmodule
