// Testbench of sahdsm_model: several records in one run, or single steps from given states.
`timescale 1ns/1ps

module tb_model #(
  parameter int RECORDS = 1          // models in the run, one record each
);
  localparam real FS_HZ = 5.12e6;
  localparam real HALF  = 1.0e9 / FS_HZ / 2.0;
  localparam real PI    = 3.14159265358979323846;

  logic clk = 0, rst_n = 0;
  logic [RECORDS-1:0] bs;
  real  wave = 0.0;                  // sin(2 pi f n / fs) in mode tone, 1 in mode dc

  // MODELS
  // Record k reads its amplitude from +amp<k>= and its seed from +seed<k>=.
  genvar k;
  generate
    for (k = 0; k < RECORDS; k++) begin : record
      real   amp;
      string amp_arg;
      initial begin
        amp_arg = $sformatf("amp%0d=%%f", k);
        if (!$value$plusargs(amp_arg, amp)) $fatal(1, "tb_model: no +amp%0d", k);
      end
      sahdsm_model #(.INDEX(k)) dut (.clk(clk), .rst_n(rst_n), .x(amp * wave), .bs(bs[k]));
    end
  endgenerate

  // ARGUMENTS
  string mode, out, flk, steps_in;
  real   freq;
  integer cycles, n, fd, ff;
  bit    dump_flicker;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: no +out");
    if (mode == "step")
      run_steps();
    else
      run_records();
    $finish;
  end

  // RECORDS
  task automatic run_records();
    if (mode == "tone") begin
      if (!$value$plusargs("freq=%f", freq)) $fatal(1, "tb_model: no +freq");
    end else if (mode != "dc")
      $fatal(1, "tb_model: +mode must be tone, dc or step");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_model: no +cycles");
    if (cycles < 1) $fatal(1, "tb_model: +cycles must be at least 1");
    dump_flicker = $value$plusargs("flicker=%s", flk);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %0s", out);
    if (dump_flicker) begin
      ff = $fopen(flk, "w");
      if (ff == 0) $fatal(1, "tb_model: cannot write %0s", flk);
    end

    // two reset cycles at x = 0, then one line a cycle
    repeat (2) begin #(HALF) clk = 1; #(HALF) clk = 0; end
    rst_n = 1;
    for (n = 0; n < cycles; n++) begin
      wave = (mode == "tone") ? $sin(2.0 * PI * freq * n / FS_HZ) : 1.0;
      #(HALF) clk = 1;
      #(HALF) clk = 0;
      $fwrite(fd, "%b\n", bs);
      if (dump_flicker) $fwrite(ff, "%.9e\n", record[0].dut.w1 * record[0].dut.vref_v);
    end
    $fclose(fd);
    if (dump_flicker) $fclose(ff);
  endtask

  // STEPS
  // Each line of +in=FILE holds a state and the decision taken on it,
  // "u1 u2 x v" (normalised, v = +1 or -1). Each line of +out=FILE holds what the
  // model makes of it without noise, "u1_next u2_next v_model"; the model decides
  // with the previous line's v as its last decision (the first line with v = -1).
  task automatic run_steps();
    integer fi, fo, got, line;
    real u1, u2, xs, v, u1n, u2n, vm;
    bit last;
    if (!$value$plusargs("in=%s", steps_in)) $fatal(1, "tb_model: no +in");
    wait (record[0].dut.ready);
    fi = $fopen(steps_in, "r");
    if (fi == 0) $fatal(1, "tb_model: cannot read %0s", steps_in);
    fo = $fopen(out, "w");
    if (fo == 0) $fatal(1, "tb_model: cannot write %0s", out);
    last = 0;
    line = 0;
    got = $fscanf(fi, "%f %f %f %f\n", u1, u2, xs, v);
    while (got == 4) begin
      line++;
      if (v != 1.0 && v != -1.0) $fatal(1, "tb_model: %0s line %0d: v is not +1 or -1", steps_in, line);
      vm  = record[0].dut.decision(u2, last);
      u1n = record[0].dut.next_u1(u1, xs, v, 0.0);
      u2n = record[0].dut.next_u2(u2, u1, v, 0.0);
      $fwrite(fo, "%.17e %.17e %0d\n", u1n, u2n, $rtoi(vm));
      last = (v > 0.0);
      got = $fscanf(fi, "%f %f %f %f\n", u1, u2, xs, v);
    end
    if (!$feof(fi)) $fatal(1, "tb_model: %0s line %0d: not four numbers", steps_in, line + 1);
    if (line == 0) $fatal(1, "tb_model: %0s holds no step", steps_in);
    $fclose(fi);
    $fclose(fo);
  endtask
endmodule
