// Start-up search for the largest code whose tank dip the receiver still reads as full carrier.
`timescale 1ns/1ps

module dunlink_search (
  input  logic       clock,         // gated carrier clock
  input  logic       clock_slow,    // divider tap through its gate
  input  logic       reset_b,       // power-good, asynchronous
  input  logic       reset_n,       // synchronised release
  input  logic       start,         // high for the clock edge that releases reset
  input  logic       search,
  input  logic       rx_data,
  input  logic [5:0] interval,      // periods since the last counted rise
  output logic       timing,
  output logic       timing_restart,
  output logic       busy,
  output logic       divider_tap,
  output logic       found,
  output logic [3:0] result,
  output logic [3:0] trial_code,
  output logic       trial,
  output logic       hold
);

  // PREAMBLE TIMING
  localparam logic [5:0] BIT = 6'd54;
  localparam logic [5:0] TOLERANCE = 6'd6;
  localparam logic [2:0] LAST_RISE = 3'd7;

  // SCHEDULE ON THE DIVIDED CLOCK
  // Tick m begins 8m - 4 periods after the detecting rise. A trial closes the bank at the last
  // tick at least 22 periods before the rise of its bit (1, 3, 5 or 7 bits after the detecting
  // rise), reads rx_data at the first tick at least 6 periods after it, and drops hold two ticks
  // later. The detecting rise lags the carrier by the receiver's latency and the synchroniser,
  // so with 0.3 us of latency the bank closes 1.2 to 1.5 us before the carrier rises and is read
  // 0.85 to 1.2 us after.
  localparam logic [31:0] CLOSE   = {8'd45, 8'd31, 8'd18, 8'd4};
  localparam logic [31:0] READ    = {8'd49, 8'd35, 8'd22, 8'd8};
  localparam logic [31:0] RELEASE = {8'd51, 8'd37, 8'd24, 8'd10};
  localparam logic [7:0]  TIMEOUT = 8'd254;   // 2028 periods from the release, 149.6 us

  logic [1:0] rx_sync;
  logic       rx_last;
  logic [2:0] rises;
  logic [2:0] divider;
  logic       rise;
  logic       on_time;
  logic       detecting;
  logic       detected;
  logic       finished;

  logic       aligned;
  logic [7:0] ticks;
  logic [7:0] next_tick;

  // RECEIVER SYNCHRONISER
  // It resets to the idle carrier's level, so that an idle carrier at the release is no rise.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      rx_sync <= '1;
      rx_last <= 1'b1;
    end else begin
      rx_sync <= {rx_sync[0], rx_data};
      rx_last <= rx_sync[1];
    end

  assign rise     = rx_sync[1] && !rx_last;
  assign detected = rises == LAST_RISE;
  assign on_time  = interval >= BIT - TOLERANCE && interval <= BIT + TOLERANCE;

  // SEARCH RUNNING
  // search is sampled only at the release of reset.
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b)
      busy <= 1'b0;
    else if (start)
      busy <= search;
    else if (finished)
      busy <= 1'b0;

  // PREAMBLE DETECTION
  // The first rise only starts the count, because ref begins at the full level and may miss it.
  // An edge out of time becomes the first counted rise of a new count.
  assign timing         = busy && !detected;
  assign timing_restart = rise;
  assign detecting      = timing && rise && rises == LAST_RISE - 1 && on_time;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      rises <= '0;
    else if (timing) begin
      if (rise) begin
        if (rises == 0)
          rises <= 3'd1;
        else if (rises == 1 || !on_time)
          rises <= 3'd2;
        else
          rises <= rises + 1'b1;
      end
    end

  // DIVIDER
  // Restarted at the detecting rise, so the trial times keep a fixed phase to the preamble.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      divider <= '0;
    else if (busy)
      divider <= detecting ? '0 : divider + 1'b1;

  assign divider_tap = divider[2];

  // TRIALS
  // Successive approximation from code 8, one bit a trial. The bank closes at the trial code,
  // rx_data is read once, and hold keeps ref on its capacitor until the opening has settled.
  assign next_tick = ticks + 1'b1;

  always_ff @(posedge clock_slow or negedge reset_n)
    if (!reset_n) begin
      aligned    <= 1'b0;
      ticks      <= '0;
      trial      <= 1'b0;
      hold       <= 1'b0;
      trial_code <= '0;
      result     <= '0;
      found      <= 1'b0;
      finished   <= 1'b0;
    end else begin
      aligned <= detected;

      if (detected && !aligned)
        ticks <= 8'd1;
      else if (ticks != '1)
        ticks <= next_tick;

      if (!detected && next_tick == TIMEOUT)
        finished <= 1'b1;

      if (aligned)
        for (int k = 0; k < 4; k++) begin
          if (next_tick == CLOSE[8*k +: 8]) begin
            trial      <= 1'b1;
            hold       <= 1'b1;
            trial_code <= result | (4'b1000 >> k);
          end
          if (next_tick == READ[8*k +: 8]) begin
            trial <= 1'b0;
            if (rx_sync[1])
              result <= trial_code;
          end
          if (next_tick == RELEASE[8*k +: 8]) begin
            hold <= 1'b0;
            if (k == 3) begin
              found    <= 1'b1;
              finished <= 1'b1;
            end
          end
        end
    end

endmodule
