`timescale 1ns/1ps

module tcam_ctrl_tb;

  localparam realtime     HALF_PERIOD   = 5.0;
  localparam logic [15:0] PATTERN       = 16'hA5C3;
  localparam logic [15:0] MISMATCH      = 16'h25C3;
  localparam logic [2:0]  DEFAULT_CODE  = 3'd2;
  localparam int          CLOSED_CYCLES = 18;
  localparam int          LOG_SIZE      = 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;

  logic [1:0]  host_op = '0;
  logic [3:0]  host_row = '0;
  logic [15:0] host_value = '0;
  logic [15:0] host_care = '0;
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
  logic [17:0] match;
  logic [15:0] rd_z;
  logic [15:0] rd_o;

  always #(HALF_PERIOD) clk = ~clk;

  tcam_ctrl dut (
    .clk, .rst_n,
    .host_op, .host_row, .host_value, .host_care,
    .host_match, .host_read_value, .host_read_care, .read_error,
    .ready, .fail, .code,
    .key, .care, .wd_z, .wd_o, .we, .access, .wl_in, .cal,
    .match, .rd_z, .rd_o
  );

  bank_model #(.EVALUATION(HALF_PERIOD), .PATTERN(PATTERN), .MISMATCH(MISMATCH)) bank (
    .clk, .key, .care, .wd_z, .wd_o, .we, .access, .wl_in, .code, .cal,
    .match, .rd_z, .rd_o
  );

  // checks
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  string case_name = "power-up";

  function automatic void check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("logic: failed check in case %s: %s", case_name, what);
    end
  endfunction

  function automatic logic [15:0] known(input logic [15:0] bits);
    logic [15:0] result;
    for (int i = 0; i < 16; i++)
      result[i] = bits[i] === 1'b1;
    return result;
  endfunction

  // bank operations seen during calibration, idle cycles left out
  logic        logging = 1'b0;
  int          log_count = 0;
  byte         log_kind [LOG_SIZE];
  logic [18:0] log_rows [LOG_SIZE];
  logic [15:0] log_z [LOG_SIZE];
  logic [15:0] log_o [LOG_SIZE];
  logic [15:0] log_key [LOG_SIZE];
  logic [15:0] log_care [LOG_SIZE];
  logic [2:0]  log_code [LOG_SIZE];

  function automatic byte bank_operation();
    if (access === 1'b1 && we === 1'b1)
      return "w";
    if (access === 1'b1 && we === 1'b0)
      return "r";
    if (access === 1'b0 && we === 1'b0 && wl_in === '0)
      return care === '0 ? "i" : "s";
    return "?";
  endfunction

  always @(posedge clk) begin
    if (logging && bank_operation() != "i") begin
      if (log_count < LOG_SIZE) begin
        log_kind[log_count] = bank_operation();
        log_rows[log_count] = wl_in;
        log_z[log_count]    = wd_z;
        log_o[log_count]    = wd_o;
        log_key[log_count]  = key;
        log_care[log_count] = care;
        log_code[log_count] = code;
      end
      log_count++;
    end
  end

  // host requests in service, two deep: one driven, one launched and awaiting its result
  logic        serving = 1'b0;
  logic [2:0]  service_code;
  logic        service_fail;
  byte         driven_kind = "i";
  logic [3:0]  driven_row;
  logic [15:0] driven_value;
  logic [15:0] driven_care;
  logic [15:0] driven_flags;
  logic [15:0] driven_read_value;
  logic [15:0] driven_read_care;
  logic        driven_read_error;
  byte         launched_kind = "i";
  logic [3:0]  launched_row;
  logic [15:0] launched_value;
  logic [15:0] launched_care;
  logic [15:0] launched_flags;
  logic [15:0] launched_read_value;
  logic [15:0] launched_read_care;
  logic        launched_read_error;

  // the table as the host wrote it, and trits corrupted to z = o = 1
  logic [15:0] table_value [16];
  logic [15:0] table_care [16];
  logic [15:0] table_corrupt [16];

  task automatic forget_table();
    for (int row = 0; row < 16; row++) begin
      table_value[row]   = '0;
      table_care[row]    = '0;
      table_corrupt[row] = '0;
    end
  endtask

  function automatic logic [15:0] expected_flags(input logic [15:0] value, input logic [15:0] mask);
    logic [15:0] flags;
    for (int row = 0; row < 16; row++) begin
      flags[row] = 1'b1;
      for (int k = 0; k < 16; k++)
        if (mask[k] && (table_corrupt[row][k] || (table_care[row][k] && table_value[row][k] != value[k])))
          flags[row] = 1'b0;
    end
    return flags;
  endfunction

  // bank inputs of the launched request, at the rising edge that evaluates it
  always @(posedge clk) begin
    if (serving) begin
      check(code === service_code && fail === service_fail && ready === 1'b1 && cal === 1'b0,
            $sformatf("code %0d fail %b ready %b cal %b in service, expected code %0d fail %b", code, fail, ready,
                      cal, service_code, service_fail));
      case (launched_kind)
        "w": check(access === 1'b1 && we === 1'b1 && wl_in === 19'(1) << launched_row
                   && wd_z === (launched_care & ~launched_value) && wd_o === (launched_care & launched_value),
                   $sformatf("write of row %0d launched as access %b we %b wl_in %h wd_z %h wd_o %h", launched_row,
                             access, we, wl_in, wd_z, wd_o));
        "r": check(access === 1'b1 && we === 1'b0 && wl_in === 19'(1) << launched_row,
                   $sformatf("read of row %0d launched as access %b we %b wl_in %h", launched_row, access, we, wl_in));
        "s": check(access === 1'b0 && we === 1'b0 && wl_in === '0 && care === launched_care
                   && (key & care) === (launched_value & launched_care),
                   $sformatf("search %h/%h launched as access %b we %b wl_in %h key %h care %h", launched_value,
                             launched_care, access, we, wl_in, key, care));
        default: check(access === 1'b0 && we === 1'b0 && wl_in === '0 && care === '0,
                       $sformatf("idle launched as access %b we %b wl_in %h care %h", access, we, wl_in, care));
      endcase
    end
  end

  task automatic check_launched_result();
    case (launched_kind)
      "s": check(host_match === launched_flags,
                 $sformatf("search %h/%h returned %b, expected %b", launched_value, launched_care, host_match,
                           launched_flags));
      "r": check(host_read_value === launched_read_value && host_read_care === launched_read_care
                 && read_error === launched_read_error,
                 $sformatf("read of row %0d returned %h/%h read_error %b, expected %h/%h read_error %b", launched_row,
                           host_read_value, host_read_care, read_error, launched_read_value, launched_read_care,
                           launched_read_error));
      default: ;
    endcase
  endtask

  // one host request a cycle, driven after the falling edge that launches the one before it
  task automatic request(input byte kind, input logic [3:0] row, input logic [15:0] value, input logic [15:0] mask);
    logic [3:0]  known_row;
    logic [15:0] known_value;
    logic [15:0] known_mask;

    @(negedge clk);
    #1;
    check_launched_result();
    launched_kind       = driven_kind;
    launched_row        = driven_row;
    launched_value      = driven_value;
    launched_care       = driven_care;
    launched_flags      = driven_flags;
    launched_read_value = driven_read_value;
    launched_read_care  = driven_read_care;
    launched_read_error = driven_read_error;

    known_row   = 4'(known(16'(row)));
    known_value = known(value);
    known_mask  = known(mask);
    driven_kind  = kind;
    driven_row   = known_row;
    driven_value = known_value;
    driven_care  = known_mask;
    case (kind)
      "w": begin
        host_op = 2'd1;
        table_value[known_row]   = known_value;
        table_care[known_row]    = known_mask;
        table_corrupt[known_row] = '0;
      end
      "s": begin
        host_op = 2'd2;
        driven_flags = expected_flags(known_value, known_mask);
      end
      "r": begin
        host_op = 2'd3;
        driven_read_care  = table_care[known_row] & ~table_corrupt[known_row];
        driven_read_value = table_value[known_row] & driven_read_care;
        driven_read_error = |table_corrupt[known_row];
      end
      default: host_op = 2'd0;
    endcase
    host_row   = row;
    host_value = value;
    host_care  = mask;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles)
      request("i", '0, '0, '0);
  endtask

  task automatic corrupt(input int row, input int trit);
    bank.z[row][trit] = 1'b1;
    bank.o[row][trit] = 1'b1;
    table_corrupt[row][trit] = 1'b1;
  endtask

  // reset, asserted in the evaluation phase
  task automatic reset_pulse();
    @(posedge clk);
    #2;
    rst_n   = 1'b0;
    serving = 1'b0;
    logging = 1'b0;
    driven_kind   = "i";
    launched_kind = "i";
    #0.1;
    check(ready === 1'b0 && cal === 1'b1 && fail === 1'b0 && code === DEFAULT_CODE,
          $sformatf("ready %b cal %b fail %b code %0d in reset", ready, cal, fail, code));
    check(we === 1'b0 && access === 1'b0 && wl_in === '0 && key === '0 && care === '0 && wd_z === '0
          && wd_o === '0, $sformatf("bank inputs active in reset, we %b access %b wl_in %h care %h", we, access,
                                     wl_in, care));
    check(host_match === '0 && host_read_value === '0 && host_read_care === '0 && read_error === 1'b0,
          "host results not cleared in reset");
    repeat (2)
      @(posedge clk);
    #2;
    forget_table();
    log_count = 0;
    logging   = 1'b1;
    rst_n     = 1'b1;
  endtask

  // host requests while the port is closed, and the edges until ready
  task automatic closed_port(input int edges, output int ready_edge);
    int seed;
    seed = 7 + cases;
    ready_edge = 0;
    for (int edge_count = 1; edge_count <= edges && ready_edge == 0; edge_count++) begin
      @(negedge clk);
      #1;
      if (ready === 1'b1) begin
        ready_edge = edge_count;
      end else begin
        check(ready === 1'b0 && cal === 1'b1,
              $sformatf("ready %b cal %b at falling edge %0d of calibration", ready, cal, edge_count));
        check(host_match === '0 && host_read_value === '0 && host_read_care === '0 && read_error === 1'b0,
              $sformatf("host result changed at falling edge %0d of calibration", edge_count));
        host_op    = 2'($random(seed));
        host_row   = 4'($random(seed));
        host_value = 16'($random(seed));
        host_care  = 16'($random(seed));
        if (edge_count % 5 == 0)
          host_op = 2'bx1;
      end
    end
  endtask

  // calibration sequence, from the operations logged since reset
  task automatic check_sequence();
    int          index;
    logic [15:0] cleared;
    int          timing_writes;
    int          r0_writes;
    int          r1_writes;
    logic [1:0]  released;
    logic [15:0] table_rows;

    check(log_count <= LOG_SIZE, $sformatf("%0d bank operations in calibration", log_count));
    index = 0;
    cleared = '0;
    timing_writes = 0;
    r0_writes = 0;
    r1_writes = 0;

    // clear, T and the replicas
    while (index < log_count && index < LOG_SIZE && log_kind[index] != "s") begin
      if (log_kind[index] != "w") begin
        check(1'b0, $sformatf("operation %0d of calibration is %s before the searches", index, log_kind[index]));
      end else if (log_rows[index][15:0] != '0) begin
        // count from a copy, because Icarus miscounts a part-select of an array word
        table_rows = log_rows[index][15:0];
        check(log_rows[index][18:16] === '0 && $countones(table_rows) == 4
              && (table_rows & cleared) === '0 && log_z[index] === '0 && log_o[index] === '0,
              $sformatf("clear write %0d of rows %h with %h/%h, rows cleared before %h", index, log_rows[index],
                        log_z[index], log_o[index], cleared));
        cleared |= log_rows[index][15:0];
      end else begin
        if (log_rows[index][18]) begin
          timing_writes++;
          check(log_z[index][15:12] === 4'b1000 && log_o[index][15:12] === 4'b0000,
                $sformatf("T written with %h/%h", log_z[index], log_o[index]));
        end
        if (log_rows[index][16]) begin
          r0_writes++;
          check(log_z[index] === '0 && log_o[index] === '0,
                $sformatf("R0 written with %h/%h", log_z[index], log_o[index]));
        end
        if (log_rows[index][17]) begin
          r1_writes++;
          check(log_z[index] === ~MISMATCH && log_o[index] === MISMATCH,
                $sformatf("R1 written with %h/%h", log_z[index], log_o[index]));
        end
        check(log_rows[index][18:16] != '0 && !$isunknown(log_rows[index]),
              $sformatf("write %0d with word lines %h", index, log_rows[index]));
      end
      index++;
    end
    check(cleared === 16'hffff, $sformatf("rows %h cleared before the searches", cleared));
    check(timing_writes == 1 && r0_writes == 1 && r1_writes == 1,
          $sformatf("%0d writes of T, %0d of R0, %0d of R1 before the searches", timing_writes, r0_writes, r1_writes));

    // one search of the pattern at each code
    for (int c = 0; c < 8; c++) begin
      if (index < log_count && index < LOG_SIZE) begin
        check(log_kind[index] == "s" && log_key[index] === PATTERN && log_care[index] === 16'hffff
              && log_code[index] === 3'(c),
              $sformatf("operation %0d of calibration is %s of %h/%h at code %0d, expected the search at code %0d",
                        index, log_kind[index], log_key[index], log_care[index], log_code[index], c));
      end else begin
        check(1'b0, $sformatf("no search at code %0d", c));
      end
      index++;
    end

    // replicas back to X
    released = '0;
    while (index < log_count && index < LOG_SIZE) begin
      check(log_kind[index] == "w" && log_rows[index][18] === 1'b0 && log_rows[index][15:0] === '0
            && log_rows[index][17:16] !== '0 && log_z[index] === '0 && log_o[index] === '0,
            $sformatf("operation %0d after the searches is %s of rows %h with %h/%h", index, log_kind[index],
                      log_rows[index], log_z[index], log_o[index]));
      released |= log_rows[index][17:16];
      index++;
    end
    check(released === 2'b11, $sformatf("replicas %b written to X after the searches", released));
  endtask

  // bank contents after calibration
  task automatic check_contents();
    for (int row = 0; row < 16; row++)
      check(bank.z[row] === '0 && bank.o[row] === '0,
            $sformatf("row %0d holds %h/%h after calibration", row, bank.z[row], bank.o[row]));
    check(bank.z[18][15:12] === 4'b1000 && bank.o[18][15:12] === 4'b0000,
          $sformatf("T holds %h/%h after calibration", bank.z[18], bank.o[18]));
    for (int row = 16; row < 18; row++)
      check(bank.z[row] === '0 && bank.o[row] === '0,
            $sformatf("R%0d holds %h/%h after calibration", row - 16, bank.z[row], bank.o[row]));
  endtask

  // From reset release to ready. Two answers are given where a flag changes at the capturing edge;
  // answer_b < 0 allows one only.
  task automatic finish_calibration(input int answer_a, input logic fail_a, input int answer_b, input logic fail_b);
    int    ready_edge;
    string expected;

    closed_port(40, ready_edge);
    host_op    = '0;
    host_row   = '0;
    host_value = '0;
    host_care  = '0;
    check(ready_edge == CLOSED_CYCLES,
          $sformatf("ready rose at falling edge %0d after reset, expected %0d", ready_edge, CLOSED_CYCLES));
    check(cal === 1'b0, "cal still high with ready");
    check(!$isunknown(code) && !$isunknown(fail), $sformatf("unknown result, code %b fail %b", code, fail));
    expected = $sformatf("code %0d fail %b", answer_a, fail_a);
    if (answer_b >= 0)
      expected = {expected, $sformatf(" or code %0d fail %b", answer_b, fail_b)};
    check((code === 3'(answer_a) && fail === fail_a) || (answer_b >= 0 && code === 3'(answer_b) && fail === fail_b),
          $sformatf("code %0d fail %b, expected %s", code, fail, expected));

    // the launch at the edge that raised ready is still calibration's
    @(posedge clk);
    #0.1;
    logging = 1'b0;
    check_sequence();
    check_contents();
    service_code = code;
    service_fail = fail;
    serving      = 1'b1;
  endtask

  task automatic calibrate(input string name, input string r0, input string r1, input int answer_a,
                           input logic fail_a, input int answer_b, input logic fail_b);
    case_name = name;
    cases++;
    bank.set_replica_flags(r0, r1);
    reset_pulse();
    finish_calibration(answer_a, fail_a, answer_b, fail_b);
  endtask

  // table with cared words, words with X trits in whole segments and scattered, and reads of every row
  task automatic serve_table();
    int          seed;
    logic [15:0] value;
    logic [15:0] mask;

    seed = 11;
    for (int row = 0; row < 16; row++) begin
      value = 16'($random(seed));
      if (row < 8)
        mask = 16'hffff;
      else if (row < 12)
        mask = ~(16'h000f << 4 * (row - 8)) & ~(16'h0100 << (row - 8));
      else
        mask = 16'($random(seed)) | 16'h8001;
      request("w", 4'(row), value, mask);
    end

    // each word as a key, then with care 0 columns, a flipped bit and a masked flipped bit
    for (int row = 0; row < 16; row++) begin
      request("s", '0, table_value[row], 16'hffff);
      request("s", '0, table_value[row], table_care[row] & 16'h5aff);
      request("s", '0, table_value[row] ^ (16'd1 << row), 16'hffff);
      request("s", '0, table_value[row] ^ (16'd1 << row), ~(16'd1 << row));
    end
    request("s", '0, 16'hffff, '0);
    for (int i = 0; i < 8; i++)
      request("s", '0, 16'($random(seed)), 16'($random(seed)));

    for (int row = 0; row < 16; row++)
      request("r", 4'(row), '0, '0);

    // back to back: write, search and read the same row
    request("w", 4'd3, 16'h1234, 16'hff0f);
    request("s", '0, 16'h1274, 16'hffff);
    request("r", 4'd3, '0, '0);
    request("s", '0, 16'h1234, 16'hf0ff);
    request("w", 4'd3, 16'hbeef, 16'hffff);
    request("r", 4'd3, '0, '0);
    idle(2);
    request("s", '0, 16'hbeef, 16'hffff);

    // unknown host bits are taken as 0
    request("s", '0, 16'hbexf, 16'hffff);
    request("s", '0, table_value[9], table_care[9] | 16'h00x0);
    request("r", 4'b1x01, '0, '0);
    request("w", 4'b01x0, 16'h0f0x, 16'hxfff);
    request("r", 4'd4, '0, '0);
    idle(2);
  endtask

  // z = o = 1 read back raises read_error and reads as X
  task automatic serve_corrupted();
    idle(2);
    corrupt(5, 7);
    corrupt(12, 0);
    request("r", 4'd5, '0, '0);
    request("r", 4'd4, '0, '0);
    request("r", 4'd12, '0, '0);
    request("s", '0, table_value[5], 16'hffff);
    request("s", '0, table_value[5], 16'hff7f);
    request("s", '0, ~table_value[5], 16'h0080);
    request("s", '0, table_value[12], 16'hfffe);
    request("w", 4'd5, 16'h5a5a, 16'hffff);
    request("r", 4'd5, '0, '0);
    request("s", '0, 16'h5a5a, 16'hffff);
    request("r", 4'd12, '0, '0);
    idle(2);
  endtask

  task automatic serve_short();
    request("w", 4'd0, 16'hc0de, 16'hffff);
    request("w", 4'd15, 16'h00ff, 16'h0ff0);
    request("s", '0, 16'hc0de, 16'hffff);
    request("s", '0, 16'h0af5, 16'hffff);
    request("r", 4'd0, '0, '0);
    request("r", 4'd15, '0, '0);
    request("r", 4'd7, '0, '0);
    request("s", '0, 16'h1111, 16'hffff);
    idle(2);
  endtask

  initial begin
    // calibration outcomes, replica flags for codes 0 to 7
    calibrate("window_inside", "00111111", "00000011", 3, 1'b0, -1, 1'b0);
    serve_table();
    serve_corrupted();

    // reset in service, with a write in flight
    case_name = "reset_in_service";
    cases++;
    request("w", 4'd6, 16'h6666, 16'hffff);
    idle(1);
    bank.set_replica_flags("11111111", "00001111");
    reset_pulse();
    finish_calibration(1, 1'b0, -1, 1'b0);
    serve_short();

    calibrate("window_lower_edge", "11111111", "00001111", 1, 1'b0, -1, 1'b0);
    calibrate("window_upper_edge", "00001111", "00000000", 5, 1'b0, -1, 1'b0);
    calibrate("equal_runs", "01111110", "00011001", 1, 1'b0, -1, 1'b0);
    calibrate("longer_second_run", "11011111", "00000001", 4, 1'b0, -1, 1'b0);
    calibrate("single_code", "00000011", "00000001", 6, 1'b0, -1, 1'b0);
    calibrate("every_code", "11111111", "00000000", 3, 1'b0, -1, 1'b0);
    calibrate("no_code", "00001111", "00001111", DEFAULT_CODE, 1'b1, -1, 1'b0);
    serve_short();
    calibrate("crossed_flags", "00000000", "11111111", DEFAULT_CODE, 1'b1, -1, 1'b0);

    // unknown flags never count as a pass
    calibrate("unknown_flags", "x1111111", "000x0001", 5, 1'b0, -1, 1'b0);
    calibrate("unknown_everywhere", "xxxxxxxx", "xxxxxxxx", DEFAULT_CODE, 1'b1, -1, 1'b0);
    serve_short();

    // flags that change at the capturing edge, either level is a valid answer
    calibrate("r1_falls_at_edge_seen", "01111111", "00000f11", 3, 1'b0, 2, 1'b0);
    calibrate("r1_falls_at_edge_late", "01111111", "00000F11", 3, 1'b0, 2, 1'b0);
    calibrate("r0_falls_at_edge_late", "0F111111", "00000111", 3, 1'b0, 2, 1'b0);
    calibrate("r1_rises_at_edge_seen", "11111111", "00r01111", 0, 1'b0, 1, 1'b0);
    calibrate("r0_rises_at_edge_late", "R1111111", "00000011", 2, 1'b0, 3, 1'b0);

    // reset in the searches of one calibration, then a calibration with other flags
    case_name = "reset_in_calibration";
    cases++;
    bank.set_replica_flags("11111111", "00000000");
    reset_pulse();
    repeat (12)
      @(negedge clk);
    bank.set_replica_flags("00000011", "00000001");
    reset_pulse();
    finish_calibration(6, 1'b0, -1, 1'b0);
    serve_short();

    $display("logic: %0d checks in %0d cases", checks, cases);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    $display("logic: time-out");
    $fatal(1);
  end

endmodule
