// sahdsm_sinc3: the modulator's decimator, a third-order CIC (sinc3) filter that turns
// the bitstream at 5.12 MHz into 22-bit words at 40 kS/s (R = 128).
//
// Word format: DOUT = S - 2^20, two's complement, where S = sum over the last
// 3R - 2 = 382 bits of h[k] * BS, h being the sinc3 kernel (three boxcars of length R
// convolved, sum R^3 = 2^21). The bit enters as 0 or 1, so S lies in [0, 2^21] and DOUT
// in [-2^20, +2^20]: BS all 1 reads +2^20, all 0 reads -2^20, and a full-scale word needs
// 382 equal bits in a row. Mapping the bit to +-1 instead would span -2^21 .. +2^21,
// which 22 bits cannot tell apart, and would leave every word even.
//
// Timing: BS is sampled on each rising edge of CLK. A window is 128 edges counted from
// the first edge after reset is released. On a window's last edge DOUT takes the word
// whose newest bit is the one sampled on that edge, and DVALID is high for the one clock
// period that follows (a strobe every 128 clocks, 40 kS/s). The first two words after
// reset are partial: the kernel then still covers the zeros that the reset stands for.
//
// Reset is synchronous, active low: RST_N low on a rising edge clears every register
// (DOUT reads 0, DVALID 0) whatever BS is.
//
// The integrators and combs wrap modulo 2^22 on purpose (Hogenauer): the word is exact
// because the true sum S is below 2^22. The integrators update without pipeline
// registers between them, so the word has no latency beyond the window; the longest
// path, three integrator adders and four subtractors of 22 bits, is far below the
// 195 ns clock period.

module sahdsm_sinc3 (
  input  logic        clk,     // modulator clock, 5.12 MHz
  input  logic        rst_n,   // synchronous reset, active low
  input  logic        bs,      // bitstream: 1 = DAC +FS decided
  output logic [21:0] dout,    // word, two's complement, [-2^20, +2^20]
  output logic        dvalid   // one-clock strobe with each new word
);
  localparam int R = 128;              // decimation ratio: 5.12 MHz / 40 kS/s
  localparam int W = 22;               // 1 + 3 log2(R): holds S up to R^3 = 2^21
  localparam logic [W-1:0] HALF = W'(1) << 20;   // R^3 / 2: mid-scale of S

  logic [6:0]   cnt;                   // position in the window, 0 .. R-1
  logic [W-1:0] int1, int2, int3;      // integrators, modulo 2^W
  logic [W-1:0] int1_n, int2_n, int3_n;
  logic [W-1:0] dly1, dly2, dly3;      // each comb's input from the previous window
  logic [W-1:0] comb1, comb2, comb3;
  logic         last;                  // this edge ends a window

  // integrators: each adds the next value of the stage before it (no pipeline delay)
  assign int1_n = int1 + W'(bs);
  assign int2_n = int2 + int1_n;
  assign int3_n = int3 + int2_n;

  // combs at the decimated rate: (1 - z^-1)^3 on int3 sampled at each window's end
  assign comb1 = int3_n - dly1;
  assign comb2 = comb1 - dly2;
  assign comb3 = comb2 - dly3;

  assign last = (cnt == 7'(R - 1));

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cnt    <= '0;
      int1   <= '0;
      int2   <= '0;
      int3   <= '0;
      dly1   <= '0;
      dly2   <= '0;
      dly3   <= '0;
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      cnt    <= cnt + 7'd1;            // wraps at R = 128
      int1   <= int1_n;
      int2   <= int2_n;
      int3   <= int3_n;
      dvalid <= last;
      if (last) begin
        dly1 <= int3_n;
        dly2 <= comb1;
        dly3 <= comb2;
        dout <= comb3 - HALF;          // S - 2^20, in [-2^20, +2^20]
      end
    end
  end
endmodule
