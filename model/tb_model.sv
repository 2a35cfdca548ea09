// tb_model: drives sahdsm_model with one input and writes its bitstream.
//
// Run by tools/model_run.py (which documents the command lines). Plusargs:
//   +params=FILE   read by the model itself
//   +seed=N +u1_0=R +u2_0=R   read by the model itself
//   +mode=tone|dc  tone: x[n] = amp*sin(2*pi*freq*n/fs); dc: x[n] = amp
//   +amp=R         tone amplitude (peak) or DC level, normalised to VREF
//   +freq=R        tone frequency, Hz (mode tone)
//   +cycles=N      clock cycles after reset, each writing one line
//   +out=FILE      bitstream file: one line a cycle, 1 = v[n] = +1, 0 = v[n] = -1
//   +flicker=FILE  optional: the model's int1 input noise w1 of each cycle, in V
//                  differential (white and flicker; with n1_white_v = 0 it is
//                  the flicker alone, which the test of its density reads)
// Two reset cycles come first (x = 0); cycle n = 0 is the first rising edge
// with rst_n high, the model's first decision on its start state.
`timescale 1ns/1ps

module tb_model;
  localparam real FS_HZ = 5.12e6;            // modulator clock (specification, Function)
  localparam real HALF  = 1.0e9 / FS_HZ / 2.0;
  localparam real PI    = 3.14159265358979323846;

  logic clk = 0, rst_n = 0, bs;
  real  x = 0.0;

  sahdsm_model dut (.clk(clk), .rst_n(rst_n), .x(x), .bs(bs));

  string mode, out, flk;
  real   amp, freq;
  integer cycles, n, fd, ff;
  bit    dump_flicker;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb_model: no +amp");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_model: no +cycles");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: no +out");
    if (mode == "tone") begin
      if (!$value$plusargs("freq=%f", freq)) $fatal(1, "tb_model: no +freq");
    end else if (mode != "dc")
      $fatal(1, "tb_model: +mode must be tone or dc");
    if (cycles < 1) $fatal(1, "tb_model: +cycles must be at least 1");
    dump_flicker = $value$plusargs("flicker=%s", flk);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %0s", out);
    if (dump_flicker) begin
      ff = $fopen(flk, "w");
      if (ff == 0) $fatal(1, "tb_model: cannot write %0s", flk);
    end
    repeat (2) begin #(HALF) clk = 1; #(HALF) clk = 0; end
    rst_n = 1;
    for (n = 0; n < cycles; n++) begin
      x = (mode == "tone") ? amp * $sin(2.0 * PI * freq * n / FS_HZ) : amp;
      #(HALF) clk = 1;
      #(HALF) clk = 0;
      $fwrite(fd, "%0d\n", bs);
      if (dump_flicker) $fwrite(ff, "%.9e\n", dut.w1 * dut.vref_v);
    end
    $fclose(fd);
    if (dump_flicker) $fclose(ff);
    $finish;
  end
endmodule
