`timescale 1ns/1ps

module tcam_ctrl #(
  parameter logic [2:0]  DEFAULT_CODE = 3'd2,
  parameter logic [15:0] PATTERN      = 16'hA5C3,
  parameter logic [15:0] R0_VALUE     = PATTERN,
  parameter logic [15:0] R0_CARE      = 16'h0000,
  parameter int          MISS_TRIT    = 15
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [1:0]  host_op,
  input  logic [3:0]  host_row,
  input  logic [15:0] host_value,
  input  logic [15:0] host_care,
  output logic [15:0] host_match,
  output logic [15:0] host_read_value,
  output logic [15:0] host_read_care,
  output logic        read_error,
  output logic        ready,
  output logic        fail,
  output logic [2:0]  code,

  output logic [15:0] key,
  output logic [15:0] care,
  output logic [15:0] wd_z,
  output logic [15:0] wd_o,
  output logic        we,
  output logic        access,
  output logic [18:0] wl_in,
  output logic        cal,
  input  logic [17:0] match,
  input  logic [15:0] rd_z,
  input  logic [15:0] rd_o
);

  localparam logic [1:0] OP_IDLE   = 2'd0;
  localparam logic [1:0] OP_WRITE  = 2'd1;
  localparam logic [1:0] OP_SEARCH = 2'd2;
  localparam logic [1:0] OP_READ   = 2'd3;

  localparam logic [15:0] MISS_PATTERN = PATTERN ^ (16'd1 << MISS_TRIT);

  // calibration steps, one launch per falling edge
  localparam logic [4:0] STEP_TIMING  = 5'd4;
  localparam logic [4:0] STEP_R0      = 5'd5;
  localparam logic [4:0] STEP_R1      = 5'd6;
  localparam logic [4:0] STEP_SEARCH  = 5'd7;
  localparam logic [4:0] STEP_RELEASE = 5'd15;

  // a search launched at step s is in the second synchroniser flop at step s + 3
  localparam logic [4:0] STEP_FIRST_RESULT = STEP_SEARCH + 5'd3;
  localparam logic [4:0] STEP_DECIDE       = STEP_FIRST_RESULT + 5'd7;

  logic [4:0]  step;
  logic [1:0]  replica_meta;
  logic [1:0]  replica_sync;
  logic [7:0]  passed;
  logic [7:0]  passed_next;
  logic [2:0]  chosen;
  logic        any_pass;
  logic [1:0]  launched;
  logic        r0_match;
  logic        r1_match;
  logic [1:0]  op;
  logic [3:0]  row;
  logic [15:0] value;
  logic [15:0] mask;
  logic [15:0] match_captured;
  logic [15:0] rd_z_captured;
  logic [15:0] rd_o_captured;
  logic        search_done;
  logic        read_done;
  logic [15:0] flags;
  logic [15:0] read_z;
  logic [15:0] read_o;
  logic [15:0] match_held;
  logic [15:0] read_value_held;
  logic [15:0] read_care_held;
  logic        read_error_held;

  // An unknown input bit is taken as 0 (a metastable flop settles to some level), so no
  // unknown from the bank or the host can reach an output. This is a wire in synthesis.
  function automatic logic [17:0] resolve(input logic [17:0] bits);
    logic [17:0] known;
    for (int i = 0; i < 18; i++) begin
      if (bits[i])
        known[i] = 1'b1;
      else
        known[i] = 1'b0;
    end
    return known;
  endfunction

  assign op     = 2'(resolve(18'(host_op)));
  assign row    = 4'(resolve(18'(host_row)));
  assign value  = 16'(resolve(18'(host_value)));
  assign mask   = 16'(resolve(18'(host_care)));
  assign flags  = 16'(resolve(18'(match_captured)));
  assign read_z = 16'(resolve(18'(rd_z_captured)));
  assign read_o = 16'(resolve(18'(rd_o_captured)));

  assign r0_match = replica_sync[0];
  assign r1_match = replica_sync[1];

  // pass bits
  always_comb begin
    passed_next = passed;
    if (step >= STEP_FIRST_RESULT && step <= STEP_DECIDE) begin
      // an unknown flag makes the condition unknown, which counts as a failure
      if (r0_match && !r1_match)
        passed_next[3'(step - STEP_FIRST_RESULT)] = 1'b1;
    end
  end

  // middle of the longest passing run, first run on a tie
  always_comb begin
    logic [3:0] run_length;
    logic [2:0] run_start;
    logic [3:0] best_length;
    logic [2:0] best_start;
    logic [2:0] half;

    run_length  = '0;
    run_start   = '0;
    best_length = '0;
    best_start  = '0;
    for (int c = 0; c < 8; c++) begin
      if (passed_next[c]) begin
        if (run_length == 4'd0)
          run_start = 3'(c);
        run_length = run_length + 4'd1;
        if (run_length > best_length) begin
          best_length = run_length;
          best_start  = run_start;
        end
      end else begin
        run_length = '0;
      end
    end
    any_pass = best_length != 4'd0;
    half     = any_pass ? 3'((best_length - 4'd1) >> 1) : 3'd0;
    chosen   = best_start + half;
  end

  // replica flags, two-flop synchroniser
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      replica_meta <= '0;
      replica_sync <= '0;
    end else begin
      replica_meta <= match[17:16];
      replica_sync <= replica_meta;
    end
  end

  // calibration sequence and code
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step   <= '0;
      passed <= '0;
      code   <= DEFAULT_CODE;
      cal    <= 1'b1;
      ready  <= 1'b0;
      fail   <= 1'b0;
    end else if (!ready) begin
      step   <= step + 5'd1;
      passed <= passed_next;
      if (step >= STEP_SEARCH && step < STEP_RELEASE)
        code <= 3'(step - STEP_SEARCH);
      if (step == STEP_DECIDE) begin
        cal   <= 1'b0;
        ready <= 1'b1;
        fail  <= !any_pass;
        code  <= any_pass ? chosen : DEFAULT_CODE;
      end
    end
  end

  // bank inputs, launched at the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      key      <= '0;
      care     <= '0;
      wd_z     <= '0;
      wd_o     <= '0;
      we       <= 1'b0;
      access   <= 1'b0;
      wl_in    <= '0;
      launched <= OP_IDLE;
    end else begin
      key      <= '0;
      care     <= '0;
      wd_z     <= '0;
      wd_o     <= '0;
      we       <= 1'b0;
      access   <= 1'b0;
      wl_in    <= '0;
      launched <= OP_IDLE;

      if (!ready) begin
        if (step < STEP_TIMING) begin
          we     <= 1'b1;
          access <= 1'b1;
          wl_in  <= 19'hf << {step[1:0], 2'b00};
        end else if (step == STEP_TIMING) begin
          // T has cells only under columns 12 to 15, its farthest (15) holding 0
          we     <= 1'b1;
          access <= 1'b1;
          wl_in  <= 19'd1 << 18;
          wd_z   <= 16'h8000;
        end else if (step == STEP_R0) begin
          we     <= 1'b1;
          access <= 1'b1;
          wl_in  <= 19'd1 << 16;
          wd_z   <= R0_CARE & ~R0_VALUE;
          wd_o   <= R0_CARE & R0_VALUE;
        end else if (step == STEP_R1) begin
          we     <= 1'b1;
          access <= 1'b1;
          wl_in  <= 19'd1 << 17;
          wd_z   <= ~MISS_PATTERN;
          wd_o   <= MISS_PATTERN;
        end else if (step < STEP_RELEASE) begin
          key    <= PATTERN;
          care   <= '1;
        end else if (step == STEP_RELEASE) begin
          we     <= 1'b1;
          access <= 1'b1;
          wl_in  <= 19'h3 << 16;
        end
      end else begin
        case (op)
          OP_WRITE: begin
            we     <= 1'b1;
            access <= 1'b1;
            wl_in  <= 19'd1 << row;
            wd_z   <= mask & ~value;
            wd_o   <= mask & value;
          end
          OP_SEARCH: begin
            key      <= value & mask;
            care     <= mask;
            launched <= OP_SEARCH;
          end
          OP_READ: begin
            access   <= 1'b1;
            wl_in    <= 19'd1 << row;
            launched <= OP_READ;
          end
          default: ;
        endcase
      end
    end
  end

  // results, captured at the falling edge that ends the evaluation
  // The bank data go straight into flops and are decoded after them, because the bank holds
  // them only about 1.3 ns past the falling edge at ff and no logic fits ahead of the capture.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match_captured <= '0;
      rd_z_captured  <= '0;
      rd_o_captured  <= '0;
      search_done    <= 1'b0;
      read_done      <= 1'b0;
    end else begin
      match_captured <= match[15:0];
      rd_z_captured  <= rd_z;
      rd_o_captured  <= rd_o;
      search_done    <= launched == OP_SEARCH;
      read_done      <= launched == OP_READ;
    end
  end

  // host results, held until the next search or read
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match_held      <= '0;
      read_value_held <= '0;
      read_care_held  <= '0;
      read_error_held <= 1'b0;
    end else begin
      match_held      <= host_match;
      read_value_held <= host_read_value;
      read_care_held  <= host_read_care;
      read_error_held <= read_error;
    end
  end

  assign host_match      = search_done ? flags : match_held;
  assign host_read_care  = read_done ? read_z ^ read_o : read_care_held;
  assign host_read_value = read_done ? read_o & ~read_z : read_value_held;
  assign read_error      = read_done ? |(read_z & read_o) : read_error_held;

endmodule
