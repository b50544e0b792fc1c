// didring conversion control

module didring_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       win,
    input  logic       halt,
    input  logic       q1,
    input  logic [3:0] phase,
    input  logic [1:0] pa,
    input  logic [1:0] pb,
    output logic       en,
    output logic [9:0] code,
    output logic       valid,
    output logic       ovf,
    output logic       nohit,
    output logic       bad_phase,
    output logic       short_gap
);

  localparam logic [5:0] COUNT_MAX = 6'd63;

  logic       reset;
  logic       clear;
  logic       flush;
  logic       stop;
  logic       busy;
  logic       armed;
  logic       closed;
  logic       overrun;
  logic       hit;
  logic       start_ok;
  logic [5:0] count;
  logic [5:0] count_mid;
  logic       taken;
  logic [3:0] phase_held;
  logic [1:0] pa_held;
  logic [1:0] pb_held;
  logic [5:0] count_held;
  logic [5:0] count_mid_held;
  logic [1:0] armed_sync;
  logic [1:0] taken_sync;
  logic [1:0] overrun_sync;

  assign reset = !rst_n;
  assign flush = reset | clear;
  assign stop  = reset | halt;

  // Arm on WIN rising once the previous result is read out
  always_ff @(posedge win or posedge flush)
    if (flush) busy <= 1'b0;
    else       busy <= 1'b1;

  always_ff @(posedge win or posedge flush)
    if (flush) armed <= 1'b0;
    else       armed <= armed | !busy;

  // A window that opens while busy, or during the clear, is ignored and flagged
  always_ff @(posedge win or posedge reset)
    if (reset) overrun <= 1'b0;
    else       overrun <= busy | clear;

  always_ff @(negedge win or posedge flush)
    if (flush) closed <= 1'b0;
    else       closed <= armed;

  assign start_ok = armed & !closed & win;

  // Start on the first DET edge of an armed window
  // HALT clears EN asynchronously, so the ring stops the halt delay after the stop event.
  always_ff @(posedge det or posedge stop)
    if (stop) en <= 1'b0;
    else      en <= en | start_ok;

  always_ff @(posedge det or posedge flush)
    if (flush) hit <= 1'b0;
    else       hit <= hit | start_ok;

  // Count prescaler cycles while the ring runs
  always_ff @(posedge q1 or posedge flush)
    if (flush)                          count <= '0;
    else if (en && count != COUNT_MAX)  count <= count + 6'd1;

  always_ff @(negedge q1 or posedge flush)
    if (flush)   count_mid <= '0;
    else if (en) count_mid <= count;

  // Hold the samples and counts of the armed window at HALT
  // A later window can close before the readout, and its samples must not replace these.
  // The counts are held here too, because the selected count is stable only for 16 LSB + t_p after
  // the stop event and EN reaches the counter enables later than HALT does.
  always_ff @(posedge halt or posedge flush)
    if (flush) begin
      taken          <= 1'b0;
      phase_held     <= '0;
      pa_held        <= '0;
      pb_held        <= '0;
      count_held     <= '0;
      count_mid_held <= '0;
    end else if (closed && !taken) begin
      taken          <= 1'b1;
      phase_held     <= phase;
      pa_held        <= pa;
      pb_held        <= pb;
      count_held     <= count;
      count_mid_held <= count_mid;
    end

  // Synchronise the window state to the system clock
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      armed_sync   <= '0;
      taken_sync   <= '0;
      overrun_sync <= '0;
    end else begin
      armed_sync   <= {armed_sync[0], armed};
      taken_sync   <= {taken_sync[0], taken};
      overrun_sync <= {overrun_sync[0], overrun};
    end

  // Decode the phase code
  logic [2:0] fine;
  logic       fine_bad;
  always_comb begin
    fine_bad = 1'b0;
    case (phase_held)
      4'b0001: fine = 3'd0;
      4'b0011: fine = 3'd1;
      4'b0111: fine = 3'd2;
      4'b1111: fine = 3'd3;
      4'b1110: fine = 3'd4;
      4'b1100: fine = 3'd5;
      4'b1000: fine = 3'd6;
      4'b0000: fine = 3'd7;
      // Invalid patterns go to a valid state of the same s0, so the prescaler sample stays matched.
      4'b0101, 4'b1001: begin fine = 3'd1; fine_bad = 1'b1; end
      4'b1011, 4'b1101: begin fine = 3'd2; fine_bad = 1'b1; end
      4'b0110, 4'b1010: begin fine = 3'd5; fine_bad = 1'b1; end
      4'b0010, 4'b0100: begin fine = 3'd6; fine_bad = 1'b1; end
      default: begin fine = 3'd0; fine_bad = 1'b1; end
    endcase
  end

  // Select the prescaler sample by the stage-0 sign
  logic [1:0] prescale_bits;
  logic [1:0] prescale;
  assign prescale_bits = phase_held[0] ? pb_held : pa_held;
  always_comb
    case (prescale_bits)
      2'b00:   prescale = 2'd0;
      2'b01:   prescale = 2'd1;
      2'b11:   prescale = 2'd2;
      default: prescale = 2'd3;
    endcase

  // Pick the counter that is stable around the stop event
  logic [6:0] cycles;
  always_comb
    case (prescale)
      2'd0:    cycles = {1'b0, count_mid_held};
      2'd3:    cycles = {1'b0, count_mid_held} - 7'd1;
      default: cycles = {1'b0, count_held} - 7'd1;
    endcase

  logic [9:0] code_next;
  logic       ovf_next;
  logic       low_next;
  assign low_next  = cycles[6];
  assign ovf_next  = !low_next && cycles[5:0] >= 6'd32;
  assign code_next = low_next ? {5'd0, prescale, fine}
                   : ovf_next ? 10'd1023
                   : {cycles[4:0], prescale, fine};

  // Read out, then clear the counters
  typedef enum logic [1:0] {IDLE, BUSY, CLEAR} state_t;
  state_t state;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state     <= IDLE;
      clear     <= 1'b0;
      valid     <= 1'b0;
      code      <= '0;
      ovf       <= 1'b0;
      nohit     <= 1'b0;
      bad_phase <= 1'b0;
      short_gap <= 1'b0;
    end else begin
      valid     <= 1'b0;
      clear     <= 1'b0;
      short_gap <= overrun_sync[1];

      case (state)
        IDLE:
          if (armed_sync[1]) state <= BUSY;
        BUSY:
          if (taken_sync[1]) begin
            valid     <= 1'b1;
            nohit     <= !hit;
            code      <= hit ? code_next : 10'd0;
            ovf       <= hit && ovf_next;
            bad_phase <= hit && fine_bad;
            clear     <= 1'b1;
            state     <= CLEAR;
          end
        default:
          state <= IDLE;
      endcase
    end

endmodule
