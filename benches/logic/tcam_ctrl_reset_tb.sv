`timescale 1ns/1ps

module tcam_ctrl_reset_tb;

  localparam int OUTPUTS = 15;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;

  logic [1:0]  host_op = 'x;
  logic [3:0]  host_row = 'x;
  logic [15:0] host_value = 'x;
  logic [15:0] host_care = 'x;
  logic [17:0] match = 'x;
  logic [15:0] rd_z = 'x;
  logic [15:0] rd_o = 'x;

  logic [15:0] host_match;
  logic [15:0] host_read_value;
  logic [15:0] host_read_care;
  logic        read_error;
  logic        ready;
  logic        fail;
  logic [2:0]  code;
  logic [15:0] key;
  logic [15:0] care;
  logic [15:0] wd_z;
  logic [15:0] wd_o;
  logic        we;
  logic        access;
  logic [18:0] wl_in;
  logic        cal;

  tcam_ctrl dut (
    .clk, .rst_n,
    .host_op, .host_row, .host_value, .host_care,
    .host_match, .host_read_value, .host_read_care, .read_error,
    .ready, .fail, .code,
    .key, .care, .wd_z, .wd_o, .we, .access, .wl_in, .cal,
    .match, .rd_z, .rd_o
  );

  // outputs sampled every 0.5 ns, between the clock edges, once reset has been asserted
  logic               watching = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  int                 samples = 0;

  function automatic logic [OUTPUTS-1:0] unknown_now();
    return {$isunknown(host_match), $isunknown(host_read_value), $isunknown(host_read_care), $isunknown(read_error),
            $isunknown(ready), $isunknown(fail), $isunknown(code), $isunknown(key), $isunknown(care),
            $isunknown(wd_z), $isunknown(wd_o), $isunknown(we), $isunknown(access), $isunknown(wl_in),
            $isunknown(cal)};
  endfunction

  function automatic string output_name(input int index);
    case (index)
      14: return "host_match";
      13: return "host_read_value";
      12: return "host_read_care";
      11: return "read_error";
      10: return "ready";
      9:  return "fail";
      8:  return "code";
      7:  return "key";
      6:  return "care";
      5:  return "wd_z";
      4:  return "wd_o";
      3:  return "we";
      2:  return "access";
      1:  return "wl_in";
      default: return "cal";
    endcase
  endfunction

  initial begin
    #1.1;
    forever begin
      if (watching) begin
        logic [OUTPUTS-1:0] now;
        samples++;
        now = unknown_now();
        for (int i = 0; i < OUTPUTS; i++)
          if (now[i] && !unknown[i])
            $display("logic: output %s unknown at %0.1f ns", output_name(i), $realtime);
        unknown |= now;
      end
      #0.5;
    end
  end

  // inputs: unknown, or toggling with unknown and floating bits
  int  seed = 3;
  byte inputs = "x";

  function automatic logic [31:0] noise();
    logic [31:0] bits;
    logic [31:0] unknown_bits;
    logic [31:0] floating_bits;
    bits          = $random(seed);
    unknown_bits  = $random(seed) & $random(seed);
    floating_bits = unknown_bits & $random(seed);
    for (int i = 0; i < 32; i++)
      if (floating_bits[i])
        bits[i] = 1'bz;
      else if (unknown_bits[i])
        bits[i] = 1'bx;
    return bits;
  endfunction

  initial begin
    forever begin
      case (inputs)
        "t": begin
          {host_op, host_row, host_value} = 22'(noise());
          host_care = 16'(noise());
          match     = 18'(noise());
          rd_z      = 16'(noise());
          rd_o      = 16'(noise());
        end
        "k": begin
          {host_op, host_row, host_value} = 22'($random(seed));
          host_care = 16'($random(seed));
          match     = 18'($random(seed));
          rd_z      = 16'($random(seed));
          rd_o      = 16'($random(seed));
        end
        default: begin
          {host_op, host_row, host_value, host_care} = 'x;
          {match, rd_z, rd_o} = 'x;
        end
      endcase
      #2.5;
    end
  end

  // the clock starts unknown and toggles from 3 ns
  initial begin
    #3;
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    #1;
    rst_n = 1'b0;
    watching = 1'b1;

    // reset with unknown, then toggling inputs
    #40;
    inputs = "t";
    #50;

    // release in the evaluation phase, inputs unknown through calibration and into service
    @(posedge clk);
    #2;
    inputs = "x";
    rst_n = 1'b1;
    repeat (30)
      @(posedge clk);
    inputs = "t";
    repeat (40)
      @(posedge clk);
    inputs = "k";
    repeat (40)
      @(posedge clk);

    // reset again in service, released into toggling inputs
    #3;
    rst_n = 1'b0;
    inputs = "t";
    repeat (3)
      @(posedge clk);
    #2;
    rst_n = 1'b1;
    repeat (30)
      @(posedge clk);

    // and once more inside calibration
    #1;
    rst_n = 1'b0;
    inputs = "x";
    repeat (2)
      @(posedge clk);
    #2;
    rst_n = 1'b1;
    repeat (10)
      @(posedge clk);
    #3;
    rst_n = 1'b0;
    #7;
    rst_n = 1'b1;
    repeat (30)
      @(posedge clk);

    $display("logic: %0d samples of %0d outputs", samples, OUTPUTS);
    $display("logic.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
