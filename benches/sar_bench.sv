// Self-checking testbench of the trim search around a model of the offset, the DAC and the comparator.
`timescale 1ns/1ps

module sar_bench;

  localparam real PERIOD     = 50.0;     // 20 MHz
  localparam real STEP       = 2.03;     // mV, trim step at tt
  localparam real DECISION   = 15.0;     // ns from the comparator's clock to cmp
  localparam int  WAIT_EDGES = 40;
  localparam int  PRINT_LIMIT = 60;
  localparam real TIME_LIMIT = 1.0e7;    // ns, about seven times the whole run

  // Ways of starting a case, and what happens to en and bias_ready after it
  localparam int PLAIN      = 0;
  localparam int LATE_READY = 1;         // bias_ready rises some edges after en
  localparam int EN_DROP    = 2;         // en low for a while at an edge of the search
  localparam int READY_DROP = 3;
  localparam int EN_GLITCH  = 4;         // en low for less than a cycle

  logic       clk = 1'b0;
  logic       en;
  logic       bias_ready;
  logic       cmp = 1'b0;
  logic [6:0] trim;
  logic       cmp_en;
  logic       done;

  sar dut (.clk(clk), .en(en), .bias_ready(bias_ready), .cmp(cmp), .trim(trim), .cmp_en(cmp_en),
           .done(done));

  always #(PERIOD / 2) clk = ~clk;

  // The reset acts on its falling edge, so en starts unknown and falls at 1 ns.
  initial begin
    en = 1'bx;
    bias_ready = 1'bx;
    #1.0;
    en = 1'b0;
    bias_ready = 1'b0;
  end

  // OFFSET, DAC AND COMPARATOR
  // v(if_p) - v(if_n) at a trim code, as promixcal's model superposes it: the
  // offset before trim lies midway between codes -1 and 0, and each set bit
  // adds its own weight. A higher code lowers the output, so bits 0 to 5 weigh
  // about -2^k steps and bit 6 about +64.
  real    weight [0:6];                  // mV
  real    offset_pre;                    // mV
  real    half_step;                     // mV, added while cmp_en is high
  real    threshold;                     // comparator offset, mV
  integer sigma_uv;                      // comparator noise, uV rms
  integer noise_seed;
  integer stimulus_seed = 20261;

  function automatic real output_mv(input logic [6:0] code);
    real level;
    level = offset_pre;
    for (int k = 0; k < 7; k++) begin
      level = level - weight[k] / 2.0;
      if (code[k] === 1'b1)
        level = level + weight[k];
    end
    return level;
  endfunction

  function automatic real uniform(input real low, input real high);
    integer draw;
    draw = $random(stimulus_seed);
    if (draw < 0)
      draw = -draw;
    return low + (high - low) * (draw % 1000001) / 1000000.0;
  endfunction

  function automatic real gauss(input real sigma);
    return sigma * $dist_normal(stimulus_seed, 0, 100000) / 100000.0;
  endfunction

  task automatic set_dac(input real error_6, input real error_5, input real error_4, input real error_3,
                         input real error_2, input real error_1, input real error_0);
    weight[0] = -1.0 * STEP * (1.0 + error_0);
    weight[1] = -2.0 * STEP * (1.0 + error_1);
    weight[2] = -4.0 * STEP * (1.0 + error_2);
    weight[3] = -8.0 * STEP * (1.0 + error_3);
    weight[4] = -16.0 * STEP * (1.0 + error_4);
    weight[5] = -32.0 * STEP * (1.0 + error_5);
    weight[6] = 64.0 * STEP * (1.0 + error_6);
    half_step = STEP / 2.0;
  endtask

  task automatic set_ideal;
    set_dac(0, 0, 0, 0, 0, 0, 0);
    threshold = 0.0;
    sigma_uv = 0;
  endtask

  task automatic set_mismatch(input real sigma);
    set_dac(gauss(sigma), gauss(sigma), gauss(sigma), gauss(sigma), gauss(sigma), gauss(sigma), gauss(sigma));
    half_step = STEP / 2.0 * (1.0 + gauss(sigma));
    threshold = 0.0;
    sigma_uv = 0;
  endtask

  // The search as the model runs it, without noise: the kept trim
  function automatic logic [6:0] reference_trim;
    logic [6:0] code;
    code = 7'b1000000;
    for (int k = 6; k >= 0; k--) begin
      code[k] = 1'b1;
      if (!(output_mv(code ^ 7'h40) + half_step > threshold))
        code[k] = 1'b0;
    end
    return code ^ 7'h40;
  endfunction

  // BOOKKEEPING
  int     cases;
  int     failures;
  int     printed;
  bit     case_failed;
  string  case_name;
  bit     reported;

  task automatic fail(input string what);
    case_failed = 1'b1;
    if (printed < PRINT_LIMIT)
      $display("FAIL case %0d (%s) at %0.1f ns: %s", cases, case_name, $realtime, what);
    else if (printed == PRINT_LIMIT)
      $display("FAIL lines past %0d left out", PRINT_LIMIT);
    printed++;
  endtask

  task automatic report;
    if (!reported) begin
      reported = 1'b1;
      $display("cases = %0d", cases);
      $display("failures = %0d", failures);
    end
    $finish;
  endtask

  initial begin
    #(TIME_LIMIT);
    failures++;
    $display("FAIL time limit of %0.0f ns reached in case %0d (%s)", TIME_LIMIT, cases, case_name);
    report();
  end

  // EXPECTED SEQUENCE
  // Edges are counted from the rise of en and bias_ready together, the input
  // of the synchroniser, which releases the search at edge 2. cmp_en rises at
  // edge 3. The comparator decides on the first trial from edge 4 on and its
  // decision at edge 5 is read at edge 6, where the next trial is set, and so
  // on to the last read at edge 18, where cmp_en falls and done rises.
  wire        released = en & bias_ready;
  int         edges;
  real        last_edge = -1.0;
  real        release_time;
  logic       decision [0:31];
  real        draw_mv [0:31];
  logic [6:0] expected_code;             // offset binary, as the search holds it
  logic       expected_cmp_en;
  logic       expected_done;

  task automatic clear_expected;
    edges = 0;
    expected_code = 7'b1000000;
    expected_cmp_en = 1'b0;
    expected_done = 1'b0;
    for (int k = 0; k < 32; k++) begin
      decision[k] = 1'bx;
      draw_mv[k] = 0.0;
    end
  endtask

  initial clear_expected();

  function automatic logic [6:0] expected_trim;
    return {~expected_code[6], expected_code[5:0]};
  endfunction

  task automatic compare(input string when);
    if (trim !== expected_trim())
      fail($sformatf("trim %b where %b was expected %s (edge %0d)", trim, expected_trim(), when, edges));
    if (cmp_en !== expected_cmp_en)
      fail($sformatf("cmp_en %b where %b was expected %s (edge %0d)", cmp_en, expected_cmp_en, when, edges));
    if (done !== expected_done)
      fail($sformatf("done %b where %b was expected %s (edge %0d)", done, expected_done, when, edges));
  endtask

  task automatic strobe;
    real  level;
    real  draw;
    logic keep;
    level = output_mv(trim) + half_step;
    draw = sigma_uv > 0 ? $dist_normal(noise_seed, 0, sigma_uv) / 1000.0 : 0.0;
    keep = (^trim === 1'bx) ? 1'bx : (level + draw > threshold);
    if (edges < 32) begin
      decision[edges] = keep;
      draw_mv[edges] = draw;
    end
    cmp <= #(DECISION) keep;
  endtask

  task automatic advance;
    int index;
    if (edges == 3)
      expected_cmp_en = 1'b1;
    if (edges >= 6 && edges <= 18 && edges % 2 == 0) begin
      index = 6 - (edges - 6) / 2;
      if (decision[edges - 1] === 1'b0)
        expected_code[index] = 1'b0;
      else if (decision[edges - 1] !== 1'b1)
        expected_code[index] = 1'bx;
      if (index > 0)
        expected_code[index - 1] = 1'b1;
      else begin
        expected_cmp_en = 1'b0;
        expected_done = 1'b1;
      end
    end
  endtask

  // The outputs read at an edge are those that the edge before it set. The
  // comparator reads trim and cmp_en at the edge too, as its clock gate does.
  always @(posedge clk) begin
    last_edge = $realtime;
    compare("at a clock edge");
    if (released === 1'b1) begin
      edges++;
      if (cmp_en === 1'b1)
        strobe();
      advance();
    end else
      clear_expected();
  end

  always @(posedge released)
    release_time = $realtime;

  always @(negedge released) begin
    clear_expected();
    #0.1;
    if (released !== 1'b1)
      compare("0.1 ns after the reset was asserted");
  end

  always @(trim or cmp_en or done)
    if (released === 1'b1 && $realtime != last_edge)
      fail($sformatf("outputs moved between clock edges (trim %b, cmp_en %b, done %b)", trim, cmp_en, done));

  always @(posedge cmp_en)
    if ($realtime - release_time > 150.0)
      fail($sformatf("cmp_en rose %0.1f ns after the release, past 150 ns", $realtime - release_time));

  always @(posedge done)
    if ($realtime - release_time > 900.0)
      fail($sformatf("done rose %0.1f ns after the release, past 900 ns", $realtime - release_time));

  // CASES
  int  kept_count [0:127];
  real beyond_mv [0:7] = '{-1000.0, -300.0, -135.0, -131.0, 131.0, 135.0, 300.0, 1000.0};

  function automatic real noise_bound;
    real bound;
    bound = 0.0;
    for (int j = 0; j < 7; j++)
      if (draw_mv[5 + 2 * j] > bound)
        bound = draw_mv[5 + 2 * j];
      else if (-draw_mv[5 + 2 * j] > bound)
        bound = -draw_mv[5 + 2 * j];
    return bound;
  endfunction

  // With noise every decision may flip within its own draw, so the bracket
  // around the threshold is widened by the largest draw that was read.
  task automatic check_kept(input bit ideal);
    logic signed [6:0] kept;
    logic signed [6:0] reference;
    logic signed [6:0] above;
    real               bound;
    real               distance;
    kept = trim;
    bound = noise_bound();
    if (^kept === 1'bx) begin
      fail($sformatf("kept trim %b is unknown", kept));
      return;
    end
    kept_count[kept + 64]++;

    if (sigma_uv == 0) begin
      reference = reference_trim();
      if (kept !== reference)
        fail($sformatf("kept trim %0d, the reference search keeps %0d", kept, reference));
    end

    if (kept != -64 && !(output_mv(kept) + half_step > threshold - bound))
      fail($sformatf("kept trim %0d decides low, %0.3f mV with the half step against %0.3f mV, noise bound %0.3f mV",
                     kept, output_mv(kept) + half_step, threshold, bound));
    above = kept + 7'sd1;
    if (kept != 63 && !(output_mv(above) + half_step <= threshold + bound))
      fail($sformatf("trim %0d above the kept %0d decides high, %0.3f mV with the half step against %0.3f mV, noise bound %0.3f mV",
                     above, kept, output_mv(above) + half_step, threshold, bound));

    if (ideal) begin
      distance = output_mv(kept) - threshold;
      distance = distance < 0 ? -distance : distance;
      for (int code = -64; code < 64; code++)
        if (output_mv(code) - threshold < distance - 1e-9 && threshold - output_mv(code) < distance - 1e-9)
          fail($sformatf("trim %0d lies nearer the threshold than the kept %0d", code, kept));
    end
  endtask

  task automatic run_case(input string name, input int kind, input int at_edge, input real low_ns,
                          input real phase_ns, input bit ideal);
    int count;
    case_name = name;
    case_failed = 1'b0;
    if (kind == EN_DROP || kind == EN_GLITCH)
      case_name = $sformatf("%s, en low %0.1f ns after edge %0d", name, low_ns, at_edge);
    else if (kind == READY_DROP)
      case_name = $sformatf("%s, bias_ready low %0.1f ns after edge %0d", name, low_ns, at_edge);
    else if (kind == LATE_READY)
      case_name = $sformatf("%s, bias_ready %0d edges after en", name, at_edge);

    // start
    @(posedge clk);
    #(phase_ns);
    bias_ready = kind != LATE_READY;
    en = 1'b1;
    if (kind == LATE_READY) begin
      repeat (at_edge) @(posedge clk);
      #(phase_ns / 2.0 + 1.3);
      bias_ready = 1'b1;
    end

    // interruption
    if (kind == EN_DROP || kind == READY_DROP || kind == EN_GLITCH) begin
      repeat (at_edge) @(posedge clk);
      #(phase_ns / 2.0 + 1.3);
      if (kind == READY_DROP)
        bias_ready = 1'b0;
      else
        en = 1'b0;
      #(low_ns);
      en = 1'b1;
      bias_ready = 1'b1;
    end

    // search
    count = 0;
    while (done !== 1'b1 && count < WAIT_EDGES) begin
      @(posedge clk);
      count++;
    end
    if (done !== 1'b1)
      fail($sformatf("done not high within %0d edges", WAIT_EDGES));
    else
      check_kept(ideal);

    // held, then reset
    repeat (3) @(posedge clk);
    #(50.0 - phase_ns);
    en = 1'b0;
    repeat (2) @(posedge clk);
    #(7.0);

    if (case_failed)
      failures++;
    cases++;
  endtask

  // Kind, edge, low time and phase follow the case's number, so each group
  // meets every way of starting.
  task automatic run_varied(input string name, input int number, input bit ideal);
    int  kind;
    int  at_edge;
    real low_ns;
    kind = number % 5;
    at_edge = kind == LATE_READY ? number % 11 : 1 + (number * 7) % 20;
    low_ns = kind == EN_GLITCH ? 2.0 + number % 9 : 3.0 + (number * 37) % 150;
    run_case(name, kind, at_edge, low_ns, 2.0 + (number * 13) % 46, ideal);
  endtask

  initial begin
    real carry;

    // every code, ideal DAC
    for (int code = -64; code < 64; code++) begin
      set_ideal();
      offset_pre = (code + 0.5 + uniform(-0.45, 0.45)) * STEP;
      run_varied($sformatf("trim %0d, ideal DAC, offset %0.3f mV", code, offset_pre), code + 64, 1'b1);
    end

    // past the range
    for (int i = 0; i < 8; i++) begin
      set_ideal();
      offset_pre = beyond_mv[i];
      run_varied($sformatf("offset %0.1f mV, ideal DAC", offset_pre), i, 1'b1);
    end

    // ties, where both codes lie half a step away
    for (int code = -63; code < 64; code += 21) begin
      set_ideal();
      offset_pre = code * STEP;
      run_varied($sformatf("tie at trim %0d, ideal DAC", code), code + 64, 1'b1);
    end

    // random mismatch
    for (int number = 0; number < 66; number++) begin
      set_mismatch(number % 3 == 0 ? 0.01 : number % 3 == 1 ? 0.03 : 0.1);
      offset_pre = uniform(-125.0, 125.0);
      run_varied($sformatf("mismatch %0d, offset %0.3f mV", number, offset_pre), number, 1'b0);
    end

    // Non-monotonic carries: a weak bit 6 or 5 makes the output rise across
    // its carry, and a strong bit 6 leaves a gap there.
    for (int pattern = 0; pattern < 4; pattern++)
      for (int number = 0; number < 17; number++) begin
        case (pattern)
          0: begin set_dac(-0.05, 0, 0, 0, 0, 0, 0); carry = 0.0; end
          1: begin set_dac(0, -0.08, 0, 0, 0, 0, 0); carry = 32.0; end
          2: begin set_dac(0.05, 0, 0, 0, 0, 0, 0); carry = 0.0; end
          3: begin set_dac(0, 0.02, 0.1, -0.15, 0, 0, 0); carry = -8.0; end
        endcase
        threshold = 0.0;
        sigma_uv = 0;
        offset_pre = (carry + (number - 8) * 0.5) * STEP;
        run_varied($sformatf("carry pattern %0d, offset %0.3f mV", pattern, offset_pre), number + pattern, 1'b0);
      end

    // comparator offset
    for (int number = 0; number < 16; number++) begin
      set_ideal();
      threshold = (number % 2 ? 1.0 : -1.0) * (number / 2 % 4 == 0 ? 0.3 : number / 2 % 4 == 1 ? 1.0
                                               : number / 2 % 4 == 2 ? 2.5 : 5.0);
      offset_pre = uniform(-120.0, 120.0);
      run_varied($sformatf("comparator offset %0.1f mV, offset %0.3f mV", threshold, offset_pre), number, 1'b1);
    end

    // Comparator noise, with the offset near a decision so that draws matter
    for (int number = 0; number < 40; number++) begin
      set_ideal();
      sigma_uv = number % 5 == 0 ? 100 : number % 5 == 1 ? 300 : number % 5 == 2 ? 500
                 : number % 5 == 3 ? 1000 : 2000;
      noise_seed = 1000 + number;
      offset_pre = ($rtoi(uniform(-60.0, 60.0)) + uniform(-0.1, 0.1)) * STEP;
      run_varied($sformatf("noise %0d uV, seed %0d, offset %0.3f mV", sigma_uv, noise_seed, offset_pre), number,
                 1'b0);
    end

    // en and bias_ready at every edge of the search
    for (int at_edge = 1; at_edge <= 20; at_edge++)
      for (int kind = EN_DROP; kind <= READY_DROP; kind++) begin
        set_ideal();
        offset_pre = uniform(-125.0, 125.0);
        run_case($sformatf("offset %0.3f mV", offset_pre), kind, at_edge, 10.0 + at_edge * 11 % 120,
                 2.0 + at_edge * 17 % 46, 1'b1);
      end
    for (int at_edge = 0; at_edge <= 10; at_edge++) begin
      set_ideal();
      offset_pre = uniform(-125.0, 125.0);
      run_case($sformatf("offset %0.3f mV", offset_pre), LATE_READY, at_edge, 0.0, 2.0 + at_edge * 19 % 46, 1'b1);
    end
    for (int at_edge = 2; at_edge <= 18; at_edge += 4) begin
      set_ideal();
      offset_pre = uniform(-125.0, 125.0);
      run_case($sformatf("offset %0.3f mV", offset_pre), EN_GLITCH, at_edge, 2.0 + at_edge % 7, 5.0, 1'b1);
    end

    // coverage
    for (int code = 0; code < 128; code++)
      if (kept_count[code] == 0) begin
        failures++;
        $display("FAIL trim %0d was kept in no case", code - 64);
      end

    report();
  end

endmodule
