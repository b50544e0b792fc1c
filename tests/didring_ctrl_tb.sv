// didring control decode test
`timescale 1ps / 1ps

module didring_ctrl_tb;

  localparam realtime LSB       = 125.0;
  localparam realtime PERIOD    = 1000.0;
  localparam realtime T_P       = 175.0;
  localparam realtime D_DELAY   = 350.0;
  localparam realtime HALT_DLY  = 750.0;
  localparam realtime HALT_FALL = 2000.0;
  localparam realtime CLK_HALF  = 4000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       det = 1'b0;
  logic       win = 1'b0;
  logic       halt = 1'b0;
  logic       q1 = 1'b0;
  logic [3:0] phase = 4'b0001;
  logic [1:0] pa = 2'b00;
  logic [1:0] pb = 2'b00;
  logic       en = 1'b0;
  logic       arm;
  logic       clr;
  logic [9:0] code;
  logic       valid;
  logic       ovf;
  logic       nohit;
  logic       bad_phase;
  logic       short_gap;

  didring_ctrl dut (.*);

  always #(CLK_HALF) clk = ~clk;

  // Start flip-flop model: set-only on DET while WIN and ARM are high, cleared by HALT and RST_N
  always @(posedge det)
    if (win && arm && !halt && rst_n) en <= 1'b1;

  always @(posedge halt or negedge rst_n) en <= 1'b0;

  // Ring and prescaler model
  realtime start_time;
  logic    running = 1'b0;
  int      forced_pattern = -1;

  function automatic logic [3:0] johnson(input int fine);
    case (fine)
      0: return 4'b0001;
      1: return 4'b0011;
      2: return 4'b0111;
      3: return 4'b1111;
      4: return 4'b1110;
      5: return 4'b1100;
      6: return 4'b1000;
      default: return 4'b0000;
    endcase
  endfunction

  function automatic int prescale_state(input realtime elapsed);
    int edges;
    if (elapsed < PERIOD + T_P) return 0;
    edges = $rtoi((elapsed - T_P) / PERIOD);
    return edges % 4;
  endfunction

  function automatic logic [1:0] prescale_bits(input int state);
    case (state)
      0: return 2'b00;
      1: return 2'b01;
      2: return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  int generation = 0;

  task automatic drive_q1(input int run);
    #(PERIOD + T_P);
    while (running && run == generation) begin
      q1 = 1'b1;
      #(2.0 * PERIOD);
      if (!(running && run == generation)) break;
      q1 = 1'b0;
      #(2.0 * PERIOD);
    end
  endtask

  always @(posedge en) begin
    start_time = $realtime;
    running = 1'b1;
    generation++;
    fork
      drive_q1(generation);
    join_none
  end

  always @(negedge en) begin
    running = 1'b0;
    q1 = 1'b0;
  end

  // Stop copy and sampler model: WIN falling sets the copy unless it is still set, and the
  // copy holds CK and HALT high until CLR or RST_N
  bit debug = 0;
  logic stop_copy = 1'b0;

  always @(posedge clr or negedge rst_n)
    if (stop_copy) begin
      stop_copy = 1'b0;
      halt <= #(HALT_FALL) 1'b0;
    end

  always @(negedge win)
    if (!stop_copy && rst_n) begin
      realtime elapsed;
      int steps;
      stop_copy = 1'b1;
      elapsed = running ? $realtime - start_time : 0.0;
      steps = $rtoi(elapsed / LSB);
      phase <= forced_pattern >= 0 ? forced_pattern[3:0] : johnson(steps % 8);
      pa <= prescale_bits(prescale_state(elapsed));
      pb <= prescale_bits(prescale_state(elapsed + D_DELAY));
      halt <= #(HALT_DLY) 1'b1;
      if (debug)
        $display("sample %0t: elapsed %0.1f steps %0d phase %b", $realtime, elapsed, steps,
                 johnson(steps % 8));
    end


  // Result checker
  string expected_label[$];
  int    expected_code[$];
  bit    expected_ovf[$];
  bit    expected_nohit[$];
  bit    expected_bad[$];
  int checks = 0;
  int failures = 0;
  int conversions = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  always @(posedge valid) begin
    string label;
    int    want_code;
    bit    want_ovf;
    bit    want_nohit;
    bit    want_bad;
    #(1.0);
    checks++;
    if (expected_code.size() == 0) begin
      fail("unexpected VALID");
    end else begin
      label      = expected_label.pop_front();
      want_code  = expected_code.pop_front();
      want_ovf   = expected_ovf.pop_front();
      want_nohit = expected_nohit.pop_front();
      want_bad   = expected_bad.pop_front();
      if (!want_nohit) conversions++;
      if (code !== want_code[9:0] || ovf !== want_ovf || nohit !== want_nohit
          || bad_phase !== want_bad)
        fail($sformatf("%s: code %0d ovf %b nohit %b bad %b, want %0d %b %b %b", label, code, ovf,
                       nohit, bad_phase, want_code, want_ovf, want_nohit, want_bad));
    end
  end

  task automatic expect_result(input string label, input int code, input bit ovf, input bit nohit,
                               input bit bad);
    expected_label.push_back(label);
    expected_code.push_back(code);
    expected_ovf.push_back(ovf);
    expected_nohit.push_back(nohit);
    expected_bad.push_back(bad);
  endtask

  function automatic int ideal_code(input realtime interval);
    int steps;
    // Round to the simulator's 1 ps step first, as the delays are
    steps = $rtoi($rtoi(interval + 0.5) / LSB);
    return steps > 1023 ? 1023 : steps;
  endfunction

  // One window: WIN opens, DET 2 ns later, WIN closes the interval after DET
  task automatic window(input realtime interval, input realtime gap);
    win = 1'b1;
    #(2000.0);
    det = 1'b1;
    #(interval);
    win = 1'b0;
    det = 1'b0;
    #(gap);
  endtask

  task automatic convert_interval(input string label, input realtime interval);
    expect_result(label, ideal_code(interval), interval >= 1024 * LSB, 1'b0, 1'b0);
    window(interval, 60000.0);
  endtask

  initial begin : run
    realtime interval;
    int fine;
    static int bad_table [8][2] = '{'{4'b0101, 1}, '{4'b1001, 1}, '{4'b1011, 2}, '{4'b1101, 2},
                             '{4'b0110, 5}, '{4'b1010, 5}, '{4'b0010, 6}, '{4'b0100, 6}};

    // Check the outputs during reset, then arm
    #(20000.0);
    checks++;
    if ($isunknown({arm, clr, code, valid, ovf, nohit, bad_phase, short_gap}))
      fail($sformatf("reset: unknown output %b %b %b %b %b %b %b %b", arm, clr, code, valid, ovf,
                     nohit, bad_phase, short_gap));
    rst_n = 1'b1;
    #(40000.0);
    checks++;
    if (arm !== 1'b1) fail("reset: ARM not raised after reset");

    // Step the stop event across every fine, prescaler and coarse boundary
    $display("boundaries: 96 steps, 10 ps either side");
    for (int step = 1; step <= 96; step++) begin
      convert_interval($sformatf("step %0d early", step), step * LSB - 10.0);
      convert_interval($sformatf("step %0d late", step), step * LSB + 10.0);
    end

    // Cross the full-scale boundary
    $display("full scale: 124 ns to 136 ns, 200 ns, 300 ns, 1 us");
    for (interval = 124037.0; interval < 136000.0; interval += 250.0)
      convert_interval($sformatf("interval %0.3f ns", interval / 1000.0), interval);
    convert_interval("interval 127.99 ns", 127990.0);
    convert_interval("interval 128.01 ns", 128010.0);
    convert_interval("interval 200 ns", 200000.0);
    convert_interval("interval 300 ns", 300000.0);
    convert_interval("interval 1 us", 1000000.0);

    // Spread stop events over the range
    $display("range: 800 intervals");
    for (int index = 0; index < 800; index++)
      convert_interval($sformatf("range %0d", index), 60.0 + index * 159.7);

    // Force every invalid phase pattern
    $display("invalid phase patterns: 8");
    foreach (bad_table[index]) begin
      fine = bad_table[index][1];
      interval = 40 * PERIOD + fine * LSB + 60.0;
      forced_pattern = bad_table[index][0];
      expect_result($sformatf("pattern %4b", bad_table[index][0][3:0]), ideal_code(interval), 1'b0,
                    1'b0, 1'b1);
      window(interval, 60000.0);
      forced_pattern = -1;
    end

    // Ignore a second DET
    $display("sequences: second DET, no DET, back-to-back, short gap");
    expect_result("second DET", ideal_code(10000.0), 1'b0, 1'b0, 1'b0);
    win = 1'b1;
    #(2000.0);
    det = 1'b1;
    #(3000.0);
    det = 1'b0;
    #(2000.0);
    det = 1'b1;
    #(5000.0);
    win = 1'b0;
    det = 1'b0;
    #(60000.0);

    // Report a window with no DET
    expect_result("no DET", 0, 1'b0, 1'b1, 1'b0);
    win = 1'b1;
    #(30000.0);
    win = 1'b0;
    #(60000.0);

    // Reopen WIN after the shortest low time: four CLK cycles and the halt delay
    for (int index = 0; index < 6; index++) begin
      interval = 5000.0 + index * 1111.0;
      expect_result($sformatf("back-to-back %0d", index), ideal_code(interval), 1'b0, 1'b0, 1'b0);
      window(interval, 8.0 * CLK_HALF + HALT_DLY + 10.0);
      checks++;
      if (short_gap !== 1'b0) fail($sformatf("back-to-back %0d: short gap flagged", index));
    end
    #(60000.0);

    // Reopen WIN before the readout: the second window is ignored and flagged
    expect_result("short gap first", ideal_code(7000.0), 1'b0, 1'b0, 1'b0);
    window(7000.0, 6000.0);
    window(9000.0, 100000.0);
    checks++;
    if (short_gap !== 1'b1) fail("short gap: not flagged");

    // Recover on the next window
    convert_interval("after short gap", 9000.0);
    checks++;
    if (short_gap !== 1'b0) fail("after short gap: flag not cleared");

    // Start on a DET 150 ps after WIN rises
    $display("sequences: early DET, DET echo, reset mid-conversion");
    expect_result("early DET", ideal_code(100000.0), 1'b0, 1'b0, 1'b0);
    win = 1'b1;
    #(150.0);
    det = 1'b1;
    #(100000.0);
    win = 1'b0;
    det = 1'b0;
    #(60000.0);

    // Ignore a DET echo 50 ps after WIN falls
    expect_result("DET echo", ideal_code(20000.0), 1'b0, 1'b0, 1'b0);
    win = 1'b1;
    #(2000.0);
    det = 1'b1;
    #(20000.0);
    win = 1'b0;
    det = 1'b0;
    #(50.0);
    det = 1'b1;
    #(2000.0);
    det = 1'b0;
    #(60000.0);

    // Drop a conversion cut by RST_N, then convert again
    win = 1'b1;
    #(2000.0);
    det = 1'b1;
    #(10000.0);
    rst_n = 1'b0;
    #(20000.0);
    rst_n = 1'b1;
    #(10000.0);
    win = 1'b0;
    det = 1'b0;
    #(60000.0);
    checks++;
    if (en !== 1'b0) fail("reset mid-conversion: EN still set");
    convert_interval("after reset", 12345.0);

    checks++;
    if (expected_code.size() != 0) fail($sformatf("%0d results never came", expected_code.size()));
    $display("decode test: %0d checks, %0d conversions", checks, conversions);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
