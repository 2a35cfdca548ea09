// Reset test of the sinc3 decimator (rtl/sahdsm_sinc3.sv) in Icarus. Run by
// benches/logic.py; prints `unknown_outputs = N`, the number of output bits (DOUT and
// DVALID) read as X or Z, summed over every clock after a reset is released.
//
// Every register starts unknown (Icarus starts them at X), RST_N and BS are X for the
// first clocks, then RST_N is held low for three edges with BS still X: the reset alone
// must bring the outputs to known values. After the release BS is a seeded random bit
// for six windows; a second reset (BS X again) comes in the middle of a window, and
// four more windows follow. Outputs are read a quarter period after each rising edge.
`timescale 1ns/1ps
module tb_reset;
  localparam int  R    = 128;
  localparam real TCLK = 195.3125;       // ns, 5.12 MHz

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic        bs    = 1'bx;
  logic [21:0] dout;
  logic        dvalid;

  sahdsm_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

  always #(TCLK / 2.0) clk = ~clk;

  int  unknown = 0;                      // X or Z output bits after a release
  int  clocks  = 0;                      // clocks read after a release
  int  words   = 0;                      // strobes seen after a release
  bit  released = 0;
  int  seed = 7;

  // each bit tested alone with === (Icarus 13 misreads $isunknown of a concatenation)
  function automatic int unknown_bits();
    int n;
    n = 0;
    for (int i = 0; i < 22; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) n++;
    if (dvalid !== 1'b0 && dvalid !== 1'b1) n++;
    return n;
  endfunction

  always @(posedge clk) begin
    #(TCLK / 4.0);
    if (released) begin
      clocks++;
      unknown += unknown_bits();
      if (dvalid === 1'b1) words++;
    end
  end

  task automatic reset(input int edges);  // called on a falling edge
    released = 0; rst_n = 1'b0; bs = 1'bx;
    repeat (edges) @(negedge clk);
    rst_n = 1'b1; released = 1;
  endtask

  task automatic random_bits(input int n);
    repeat (n) begin
      bs = $random(seed) & 1;
      @(negedge clk);
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);           // RST_N and BS unknown
    reset(3);
    random_bits(6 * R + 37);
    reset(3);
    random_bits(4 * R);
    if (clocks != 10 * R + 37) begin   // the bench's own count: it cannot depend on the RTL
      $display("FAIL: %0d clocks read, not %0d", clocks, 10 * R + 37);
      $display("reset_test: incomplete");
      $finish;
    end
    $display("clocks_checked = %0d", clocks);
    $display("strobes = %0d", words);    // 10 expected; the strobe is judged by tb_sinc3
    $display("unknown_outputs = %0d", unknown);
    $display("reset_test: done");
    $finish;
  end
endmodule
