`timescale 1ns/1ps

module bank_model #(
  parameter realtime     EVALUATION = 5.0,
  parameter realtime     SETTLE     = 2.0,
  parameter realtime     HOLD       = 0.3,
  parameter logic [15:0] PATTERN    = 16'hA5C3,
  parameter logic [15:0] MISMATCH   = 16'h25C3,
  parameter int          SEED       = 1
) (
  input  logic        clk,
  input  logic [15:0] key,
  input  logic [15:0] care,
  input  logic [15:0] wd_z,
  input  logic [15:0] wd_o,
  input  logic        we,
  input  logic        access,
  input  logic [18:0] wl_in,
  input  logic [2:0]  code,
  input  logic        cal,
  output logic [17:0] match,
  output logic [15:0] rd_z,
  output logic [15:0] rd_o
);

  localparam int ROWS = 19;
  localparam int R0 = 16;
  localparam int R1 = 17;

  logic [15:0] z [ROWS];
  logic [15:0] o [ROWS];

  // replica flags at each keeper code, as characters:
  //   0, 1, x  level for the whole evaluation
  //   f, r     falls or rises exactly at the capturing edge, new level seen by the capture
  //   F, R     falls or rises exactly at the capturing edge, old level seen by the capture
  byte r0_flags [8];
  byte r1_flags [8];

  initial begin
    int seed;
    seed = SEED;
    // power-up contents, z = o = 1 included
    for (int row = 0; row < ROWS; row++) begin
      z[row] = 16'($random(seed));
      o[row] = 16'($random(seed));
    end
    for (int c = 0; c < 8; c++) begin
      r0_flags[c] = "1";
      r1_flags[c] = "0";
    end
    match = '1;
    rd_z  = 'x;
    rd_o  = 'x;
  end

  task automatic set_replica_flags(input string r0, input string r1);
    for (int c = 0; c < 8; c++) begin
      r0_flags[c] = r0[c];
      r1_flags[c] = r1[c];
    end
  endtask

  function automatic logic row_match(input logic [15:0] row_z, input logic [15:0] row_o,
                                     input logic [15:0] search_key, input logic [15:0] search_care);
    logic [15:0] sl;
    logic [15:0] slb;
    sl  = search_key & search_care;
    slb = ~search_key & search_care;
    return ((row_z & sl) | (row_o & slb)) == '0;
  endfunction

  function automatic logic level_before(input byte flag);
    case (flag)
      "0", "r", "R": return 1'b0;
      "1", "f", "F": return 1'b1;
      default:       return 1'bx;
    endcase
  endfunction

  function automatic logic level_after(input byte flag);
    case (flag)
      "0", "f", "F": return 1'b0;
      "1", "r", "R": return 1'b1;
      default:       return 1'bx;
    endcase
  endfunction

  function automatic logic seen_late(input byte flag);
    return flag == "F" || flag == "R";
  endfunction

  always @(posedge clk) begin : evaluate
    logic [17:0] settled;
    logic [17:0] at_edge;
    logic [1:0]  old_seen;
    logic        reading;
    logic [15:0] read_z;
    logic [15:0] read_o;
    logic        calibrating;

    // write
    if (access === 1'b1 && we === 1'b1) begin
      for (int row = 0; row < ROWS; row++) begin
        if (wl_in[row] === 1'b1) begin
          z[row] = wd_z;
          o[row] = wd_o;
        end else if (wl_in[row] !== 1'b0) begin
          z[row] = 'x;
          o[row] = 'x;
        end
      end
    end

    // read, one word line
    reading = access === 1'b1 && we === 1'b0;
    read_z  = 'x;
    read_o  = 'x;
    if (reading && $onehot(wl_in) && !$isunknown(wl_in)) begin
      for (int row = 0; row < ROWS; row++) begin
        if (wl_in[row]) begin
          read_z = z[row];
          read_o = o[row];
        end
      end
    end

    // search
    for (int row = 0; row < 16; row++)
      settled[row] = row_match(z[row], o[row], key, care);

    calibrating = cal === 1'b1 && access === 1'b0 && we === 1'b0 && care === 16'hffff && key === PATTERN
                  && z[R0] === 16'h0000 && o[R0] === 16'h0000 && z[R1] === ~MISMATCH && o[R1] === MISMATCH;
    old_seen = '0;
    if (cal !== 1'b1) begin
      // replicas held in precharge in service
      settled[R1:R0] = 2'b11;
    end else if (!calibrating) begin
      settled[R0] = row_match(z[R0], o[R0], key, care);
      settled[R1] = row_match(z[R1], o[R1], key, care);
    end else if ($isunknown(code)) begin
      settled[R1:R0] = 2'bxx;
    end else begin
      settled[R0] = level_before(r0_flags[code]);
      settled[R1] = level_before(r1_flags[code]);
      at_edge[R0]  = level_after(r0_flags[code]);
      at_edge[R1]  = level_after(r1_flags[code]);
      old_seen       = {seen_late(r1_flags[code]), seen_late(r0_flags[code])};
    end
    if (!calibrating || $isunknown(code))
      at_edge[R1:R0] = settled[R1:R0];
    at_edge[15:0] = settled[15:0];

    match = 'x;
    rd_z  = 'x;
    rd_o  = 'x;
    #(SETTLE);
    match = settled;
    if (reading) begin
      rd_z = read_z;
      rd_o = read_o;
    end

    // The change lands in the same time step as the falling edge. A blocking assignment here runs
    // before the capturing flops, so they see the new level; a nonblocking one runs after them.
    #(EVALUATION - SETTLE);
    for (int row = R0; row <= R1; row++) begin
      if (old_seen[row - R0])
        match[row] <= at_edge[row];
      else
        match[row] = at_edge[row];
    end

    #(HOLD);
    match = '1;
    rd_z  = 'x;
    rd_o  = 'x;
  end

endmodule
