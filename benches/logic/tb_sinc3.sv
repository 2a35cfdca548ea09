// Self-checking bench of the sinc3 decimator (rtl/sahdsm_sinc3.sv) around the model
// (model/sahdsm_model.sv). Run by benches/logic.py; prints `failures = N`.
//
// Every word is compared with a reference computed here: the sinc3 kernel h[k], counted
// directly as the number of ways to write k as a + b + c with 0 <= a, b, c < R, applied
// as one sum over the last 3R - 2 = 382 bits (bits before a reset count as 0), minus
// 2^20. The strobe is checked on every clock: high exactly after every R-th bit since
// reset. On top of that:
//   - R7: BS held at 1 for five windows from reset gives +2^20 from the third word on,
//     then held at 0 for five windows gives -2^20 from the third word on (the step from
//     +FS to -FS is checked word by word against the reference);
//   - a seeded random bitstream of 40 windows, in which DOUT[0] must take both values;
//   - steps inside a window, and a reset in the middle of a window;
//   - the model with the ideal loop's parameters on DC inputs (0, +0.25, -0.5) and on a
//     1 kHz tone of 0.5 FS: besides the exact comparison, each settled word over 2^20
//     must lie within TOL (0.3 % FS) of the input filtered by the same kernel (catches
//     a swapped sign, a factor of 2 or a bit order wrong between model and decimator).
// Stimulus changes on the falling edge of CLK; the model's bit is registered there
// before it enters the decimator, so no edge races another.
`timescale 1ns/1ps
module tb_sinc3;
  localparam int  R      = 128;
  localparam int  NK     = 3 * R - 2;    // kernel length, 382
  localparam int  NB     = 512;          // history depth (power of 2, > NK + XDELAY)
  localparam int  W      = 22;
  localparam int  HALF   = 1 << 20;
  localparam real TCLK   = 195.3125;     // ns, 5.12 MHz
  localparam real FS     = 5.12e6;
  localparam real PI     = 3.14159265358979;
  localparam real TOL    = 0.003;        // model words against the filtered input, of FS
  // x sampled by the model on edge m reaches the decimator on edge m + 3: u1 takes it on
  // edge m, u2 on m + 1, the comparator decides on m + 2, the bench registers the bit on
  // the falling edge and the decimator samples it on m + 3.
  localparam int  XDELAY = 3;

  logic         clk    = 1'b0;
  logic         rst_n  = 1'b0;           // decimator reset
  logic         mrst_n = 1'b0;           // model reset
  logic         bs_in  = 1'b0;           // the bit entering the decimator
  real          x      = 0.0;            // model input, fraction of full scale
  logic         model_bs;
  logic [W-1:0] dout;
  logic         dvalid;
  int           failures = 0;            // failed checks

  sahdsm_model model (.clk(clk), .rst_n(mrst_n), .x(x), .bs(model_bs));
  sahdsm_sinc3 dut   (.clk(clk), .rst_n(rst_n), .bs(bs_in), .dout(dout), .dvalid(dvalid));

  always #(TCLK / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- the kernel
  longint h [0:NK-1];
  initial begin : kernel
    longint sum;
    int lo, hi;
    sum = 0;
    for (int k = 0; k < NK; k++) begin
      h[k] = 0;
      for (int a = 0; a < R; a++) begin    // count b with c = k - a - b in [0, R)
        lo = k - a - (R - 1);
        if (lo < 0) lo = 0;
        hi = k - a;
        if (hi > R - 1) hi = R - 1;
        if (hi >= lo) h[k] += hi - lo + 1;
      end
      sum += h[k];
    end
    if (sum != longint'(R) * R * R || h[0] != 1 || h[NK-1] != 1 || h[NK/2] != (3 * R * R) / 4)
      begin
        $display("FAIL kernel: sum %0d, h[0] %0d, h[%0d] %0d, h[mid] %0d", sum, h[0], NK - 1,
                 h[NK-1], h[NK/2]);
        failures++;
      end
  end

  // ---------------------------------------------------------------- history
  int  bits  [0:NB-1];                   // bits as sampled by the decimator, circular
  real xs    [0:NB-1];                   // model input at the same edges
  int  head  = 0;                        // index of the newest entry
  int  nbits = 0;                        // bits since the reset was released
  int  words_expected = 0;

  function automatic int bit_at(int age);  // age 0 = newest; before reset: 0
    return (age < nbits) ? bits[(head - age) & (NB - 1)] : 0;
  endfunction
  function automatic real x_at(int age);
    return (age < nbits) ? xs[(head - age) & (NB - 1)] : 0.0;
  endfunction

  bit armed = 0;                         // set by the first edge under reset

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      if (rst_n === 1'b0) armed = 1;
      words_expected += nbits / R;
      nbits = 0;
    end else begin
      head = (head + 1) & (NB - 1);
      bits[head] = (bs_in === 1'b1) ? 1 : 0;
      xs[head] = x;
      nbits++;
    end
  end

  function automatic longint ref_word();
    longint s;
    s = 0;
    for (int k = 0; k < NK; k++) s += h[k] * bit_at(k);
    return s - HALF;
  endfunction
  function automatic real ref_input();     // the model's input through the same kernel
    real s;
    s = 0.0;
    for (int k = 0; k < NK; k++) s += h[k] * x_at(k + XDELAY);
    return s / (longint'(R) * R * R);
  endfunction

  // ---------------------------------------------------------------- checker
  int     nwords   = 0;
  longint words [0:4095];
  bit     check_input = 0;               // model phases: words against the input too
  real    worst_input_err = 0.0;
  bit     lsb_seen0, lsb_seen1;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t, word %0d: %s", $time, nwords, what);
  endtask

  always @(posedge clk) begin
    #(TCLK / 4.0);                       // read outputs a quarter period after the edge
    if (!armed) ;                        // before the first reset the registers are X
    // (Icarus 13 misreads $isunknown of a concatenation: each output is tested alone)
    else if ($isunknown(dout) || $isunknown(dvalid))
      fail($sformatf("unknown output dout %b dvalid %b", dout, dvalid));
    else if (dvalid !== ((nbits > 0) && (nbits % R == 0)))
      fail($sformatf("strobe %b after %0d bits since reset", dvalid, nbits));
    else if (dvalid) begin : word
      longint got, want;
      real err;
      got  = $signed(dout);
      want = ref_word();
      if (got != want) fail($sformatf("dout %0d, reference %0d", got, want));
      if (check_input && nbits >= NK + XDELAY + R) begin
        err = real'(got) / HALF - ref_input();
        if (err < 0) err = -err;
        if (err > worst_input_err) worst_input_err = err;
        if (err > TOL) fail($sformatf("word %f FS, input through the kernel %f FS",
                                      real'(got) / HALF, ref_input()));
      end
      if (dout[0]) lsb_seen1 = 1; else lsb_seen0 = 1;
      words[nwords & 4095] = got;
      nwords++;
    end
  end

  // ---------------------------------------------------------------- stimulus
  int  seed = 20261223;
  real dc = 0.0, amp = 0.0, ftone = 0.0;
  int  n_model;                          // clocks since the model's reset

  task automatic reset_both(input int n);  // n edges with both resets low
    @(negedge clk);
    rst_n = 0; mrst_n = 0; bs_in = 1'bx; x = 0.0;
    repeat (n - 1) @(negedge clk);
    @(negedge clk);
    rst_n = 1; mrst_n = 1; bs_in = 0; n_model = 0;
  endtask

  // next n bits: b = 0 or 1, 2 = seeded random, 3 = the model's decision
  task automatic drive(input int b, input int n);
    repeat (n) begin
      if (b == 3) begin
        x = dc + amp * $sin(2.0 * PI * ftone * n_model / FS);
        if (n_model == 0) bs_in = 1'b0;  // no decision yet on the first edge after reset
        else begin
          bs_in = model_bs;
          if ($isunknown(model_bs)) fail("the model's bit is unknown");
        end
      end else if (b == 2) bs_in = $random(seed) & 1;
      else bs_in = b[0];
      n_model++;
      @(negedge clk);
    end
  endtask

  // words first .. first+n-1 of a phase must equal v
  task automatic expect_words(input string what, input int base, input int first,
                              input int n, input longint v);
    for (int k = first; k < first + n; k++)
      if (words[(base + k - 1) & 4095] != v)
        fail($sformatf("%s: word %0d of the phase reads %0d, not %0d", what, k,
                       words[(base + k - 1) & 4095], v));
  endtask

  task automatic expect_count(input string what, input int base, input int n);
    if (nwords - base != n) fail($sformatf("%s: %0d words, not %0d", what, nwords - base, n));
  endtask

  task automatic model_run(input real d, input real a, input real f, input int n);
    int base;
    string what;
    reset_both(4);
    dc = d; amp = a; ftone = f; check_input = 1; worst_input_err = 0.0;
    base = nwords;
    drive(3, n * R);
    check_input = 0;
    if (a == 0.0) what = $sformatf("model, DC %.3f FS", d);
    else what = $sformatf("model, %.0f Hz tone of %.2f FS", f, a);
    expect_count(what, base, n);
    $display("%s: %0d words, worst |word - filtered input| = %.2e FS", what, nwords - base,
             worst_input_err);
  endtask

  initial begin : stimulus
    int base;
    $timeformat(-9, 1, " ns", 12);
    // From an unknown start: every register of the decimator is X until the reset.
    rst_n = 1'bx; mrst_n = 1'bx; bs_in = 1'bx;
    repeat (2) @(negedge clk);
    reset_both(4);

    // R7: +FS for five windows, then -FS for five
    base = nwords;
    drive(1, 5 * R);
    expect_count("BS = 1 for five windows", base, 5);
    expect_words("BS = 1 for five windows", base, 3, 3, HALF);
    base = nwords;
    drive(0, 5 * R);
    expect_count("then BS = 0 for five windows", base, 5);
    expect_words("then BS = 0 for five windows", base, 3, 3, -HALF);

    // random bits: DOUT[0] must toggle
    lsb_seen0 = 0; lsb_seen1 = 0;
    base = nwords;
    drive(2, 40 * R);
    expect_count("random bits", base, 40);
    if (!(lsb_seen0 && lsb_seen1)) fail("DOUT[0] did not toggle in the random run");

    // steps inside a window, then a reset in the middle of a window
    drive(1, 200);
    drive(0, 101);
    drive(2, 3 * R + 17);
    reset_both(3);
    base = nwords;
    drive(1, 5 * R);
    expect_count("BS = 1 after a reset inside a window", base, 5);
    expect_words("BS = 1 after a reset inside a window", base, 3, 3, HALF);

    // the model, ideal loop: DC inputs and a 1 kHz tone (two periods, 80 words)
    model_run( 0.0,  0.0, 0.0,    12);
    model_run( 0.25, 0.0, 0.0,    12);
    model_run(-0.5,  0.0, 0.0,    12);
    model_run( 0.0,  0.5, 1000.0, 80);

    @(negedge clk);
    rst_n = 0;                           // closes the count of expected words
    @(negedge clk);
    @(negedge clk);
    if (nwords != words_expected)
      fail($sformatf("%0d words read, %0d expected", nwords, words_expected));
    $display("words_checked = %0d", nwords);
    $display("words_expected = %0d", words_expected);
    $display("failures = %0d", failures);
    $display("logic_bench: done");
    $finish;
  end
endmodule
