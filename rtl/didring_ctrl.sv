// didring conversion control

module didring_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       win,
    input  logic       en,
    input  logic       halt,
    input  logic       q1,
    input  logic [3:0] phase,
    input  logic [1:0] pa,
    input  logic [1:0] pb,
    output logic       arm,
    output logic       clr,
    output logic [9:0] code,
    output logic       valid,
    output logic       ovf,
    output logic       nohit,
    output logic       bad_phase,
    output logic       short_gap
);

  localparam logic [5:0] COUNT_MAX = 6'd63;

  logic       reset;
  logic       flush;
  logic       ready;
  logic       closed;
  logic       overrun;
  logic       hit;
  logic [5:0] count;
  logic [5:0] count_mid;
  logic       taken;
  logic [3:0] phase_held;
  logic [1:0] pa_held;
  logic [1:0] pb_held;
  logic [5:0] count_held;
  logic [5:0] count_mid_held;
  logic [1:0] win_sync;
  logic [1:0] taken_sync;
  logic [1:0] overrun_sync;

  assign reset = !rst_n;
  assign flush = reset | clr;

  // ARM gates DET in start_stop. It rises after a readout while WIN is low and falls as soon
  // as WIN falls, so the start edge never waits on this logic.
  assign arm = ready & !closed;

  always_ff @(negedge win or posedge flush)
    if (flush) closed <= 1'b0;
    else       closed <= arm;

  // A window that opens while ARM is low is ignored and flagged
  always_ff @(posedge win or posedge reset)
    if (reset) overrun <= 1'b0;
    else       overrun <= !arm;

  // The hit flag follows the ring's own enable
  always_ff @(posedge en or posedge flush)
    if (flush) hit <= 1'b0;
    else       hit <= 1'b1;

  // Count prescaler cycles while the ring runs
  always_ff @(posedge q1 or posedge flush)
    if (flush)                          count <= '0;
    else if (en && count != COUNT_MAX)  count <= count + 6'd1;

  always_ff @(negedge q1 or posedge flush)
    if (flush)   count_mid <= '0;
    else if (en) count_mid <= count;

  // Hold the samples and counts of the armed window at HALT
  // The counts are held here too, because the selected count is stable only for 16 LSB + t_p
  // after the stop event and EN reaches the counter enables later than HALT does.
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
  // WIN's synchroniser resets high, so that arming after a reset waits until WIN is seen low.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      win_sync     <= '1;
      taken_sync   <= '0;
      overrun_sync <= '0;
    end else begin
      win_sync     <= {win_sync[0], win};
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

  // Read out, clear the stop copy and the counters, then arm if WIN is low
  // ARM rises only after the clear, so a window that opens during it is ignored and flagged
  // rather than lost. HOLD lets the synchronised taken flag of the cleared window drain before
  // the next readout can start. A window that was open at the readout is ignored; the clear
  // after it falls empties the stop copy that its close has set.
  typedef enum logic [1:0] {IGNORED, READ, HOLD, ARMED} state_t;
  state_t state;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state     <= IGNORED;
      ready     <= 1'b0;
      clr       <= 1'b0;
      valid     <= 1'b0;
      code      <= '0;
      ovf       <= 1'b0;
      nohit     <= 1'b0;
      bad_phase <= 1'b0;
      short_gap <= 1'b0;
    end else begin
      valid     <= 1'b0;
      clr       <= 1'b0;
      short_gap <= overrun_sync[1];

      case (state)
        ARMED:
          if (taken_sync[1]) begin
            valid     <= 1'b1;
            nohit     <= !hit;
            code      <= hit ? code_next : 10'd0;
            ovf       <= hit && ovf_next;
            bad_phase <= hit && fine_bad;
            clr       <= 1'b1;
            ready     <= 1'b0;
            state     <= READ;
          end
        READ:
          if (win_sync[1]) begin
            state <= IGNORED;
          end else begin
            ready <= 1'b1;
            state <= HOLD;
          end
        HOLD:
          state <= ARMED;
        default:
          if (!win_sync[1]) begin
            clr   <= 1'b1;
            state <= READ;
          end
      endcase
    end

endmodule
