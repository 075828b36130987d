`timescale 1ns/1ps

// d_cosim pins. The inputs are {clk, match, rd_z, rd_o} and the outputs {key, care, wd_z,
// wd_o, we, access, wl_in, code, cal, ready, fail}, each numbered from its highest bit. The
// Icarus shim carries at most 32 bits a port, so both are split into ports declared in
// pin order.
//   inputs   0       clk
//            1-18    match[17] to match[0]
//            19-34   rd_z[15] to rd_z[0]
//            35-50   rd_o[15] to rd_o[0]
//   outputs  0-15    key[15] to key[0]
//            16-31   care[15] to care[0]
//            32-47   wd_z[15] to wd_z[0]
//            48-63   wd_o[15] to wd_o[0]
//            64      we
//            65      access
//            66-84   wl_in[18] to wl_in[0]
//            85-87   code[2] to code[0]
//            88      cal
//            89      ready
//            90      fail
module bank_host (
  input  wire [18:0] bank_flags,
  input  wire [31:0] bank_read,
  output wire [31:0] search_lines,
  output wire [31:0] write_data,
  output wire [26:0] controls
);

  localparam int WRITES   = 16;
  localparam int SEARCHES = 32;
  localparam int READS    = 16;
  localparam int FIRST_SEARCH = WRITES;
  localparam int FIRST_READ   = WRITES + SEARCHES;
  localparam int LAST_STEP    = FIRST_READ + READS + 2;

  logic        clk;
  logic [17:0] match;
  logic [15:0] rd_z;
  logic [15:0] rd_o;
  logic [15:0] key;
  logic [15:0] care;
  logic [15:0] wd_z;
  logic [15:0] wd_o;
  logic        we;
  logic        access;
  logic [18:0] wl_in;
  logic [2:0]  code;
  logic        cal;
  logic        ready;
  logic        fail;

  assign {clk, match} = bank_flags;
  assign {rd_z, rd_o} = bank_read;
  assign search_lines = {key, care};
  assign write_data   = {wd_z, wd_o};
  assign controls     = {we, access, wl_in, code, cal, ready, fail};

  // cases
`ifndef CASES_DIR
  $fatal(1, "bank_host: compile with -DCASES_DIR=<folder of the case files>");
  `define CASES_DIR ""
`endif

  logic [31:0] table_words [WRITES];
  logic [31:0] key_words [SEARCHES];
  logic [15:0] expected_flags [SEARCHES];

  initial begin
    $readmemb({`CASES_DIR, "/table.mem"}, table_words);
    $readmemb({`CASES_DIR, "/keys.mem"}, key_words);
    $readmemb({`CASES_DIR, "/flags.mem"}, expected_flags);
    if ($isunknown(table_words[WRITES - 1]) || $isunknown(key_words[SEARCHES - 1])
        || $isunknown(expected_flags[SEARCHES - 1]))
      $display("bank_host: error, the cases in %s are missing or short", `CASES_DIR);
  end

  // reset for the first two falling edges
  logic       rst_n = 1'b1;
  logic       clock_seen = 1'b0;
  logic [1:0] falls = 2'd0;

  // Reset is asserted at time 0 so that no unknown reaches the bank before the first
  // falling edge. A fall is counted only once clk has been high, because d_cosim sets
  // every input to 0 at start.
  initial #0 rst_n = 1'b0;

  always @(posedge clk)
    clock_seen <= 1'b1;

  always @(negedge clk) begin
    if (clock_seen && falls != 2'd2)
      falls <= falls + 2'd1;
    if (clock_seen && falls == 2'd1)
      rst_n <= 1'b1;
  end

  // host operations, one a cycle once ready
  int unsigned step = 0;
  logic [1:0]  host_op;
  logic [3:0]  host_row;
  logic [15:0] host_value;
  logic [15:0] host_care;
  logic [15:0] host_match;
  logic [15:0] host_read_value;
  logic [15:0] host_read_care;
  logic        read_error;

  always @(negedge clk)
    if (ready && step != LAST_STEP)
      step <= step + 1;

  always_comb begin
    host_op    = 2'd0;
    host_row   = '0;
    host_value = '0;
    host_care  = '0;
    if (ready) begin
      if (step < FIRST_SEARCH) begin
        host_op                 = 2'd1;
        host_row                = 4'(step);
        {host_value, host_care} = table_words[4'(step)];
      end else if (step < FIRST_READ) begin
        host_op                 = 2'd2;
        {host_value, host_care} = key_words[5'(step - FIRST_SEARCH)];
      end else if (step < FIRST_READ + READS) begin
        host_op  = 2'd3;
        host_row = 4'(step - FIRST_READ);
      end
    end
  end

  tcam_ctrl controller (
    .clk, .rst_n,
    .host_op, .host_row, .host_value, .host_care,
    .host_match, .host_read_value, .host_read_care, .read_error,
    .ready, .fail, .code,
    .key, .care, .wd_z, .wd_o, .we, .access, .wl_in, .cal,
    .match, .rd_z, .rd_o
  );

  // results arrive one edge after the launch, so check the step launched two edges back
  int flag_errors = 0;
  int read_errors = 0;
  int done = 0;

  always @(posedge ready)
    $display("bank_host: calibration done at %0.2f ns, code %0d, fail %0d", $realtime, code, fail);

  always @(posedge clk) begin
    if (ready && step >= 2 && done == 0) begin
      int launched;
      launched = step - 2;
      if (launched >= FIRST_SEARCH && launched < FIRST_READ) begin
        if (host_match !== expected_flags[launched - FIRST_SEARCH]) begin
          flag_errors++;
          $display("bank_host: key %0d flags %b, expected %b", launched - FIRST_SEARCH, host_match,
                   expected_flags[launched - FIRST_SEARCH]);
        end
      end else if (launched >= FIRST_READ && launched < FIRST_READ + READS) begin
        if ({host_read_value, host_read_care} !== table_words[launched - FIRST_READ]
            || read_error !== 1'b0) begin
          read_errors++;
          $display("bank_host: row %0d read %b_%b, read error %b, expected %b", launched - FIRST_READ,
                   host_read_value, host_read_care, read_error, table_words[launched - FIRST_READ]);
        end
      end
      if (launched == FIRST_READ + READS - 1) begin
        done = 1;
        $display("bank_host: %0d of %0d searches and %0d of %0d reads as expected", SEARCHES - flag_errors,
                 SEARCHES, READS - read_errors, READS);
      end
    end
  end

endmodule
