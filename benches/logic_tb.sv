// Self-checking testbench of the frame logic, run by benches/logic.py.
`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD      = 1000.0 / 13.56;   // ns
  localparam int  BIT         = 54;                // carrier periods an uplink bit
  localparam real READER_BIT  = 4000.0;            // ns, downlink bit
  localparam int  PREAMBLE    = 20;
  localparam real LATENCY     = 300.0;             // ns, receiver
  localparam real BANK_DELAY  = 500.0;             // ns, drivers and tank after line
  localparam int  FULL        = 1000000;           // carrier levels in ppm
  localparam int  KEYED       = 800000;
  localparam int  THRESHOLD   = 900000;            // ref settles midway
  localparam int  MAX_WORDS   = 64;
  localparam int  MAX_CASES   = 8;
  localparam real TIME_LIMIT  = 20.0e6;            // ns of simulated time

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       reset_b = 1'b1;
  logic       send = 1'b0;
  logic       data = 1'b0;
  logic       search = 1'b0;
  logic [3:0] code = 4'd3;
  logic       rx_data = 1'b1;
  wire        line;
  wire  [3:0] code_eff;
  wire        bit_clock;
  wire  [3:0] code_used;
  wire        hold;

  dunlink_logic dut (.*);

  // BOOKKEEPING
  int    failures = 0;
  int    misses = 0;
  int    reset_unknowns = 0;
  string case_name = "start";
  bit    checking = 1'b0;

  task automatic miss(input string text);
    misses++;
    failures++;
    $display("case %s: %s at %0.1f ns", case_name, text, $realtime);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    misses = 0;
  endtask

  task automatic end_case;
    $display("case %s misses = %0d", case_name, misses);
  endtask

  task automatic wait_until(input real t);
    if (t > $realtime)
      #(t - $realtime);
  endtask

  // CLOCK
  bit  clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    clk = clock_running ? !clk : 1'b0;
  end

  int gated_edges = 0;
  always @(posedge dut.clock)
    gated_edges++;

  // UNKNOWNS
  // Every output is checked at both clock edges from the release of reset onwards.
  // The outputs are gathered in one vector first, because Icarus misreads $isunknown of a
  // concatenation.
  logic [10:0] outputs;

  always @(clk) begin
    outputs = {line, code_eff, bit_clock, code_used, hold};
    if (checking && ^outputs === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 10)
        $display("case %s: unknown output at %0.1f ns: line %b code_eff %b bit_clock %b code_used %b hold %b",
                 case_name, $realtime, line, code_eff, bit_clock, code_used, hold);
    end
  end

  // POWER-UP
  // reset_b is released at a chosen fraction of the clock period, because it is asynchronous.
  task automatic power_up(input bit search_value, input real phase);
    checking = 1'b0;
    reset_b = 1'b0;
    search = search_value;
    clock_running = 1'b1;
    repeat (4) @(posedge clk);
    #(phase * PERIOD);
    reset_b = 1'b1;
    checking = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  // ENCODER
  logic [15:0] words [MAX_WORDS];
  logic [31:0] expected_halves [MAX_WORDS];
  int          word_count = 0;

  real bit_starts [$];
  always @(posedge bit_clock)
    bit_starts.push_back($realtime);

  // Sends the first bits of a word and checks line and bit_clock in the middle of each half-bit.
  // send falls half a period before the end of a whole word, in the second half of the last bit
  // of a shorter one, or in its first half with cut_in_half.
  task automatic send_word(input logic [15:0] word, input logic [31:0] halves, input int bits,
                           input bit cut_in_half);
    real rose;
    real start;
    int  limit;
    bit_starts.delete();
    @(negedge clk);
    #1 send = 1'b1;
    rose = $realtime;
    #1 data = word[15];
    limit = 0;
    while (bit_starts.size() == 0 && limit < 4) begin
      @(posedge clk);
      #0.1 limit++;
    end
    if (bit_starts.size() == 0) begin
      miss("no bit_clock after send rose");
      send = 1'b0;
      return;
    end
    start = bit_starts[0];
    if (start - rose > PERIOD)
      miss($sformatf("first bit started %0.1f ns after send rose", start - rose));
    for (int i = 0; i < bits; i++) begin
      real bit_start = start + i * BIT * PERIOD;
      wait_until(bit_start + 13.25 * PERIOD);
      if (bit_clock !== 1'b1)
        miss($sformatf("bit %0d: bit_clock not high in the first half", i));
      if (line !== halves[31 - 2 * i])
        miss($sformatf("bit %0d of %h: line %b in the first half", i, word, line));
      if (cut_in_half && i == bits - 1) begin
        @(negedge clk);
        #1 send = 1'b0;
        #1;
        if (line !== 1'b0 || bit_clock !== 1'b0)
          miss("line or bit_clock still high after send fell in the first half");
        break;
      end
      wait_until(bit_start + 27 * PERIOD + 2.0);
      if (i < 15)
        data = word[14 - i];
      wait_until(bit_start + 40.25 * PERIOD);
      if (bit_clock !== 1'b0)
        miss($sformatf("bit %0d: bit_clock high in the second half", i));
      if (line !== halves[30 - 2 * i])
        miss($sformatf("bit %0d of %h: line %b in the second half", i, word, line));
      if (i == bits - 1) begin
        if (bits < 16) begin
          @(negedge clk);
          #1 send = 1'b0;
          #1;
          if (line !== 1'b0 || bit_clock !== 1'b0)
            miss("line or bit_clock still high after send fell in the second half");
        end else begin
          wait_until(bit_start + (BIT - 0.5) * PERIOD);
          #1 send = 1'b0;
        end
      end
    end
    for (int i = 1; i < bit_starts.size(); i++)
      if (bit_starts[i] - bit_starts[i - 1] < (BIT - 0.1) * PERIOD ||
          bit_starts[i] - bit_starts[i - 1] > (BIT + 0.1) * PERIOD)
        miss($sformatf("bit %0d started %0.1f ns after the one before", i, bit_starts[i] - bit_starts[i - 1]));
    if (!cut_in_half && bit_starts.size() != bits)
      miss($sformatf("%0d rises of bit_clock for %0d bits", bit_starts.size(), bits));
  endtask

  // Checks that line stays low for a while, sampled every clock period.
  task automatic expect_line_low(input int periods, input string text);
    for (int i = 0; i < periods; i++) begin
      #(PERIOD);
      if (line !== 1'b0) begin
        miss(text);
        return;
      end
    end
  endtask

  // READER AND RECEIVER
  // The carrier is full or keyed, the closed bank dips it by the dip of the code on code_eff,
  // and rx_data is high while the tank is above the midway threshold.
  int  dips [MAX_CASES][16];
  int  best [MAX_CASES];
  int  couplings [MAX_CASES];
  int  case_count = 0;
  int  dip_case = 0;

  logic carrier_full = 1'b1;
  logic force_low = 1'b0;
  logic force_high = 1'b0;
  logic bank_line;
  logic [3:0] bank_code;
  logic rx_ideal;

  always @(line)     bank_line <= #(BANK_DELAY) line;
  always @(code_eff) bank_code <= #(BANK_DELAY) code_eff;

  always @* begin
    int level;
    level = carrier_full ? FULL : KEYED;
    if (bank_line === 1'b1)
      level = level - int'(64'(level) * dips[dip_case][bank_code] / FULL);
    rx_ideal = force_high || (!force_low && level > THRESHOLD);
  end

  always @(rx_ideal) rx_data <= #(LATENCY) rx_ideal;

  real frame_start;

  task automatic play_preamble(input real start, input int moved_rise, input real shift);
    frame_start = start;
    wait_until(start);
    for (int b = 0; b < PREAMBLE; b++) begin
      if (b == moved_rise && shift > 0) begin
        force_low = 1'b1;
        carrier_full = 1'b1;
        #(shift);
        force_low = 1'b0;
      end else
        carrier_full = 1'b1;
      wait_until(start + b * READER_BIT + READER_BIT / 2);
      carrier_full = 1'b0;
      if (b + 1 == moved_rise && shift < 0) begin
        wait_until(start + (b + 1) * READER_BIT + shift);
        force_high = 1'b1;
      end
      wait_until(start + (b + 1) * READER_BIT);
      force_high = 1'b0;
    end
    // Start bit and the word 0xB2E1
    for (int b = 0; b < 17; b++) begin
      logic value;
      value = (b == 0) ? 1'b1 : 16'hB2E1 >> (16 - b) & 1'b1;
      carrier_full = !value;
      wait_until(start + (PREAMBLE + b) * READER_BIT + READER_BIT / 2);
      carrier_full = value;
      wait_until(start + (PREAMBLE + b + 1) * READER_BIT);
    end
    carrier_full = 1'b1;
  endtask

  // TRIAL RECORD
  real closings [$];
  real openings [$];
  real hold_rises [$];
  real hold_falls [$];

  always @(posedge line) if (dut.busy === 1'b1) closings.push_back($realtime);
  always @(negedge line) if (dut.busy === 1'b1) openings.push_back($realtime);
  always @(posedge hold) hold_rises.push_back($realtime);
  always @(negedge hold) hold_falls.push_back($realtime);

  // Carrier rises are at the start of each preamble bit, so a trial belongs to the first bit
  // boundary after its closing.
  task automatic check_trials(input int first_bit);
    if (closings.size() != 4 || openings.size() != 4 || hold_rises.size() != 4 || hold_falls.size() != 4) begin
      miss($sformatf("%0d closings, %0d openings, %0d hold rises and %0d hold falls in place of 4",
                     closings.size(), openings.size(), hold_rises.size(), hold_falls.size()));
      return;
    end
    for (int i = 0; i < 4; i++) begin
      int  bit_number;
      real rise;
      bit_number = $ceil((closings[i] - frame_start) / READER_BIT);
      rise = frame_start + bit_number * READER_BIT;
      $display("trial %0d of case %s: bit %0d, closes %0.0f ns before the carrier rises, reads %0.0f ns after, hold %0.0f ns",
               i, case_name, bit_number, rise - closings[i], openings[i] - rise, hold_falls[i] - hold_rises[i]);
      if (bit_number != first_bit + 2 * i)
        miss($sformatf("trial %0d on bit %0d", i, bit_number));
      if (bit_number < 2 || bit_number > PREAMBLE - 1)
        miss($sformatf("trial %0d on bit %0d, outside the preamble", i, bit_number));
      if (rise - closings[i] < 900.0 || rise - closings[i] > 2000.0)
        miss($sformatf("trial %0d closes %0.0f ns before the carrier rises", i, rise - closings[i]));
      if (openings[i] - rise < 600.0 || openings[i] - rise > 1800.0)
        miss($sformatf("trial %0d reads %0.0f ns after the carrier rises", i, openings[i] - rise));
      if (hold_rises[i] - closings[i] < -1.0 || hold_rises[i] - closings[i] > 1.0)
        miss($sformatf("trial %0d: hold rises %0.1f ns from the closing", i, hold_rises[i] - closings[i]));
      if (hold_falls[i] - openings[i] < 900.0 || hold_falls[i] - openings[i] > 1600.0)
        miss($sformatf("trial %0d: hold falls %0.0f ns after the opening", i, hold_falls[i] - openings[i]));
    end
  endtask

  task automatic clear_trials;
    closings.delete();
    openings.delete();
    hold_rises.delete();
    hold_falls.delete();
  endtask

  // Runs one search. moved_rise and shift move one carrier rise of the preamble in time, and
  // first_bit is the preamble bit of the first trial.
  task automatic run_search(input int index, input int moved_rise, input real shift,
                            input bit missing_first, input int first_bit, input bit send_during = 1'b0);
    real release_time;
    int  limit;
    dip_case = index;
    code = 4'd3;
    carrier_full = 1'b1;
    clear_trials();
    power_up(1'b1, 0.37);
    release_time = $realtime;
    if (missing_first)
      force_low = 1'b1;
    fork
      play_preamble(release_time + 10000.0, moved_rise, shift);
      if (missing_first) begin
        wait_until(release_time + 10000.0 + 2 * READER_BIT);
        force_low = 1'b0;
      end
      // send is raised and lowered within the search, which must ignore it
      if (send_during) begin
        wait_until(release_time + 20000.0);
        @(negedge clk);
        #1 send = 1'b1;
        bit_starts.delete();
        wait_until(release_time + 60000.0);
        @(negedge clk);
        #1 send = 1'b0;
        if (bit_starts.size() != 0)
          miss($sformatf("%0d rises of bit_clock while the search ran", bit_starts.size()));
      end
    join
    limit = 0;
    while (dut.busy === 1'b1 && limit < 1000) begin
      #(PERIOD);
      limit++;
    end
    if (dut.busy !== 1'b0)
      miss("search still running after the frame");
    check_trials(first_bit);
    if (code_used !== best[index] || code_eff !== best[index])
      miss($sformatf("k = 0.%02d: code_used %0d and code_eff %0d, best code %0d",
                     couplings[index], code_used, code_eff, best[index]));
    gated_edges = 0;
    #(5000.0);
    if (gated_edges != 0)
      miss($sformatf("%0d clock edges after the search", gated_edges));
    search = 1'b0;
    #(PERIOD);
    if (code_used !== code || code_eff !== code)
      miss("code[3:0] not used after search fell");
    search = 1'b1;
    #(PERIOD);
    if (code_used !== best[index])
      miss("searched code not used again after search rose");
  endtask

  // INPUT FILES
  task automatic read_inputs;
    string path;
    int    file;
    int    count;
    int    coupling;
    int    best_code;
    int    dip;
    logic [15:0] word;
    logic [31:0] halves;
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file) && word_count < MAX_WORDS) begin
      count = $fscanf(file, "%h %b\n", word, halves);
      if (count == 2) begin
        words[word_count] = word;
        expected_halves[word_count] = halves;
        word_count++;
      end
      else if (count > 0)
        $fatal(1, "%s: unreadable line after word %0d", path, word_count);
      else
        break;
    end
    $fclose(file);
    if (!$value$plusargs("dips=%s", path)) $fatal(1, "no +dips file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file) && case_count < MAX_CASES) begin
      count = $fscanf(file, "%d %d", coupling, best_code);
      if (count != 2)
        break;
      couplings[case_count] = coupling;
      best[case_count] = best_code;
      for (int c = 0; c < 16; c++) begin
        if ($fscanf(file, "%d", dip) != 1)
          $fatal(1, "%s: case %0d has fewer than 16 dips", path, case_count);
        dips[case_count][c] = dip;
      end
      case_count++;
    end
    $fclose(file);
    if (word_count == 0 || case_count == 0)
      $fatal(1, "%0d words and %0d search cases read", word_count, case_count);
    $display("inputs: %0d words, %0d search cases", word_count, case_count);
  endtask

  // CASES
  initial begin
    #1 reset_b = 1'b0;
    read_inputs();

    begin_case("idle_clock");
    power_up(1'b0, 0.5);
    #(2000.0);
    gated_edges = 0;
    #(20000.0);
    if (gated_edges != 0)
      miss($sformatf("%0d clock edges while idle", gated_edges));
    if (code_used !== code || code_eff !== code || line !== 1'b0 || hold !== 1'b0)
      miss("outputs after power-up");
    end_case();

    begin_case("encoder_words");
    power_up(1'b0, 0.21);
    for (int w = 0; w < word_count; w++) begin
      send_word(words[w], expected_halves[w], 16, 1'b0);
      #(5 * READER_BIT);
      data = 1'b0;
      #(READER_BIT);
    end
    end_case();

    begin_case("word_ending_in_one");
    power_up(1'b0, 0.66);
    if (words[0] !== 16'hB2E1)
      miss("the first word is not 0xB2E1");
    send_word(words[0], expected_halves[0], 16, 1'b0);
    if (data !== 1'b1)
      miss("data not left high");
    expect_line_low(300, "line high after a word ending in 1 with data left high");
    end_case();

    begin_case("direct_mode");
    power_up(1'b0, 0.83);
    data = 1'b0;
    #(100.0);
    clock_running = 1'b0;
    gated_edges = 0;
    for (int i = 0; i < 6; i++) begin
      #(700.0) data = !data;
      #(1.0);
      if (line !== data)
        miss($sformatf("line %b with data %b in direct mode and no clock", line, data));
    end
    if (gated_edges != 0)
      miss("gated clock ran in direct mode");
    clock_running = 1'b1;
    // Entry after a word: not while data is left high, at once when it falls
    data = 1'b0;
    #(1000.0);
    send_word(16'h0001, 32'b10_10_10_10_10_10_10_10_10_10_10_10_10_10_10_01, 16, 1'b0);
    expect_line_low(100, "line high after the word with data high");
    clock_running = 1'b0;
    #(500.0) data = 1'b0;
    #(500.0) data = 1'b1;
    #(1.0);
    if (line !== 1'b1)
      miss("direct mode not entered once send and data were both low");
    #(500.0) data = 1'b0;
    #(1.0);
    if (line !== 1'b0)
      miss("line does not follow data down in direct mode");
    clock_running = 1'b1;
    // Leaving: send rises, and line then carries the bits alone
    send_word(16'hFFFF, 32'b01_01_01_01_01_01_01_01_01_01_01_01_01_01_01_01, 2, 1'b0);
    expect_line_low(100, "line high after a cut word with data high");
    end_case();

    begin_case("send_falls_mid_bit");
    power_up(1'b0, 0.12);
    data = 1'b1;
    #(1000.0);
    // Cut in the first half of a 0, with line and bit_clock high and data low
    send_word(16'h0000, 32'b10_10_10_10_10_10_10_10_10_10_10_10_10_10_10_10, 3, 1'b1);
    expect_line_low(200, "line high after send fell in the first half-bit");
    if (bit_clock !== 1'b0)
      miss("bit_clock high after send fell");
    // Cut in the second half of a 1, with line and data high
    send_word(16'hFFFF, 32'b01_01_01_01_01_01_01_01_01_01_01_01_01_01_01_01, 3, 1'b0);
    expect_line_low(200, "line high after send fell in the second half-bit");
    end_case();

    begin_case("data_before_send");
    power_up(1'b0, 0.48);
    data = 1'b1;
    expect_line_low(2 * BIT, "line high with data high before send rose");
    begin
      real rose;
      @(negedge clk);
      #1 send = 1'b1;
      rose = $realtime;
      while ($realtime - rose < 26.5 * PERIOD) begin
        #(PERIOD / 4);
        if (line !== 1'b0) begin
          miss("line high before the middle of the first bit, a 1");
          break;
        end
      end
      #(PERIOD);
      if (line !== 1'b1)
        miss("line low in the second half of the first bit, a 1");
      @(negedge clk);
      #1 send = 1'b0;
      data = 1'b0;
    end
    end_case();

    for (int i = 0; i < case_count; i++) begin
      begin_case($sformatf("search_k0%02d", couplings[i]));
      run_search(i, -1, 0.0, 1'b0, 8);
      end_case();
    end

    // Without the rise at bit 1, rises 3 to 8 detect. A rise at bit 4 moved out of time restarts
    // the count twice, at bit 4 and at bit 5, so rises 5 to 10 detect.
    begin_case("search_missing_first_edge");
    run_search(case_count - 1, -1, 0.0, 1'b1, 9);
    end_case();

    begin_case("search_late_edge");
    run_search(0, 4, 10 * PERIOD, 1'b0, 11);
    end_case();

    begin_case("search_early_edge");
    run_search(1, 4, -10 * PERIOD, 1'b0, 11);
    end_case();

    begin_case("search_edge_in_time");
    run_search(2, 4, 4 * PERIOD, 1'b0, 8, 1'b1);
    end_case();

    begin_case("search_no_preamble");
    begin
      real release_time;
      int  limit;
      clear_trials();
      code = 4'd11;
      carrier_full = 1'b1;
      power_up(1'b1, 0.91);
      release_time = $realtime;
      limit = 0;
      while (dut.busy === 1'b1 && limit < 3000) begin
        #(PERIOD);
        limit++;
        if (line !== 1'b0 || hold !== 1'b0 || code_used !== code) begin
          miss("trial or code change without a preamble");
          break;
        end
      end
      if ($realtime - release_time < 145000.0 || $realtime - release_time > 155000.0)
        miss($sformatf("search ended %0.1f us after the release", ($realtime - release_time) / 1000.0));
      if (code_used !== code || code_eff !== code)
        miss("code[3:0] does not stand after the time-out");
      send_word(words[0], expected_halves[0], 2, 1'b0);
      data = 1'b0;
    end
    end_case();

    begin_case("search_off");
    begin
      real release_time;
      clear_trials();
      dip_case = 0;
      code = 4'd6;
      power_up(1'b0, 0.3);
      release_time = $realtime;
      fork
        play_preamble(release_time + 10000.0, -1, 0.0);
        begin
          wait_until(release_time + 2000.0);
          expect_line_low(1500, "line high with search low");
        end
      join
      if (hold_rises.size() != 0 || code_used !== code)
        miss("trials with search low");
    end
    end_case();

    begin_case("power_up_sequences");
    for (int i = 0; i < 8; i++) begin
      real phase;
      phase = 0.1 + 0.11 * i;
      data = i[0];
      send = i[1];
      rx_data = i[2];
      code = 4'(i * 5);
      power_up(i[2], phase);
      #(3 * PERIOD);
      if (!send && code_used !== code)
        miss($sformatf("sequence %0d: code_used %0d, code %0d", i, code_used, code));
      if (!send && !data && line !== 1'b0)
        miss($sformatf("sequence %0d: line high", i));
      // Reset again in the middle of whatever runs
      #(7 * READER_BIT + 0.3 * i * PERIOD);
      send = 1'b0;
    end
    checking = 1'b0;
    reset_b = 1'b0;
    #(10 * PERIOD);
    end_case();

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("done");
    $finish;
  end

  // WATCHDOG
  initial begin
    #(TIME_LIMIT);
    $display("watchdog: the cases did not end within %0.0f us", TIME_LIMIT / 1000.0);
    $fatal(1, "watchdog");
  end

endmodule
