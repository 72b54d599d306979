// testbench of the block comparison's energy: a comparator netlist over a fixed list of vectors, dumped for OpenSTA
`timescale 1ns / 1ps

// the netlist's module, comparator for the routed block and comparator_kit for the kit's
`ifndef TOP
`define TOP comparator
`endif

module comparator_activity;
  localparam LIMIT = 65536;
  localparam real PERIOD = 20.0;

  reg [15:0] vectors [0:LIMIT - 1];
  reg [8 * 256 - 1:0] vector_file;
  reg [8 * 256 - 1:0] dump_file;
  integer count;
  integer index;
  integer mismatching = 0;
  integer unknown = 0;

  reg [7:0] A;
  reg [7:0] B;
  wire EQ, EQ_N, PAR, PAR_N;
  wire expected_eq, expected_eq_n, expected_par, expected_par_n;

  `TOP netlist (.A(A), .B(B), .EQ(EQ), .EQ_N(EQ_N), .PAR(PAR), .PAR_N(PAR_N));
  comparator_model model (.A(A), .B(B), .EQ(expected_eq), .EQ_N(expected_eq_n), .PAR(expected_par), .PAR_N(expected_par_n));

  task check;
    begin
      if (^{EQ, EQ_N, PAR, PAR_N} === 1'bx)
        unknown = unknown + 1;
      else if ({EQ, EQ_N, PAR, PAR_N} !== {expected_eq, expected_eq_n, expected_par, expected_par_n})
        mismatching = mismatching + 1;
    end
  endtask

  // The first vector settles before the dump opens, in the middle of its
  // period, so the dump holds no start-up transition. Each later vector is
  // applied on a period boundary and checked in the middle of its period, and
  // the dump closes there after the last one, so it spans one period for each
  // vector after the first.
  initial begin
    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("count=%d", count) || !$value$plusargs("dump=%s", dump_file)) begin
      $display("comparator_activity: give +vectors=FILE +count=N +dump=FILE");
      $finish(1);
    end
    if (count < 2 || count > LIMIT) begin
      $display("comparator_activity: %0d vectors, not 2 to %0d", count, LIMIT);
      $finish(1);
    end
    $readmemh(vector_file, vectors, 0, count - 1);
    {A, B} = vectors[0];
    #(PERIOD / 2);
    check;
    $dumpfile(dump_file);
    $dumpvars(2, netlist);
    for (index = 1; index < count; index = index + 1) begin
      #(PERIOD / 2);
      {A, B} = vectors[index];
      #(PERIOD / 2);
      check;
    end
    $dumpflush;
    $display("comparator_activity: vectors %0d, mismatching %0d, outputs at x %0d, period %0.3f ns", count, mismatching, unknown, PERIOD);
    $finish(0);
  end
endmodule
