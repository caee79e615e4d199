// Reset test of the trim search: no output may be unknown once the reset has acted.
`timescale 1ns/1ps

module sar_reset;

  localparam real PERIOD     = 50.0;
  localparam real STEP       = 2.03;     // mV
  localparam real OFFSET     = 37.4;     // mV before trim
  localparam real DECISION   = 15.0;     // ns
  localparam real CHECK      = 7.0;      // ns between checks, off the clock's grid
  localparam real TIME_LIMIT = 2.0e5;    // ns
  localparam int  PRINT_LIMIT = 60;

  logic       clk = 1'bx;
  logic       en = 1'bx;
  logic       bias_ready = 1'bx;
  logic       cmp = 1'bx;
  logic [6:0] trim;
  logic       cmp_en;
  logic       done;
  bit         running;

  sar dut (.clk(clk), .en(en), .bias_ready(bias_ready), .cmp(cmp), .trim(trim), .cmp_en(cmp_en),
           .done(done));

  always #(PERIOD / 2) if (running) clk = clk === 1'b1 ? 1'b0 : 1'b1;

  // COMPARATOR
  // Ideal DAC and no noise. Its latch holds an unknown state until the first
  // clock that cmp_en lets through.
  function automatic real output_mv(input logic [6:0] code);
    return OFFSET - ($signed(code) + 0.5) * STEP;
  endfunction

  always @(posedge clk)
    if (cmp_en === 1'b1)
      cmp <= #(DECISION) (^trim === 1'bx) ? 1'bx : output_mv(trim) + STEP / 2.0 > 0.0;

  // CHECKS
  bit acted;
  int unknown_outputs;
  int checks;
  int searches;

  task automatic unknown(input string name, input logic value);
    if (unknown_outputs < PRINT_LIMIT)
      $display("FAIL %s is %b at %0.1f ns", name, value, $realtime);
    else if (unknown_outputs == PRINT_LIMIT)
      $display("FAIL lines past %0d left out", PRINT_LIMIT);
    unknown_outputs++;
  endtask

  task automatic check;
    checks++;
    for (int k = 0; k < 7; k++)
      if (trim[k] !== 1'b0 && trim[k] !== 1'b1)
        unknown($sformatf("trim[%0d]", k), trim[k]);
    if (cmp_en !== 1'b0 && cmp_en !== 1'b1)
      unknown("cmp_en", cmp_en);
    if (done !== 1'b0 && done !== 1'b1)
      unknown("done", done);
  endtask

  initial begin
    #3.0;
    forever begin
      if (acted)
        check();
      #(CHECK);
    end
  end

  always @(posedge done)
    searches++;

  initial begin
    #(TIME_LIMIT);
    $display("FAIL time limit of %0.0f ns reached", TIME_LIMIT);
    $finish;
  end

  // SEQUENCE
  initial begin
    // every input unknown
    #200.0;

    // reset with the clock and cmp still unknown, en unknown for a while
    en = 1'b1;
    bias_ready = 1'b0;
    #1.0;
    acted = 1'b1;
    #150.0;
    en = 1'bx;
    #150.0;
    en = 1'b1;
    #100.0;

    // clock running, cmp unknown
    running = 1'b1;
    repeat (20) @(posedge clk);
    #13.0;
    en = 1'bx;
    repeat (5) @(posedge clk);
    #11.0;
    en = 1'b1;
    repeat (5) @(posedge clk);

    // release with the comparator's latch still unknown
    #17.0;
    bias_ready = 1'b1;
    repeat (40) @(posedge clk);

    // bias_ready drops in a search, then en
    #9.0;
    bias_ready = 1'b0;
    #120.0;
    bias_ready = 1'b1;
    repeat (9) @(posedge clk);
    #21.0;
    en = 1'b0;
    cmp = 1'bx;
    repeat (4) @(posedge clk);
    #5.0;
    en = 1'b1;
    repeat (40) @(posedge clk);

    // a second enable after done
    #31.0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #4.0;
    en = 1'b1;
    repeat (40) @(posedge clk);

    // Without the three searches the test proves nothing, so it ends unprinted.
    if (searches != 3) begin
      $display("FAIL %0d searches ended where 3 were run", searches);
      $finish;
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
