// Real-number model of the sahdsm second-order, single-bit modulator (model/README.md).
`timescale 1ns/1ps

module sahdsm_model #(
  parameter int INDEX = -1   // >= 0: seed from +seed<INDEX>=N, so that one run holds several models
) (
  input  logic clk,    // the modulator clock: one loop update per rising edge
  input  logic rst_n,  // synchronous, active low: integrators to their start state
  input  real  x,      // input (INP - INN)/VREF: full scale is +-1
  output logic bs      // bitstream: 1 = the comparator decided u2 >= threshold (DAC +FS)
);

  localparam real FS_HZ = 5.12e6;    // clock rate; sets the flicker corners only
  localparam real PI    = 3.14159265358979323846;
  localparam int  NFL   = 13;        // flicker sources, 2 Hz .. 2 MHz, two a decade
  localparam int  NSLOW = 8;         // the first NSLOW of them updated every DSLOW cycles
  localparam int  DSLOW = 16;        // (8 .. 10 are written out in the loop; 11, 12 drawn as white)
  localparam int  NPAR  = 17;        // names other than the curve's points
  localparam int  GMAX  = 64;        // most points of int1's gain curve

  // FIGURES
  real vref_v, a1, a2, c2, s1_err, s1_i_ua, i1_ua, n1_white_v, n1_flicker_v2;
  real g2_gain_db, s2_err, n2_white_v, cmp_offset_v, cmp_hyst_v;
  real d1_x2, d1_x3;                 // int1's static distortion at its input, FS
  int  g1_n;
  real g1_u [0:GMAX-1];              // curve: int1 output u1, V differential
  real g1_e [0:GMAX-1];              // curve: summing-node voltage, V
  bit  seen [0:NPAR-1];
  bit  seen_u [0:GMAX-1];
  bit  seen_e [0:GMAX-1];

  // derived once the file is read
  real eps1;                         // s1_err ** (i1_ua/s1_i_ua)
  real k2;                           // 1 - a2/A2, A2 = 10^(g2_gain_db/20)
  real sw1, sw2;                     // white rms normalised to VREF (sw1: ladder's top sources in it)
  real fl_p  [0:NFL-1];              // AR(1) pole of each flicker source
  real fl_b  [0:NFL-1];              // its drive: s*sqrt(1 - p^2)
  real fl_y  [0:NFL-1];              // its state, normalised to VREF
  bit  flicker_on;

  // STATE
  real u1, u2;                       // integrator outputs, normalised
  real u1_0, u2_0;                   // start state (plusargs)
  bit  last;                         // last decision (1 = v was +1)
  real w1, w2, w1f;                  // this cycle's noise (w1f: flicker part less the top two)
  bit  ready = 0;

  // RANDOM
  integer rs;                        // state of the seeded generator
  // uniform in (0, 1]: 32 bits of the standard's $random, seeded by +seed
  function real uniform01();
    reg [31:0] r;
    r = $random(rs);
    return (r + 1.0) / 4294967296.0;
  endfunction

  real gauss_spare;
  bit  gauss_has_spare = 0;
  // standard Gaussian (Box-Muller, both outputs used)
  function real gauss();
    real r, th;
    if (gauss_has_spare) begin
      gauss_has_spare = 0;
      return gauss_spare;
    end
    r  = $sqrt(-2.0 * $ln(uniform01()));
    th = 2.0 * PI * uniform01();
    gauss_spare = r * $sin(th);
    gauss_has_spare = 1;
    return r * $cos(th);
  endfunction

  // READING
  function automatic int index_of(input logic [8*64-1:0] nm);
    case (nm)
      "vref_v":        return 0;
      "a1":            return 1;
      "a2":            return 2;
      "c2":            return 3;
      "g1_n":          return 4;
      "s1_err":        return 5;
      "s1_i_ua":       return 6;
      "i1_ua":         return 7;
      "n1_white_v":    return 8;
      "n1_flicker_v2": return 9;
      "g2_gain_db":    return 10;
      "s2_err":        return 11;
      "n2_white_v":    return 12;
      "cmp_offset_v":  return 13;
      "cmp_hyst_v":    return 14;
      "d1_x2":         return 15;
      "d1_x3":         return 16;
      default:         return -1;
    endcase
  endfunction

  function automatic string name_of(input int i);
    case (i)
      0: return "vref_v";        1: return "a1";            2: return "a2";
      3: return "c2";            4: return "g1_n";          5: return "s1_err";
      6: return "s1_i_ua";       7: return "i1_ua";         8: return "n1_white_v";
      9: return "n1_flicker_v2"; 10: return "g2_gain_db";   11: return "s2_err";
      12: return "n2_white_v";   13: return "cmp_offset_v"; 14: return "cmp_hyst_v";
      15: return "d1_x2";        16: return "d1_x3";
      default: return "?";
    endcase
  endfunction

  task automatic read_params();
    string fname, seed_arg;
    integer fd, cnt, lineno, k, i, seed;
    logic [8*512-1:0] line;
    logic [8*64-1:0]  nm;
    logic [8*64-1:0]  rest;
    real val, r;
    if (!$value$plusargs("params=%s", fname))
      $fatal(1, "sahdsm_model: no parameter file (+params=FILE)");
    fd = $fopen(fname, "r");
    if (fd == 0)
      $fatal(1, "sahdsm_model: cannot open the parameter file %0s", fname);
    for (i = 0; i < NPAR; i++) seen[i] = 0;
    for (i = 0; i < GMAX; i++) begin seen_u[i] = 0; seen_e[i] = 0; end
    lineno = 0;
    // (no break or continue: Icarus 12 has neither)
    while (!$feof(fd)) begin
      line = 0;
      cnt = $fgets(line, fd);
      nm = 0;
      if (cnt != 0) begin
        lineno++;
        cnt = $sscanf(line, "%s", nm);
      end
      if (cnt >= 1 && nm != 0 && !line_starts_hash(nm)) begin   // not blank, not a comment
        val = 0.0; rest = 0;
        cnt = $sscanf(line, "%s %f %s", nm, val, rest);
        if (cnt < 2)
          $fatal(1, "sahdsm_model: %0s line %0d: no value: %0s", fname, lineno, line);
        if (cnt == 3 && !line_starts_hash(rest))
          $fatal(1, "sahdsm_model: %0s line %0d: more than a name and a value", fname, lineno);
        i = index_of(nm);
        if (i >= 0) begin
          if (seen[i]) $fatal(1, "sahdsm_model: %0s: %0s given twice", fname, nm);
          seen[i] = 1;
          case (i)
            0: vref_v = val;        1: a1 = val;             2: a2 = val;
            3: c2 = val;            4: g1_n = $rtoi(val);    5: s1_err = val;
            6: s1_i_ua = val;       7: i1_ua = val;          8: n1_white_v = val;
            9: n1_flicker_v2 = val; 10: g2_gain_db = val;    11: s2_err = val;
            12: n2_white_v = val;   13: cmp_offset_v = val;  14: cmp_hyst_v = val;
            15: d1_x2 = val;        16: d1_x3 = val;
          endcase
          if (i == 4 && real'(g1_n) != val)
            $fatal(1, "sahdsm_model: %0s: g1_n is not an integer", fname);
        end else if ($sscanf(nm, "g1_u_%d", k) == 1 && k >= 0 && k < GMAX) begin
          if (seen_u[k]) $fatal(1, "sahdsm_model: %0s: %0s given twice", fname, nm);
          seen_u[k] = 1; g1_u[k] = val;
        end else if ($sscanf(nm, "g1_e_%d", k) == 1 && k >= 0 && k < GMAX) begin
          if (seen_e[k]) $fatal(1, "sahdsm_model: %0s: %0s given twice", fname, nm);
          seen_e[k] = 1; g1_e[k] = val;
        end else
          $fatal(1, "sahdsm_model: %0s line %0d: unknown name %0s", fname, lineno, nm);
      end
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i++)
      if (!seen[i]) $fatal(1, "sahdsm_model: %0s lacks %0s", fname, name_of(i));
    if (g1_n < 2 || g1_n > GMAX)
      $fatal(1, "sahdsm_model: %0s: g1_n = %0d is outside 2 .. %0d", fname, g1_n, GMAX);
    for (k = 0; k < g1_n; k++) begin
      if (!seen_u[k]) $fatal(1, "sahdsm_model: %0s lacks g1_u_%0d", fname, k);
      if (!seen_e[k]) $fatal(1, "sahdsm_model: %0s lacks g1_e_%0d", fname, k);
      if (k > 0 && !(g1_u[k] > g1_u[k-1]))
        $fatal(1, "sahdsm_model: %0s: g1_u_%0d does not increase", fname, k);
    end
    for (k = g1_n; k < GMAX; k++)
      if (seen_u[k] || seen_e[k])
        $fatal(1, "sahdsm_model: %0s: curve point %0d beyond g1_n", fname, k);
    if (!(vref_v > 0.0)) $fatal(1, "sahdsm_model: %0s: vref_v must be > 0", fname);
    if (s1_err < 0.0 || s1_err >= 1.0 || s2_err < 0.0 || s2_err >= 1.0)
      $fatal(1, "sahdsm_model: %0s: settling errors must be in [0, 1)", fname);
    if (!(s1_i_ua > 0.0) || !(i1_ua > 0.0))
      $fatal(1, "sahdsm_model: %0s: currents must be > 0", fname);
    // a hysteresis below 0 favours a change of decision (the comparator's memory of its
    // last decision can pull either way); the equation holds for either sign
    if (n1_white_v < 0.0 || n1_flicker_v2 < 0.0 || n2_white_v < 0.0)
      $fatal(1, "sahdsm_model: %0s: noise must be >= 0", fname);

    // derived figures
    eps1 = (s1_err == 0.0) ? 0.0 : $exp((i1_ua / s1_i_ua) * $ln(s1_err));
    k2   = 1.0 - a2 / $pow(10.0, g2_gain_db / 20.0);
    sw1  = n1_white_v / vref_v;
    sw2  = n2_white_v / vref_v;
    flicker_on = (n1_flicker_v2 > 0.0);

    // a ternary around $sformatf crashes Icarus 13's compiler
    if (INDEX < 0) seed_arg = "seed=%d";
    else seed_arg = $sformatf("seed%0d=%%d", INDEX);
    if (!$value$plusargs(seed_arg, seed)) seed = 1;
    rs = seed;
    gauss_has_spare = 0;
    // flicker ladder: corners 2 Hz * sqrt(10)^k, each of variance K ln(sqrt 10)
    for (k = 0; k < NFL; k++) begin
      r = 2.0 * $pow(10.0, 0.5 * k);
      fl_p[k] = $exp(-2.0 * PI * r / FS_HZ * ((k < NSLOW) ? DSLOW : 1));
      fl_b[k] = $sqrt(n1_flicker_v2 * $ln(10.0) / 2.0) / vref_v;   // s, normalised
      fl_y[k] = flicker_on ? fl_b[k] * gauss() : 0.0;                // stationary start
      fl_b[k] = fl_b[k] * $sqrt(1.0 - fl_p[k] * fl_p[k]);
    end
    // w1's white rms a sample: int1's white noise and the ladder's two top
    // sources drawn as white, q^2 = s^2 (1+p)/(1-p) each
    sw1 = $sqrt(sw1 * sw1 + (n1_flicker_v2 * $ln(10.0) / 2.0) / (vref_v * vref_v)
                * ((1.0 + fl_p[11]) / (1.0 - fl_p[11]) + (1.0 + fl_p[12]) / (1.0 - fl_p[12])));
    if (!$value$plusargs("u1_0=%f", u1_0)) u1_0 = 0.0;
    if (!$value$plusargs("u2_0=%f", u2_0)) u2_0 = 0.0;
  endtask

  function automatic bit line_starts_hash(input logic [8*64-1:0] s);
    // the first character of a token scanned by %s (left-most non-zero byte)
    int j;
    for (j = 63; j >= 0; j--)
      if (s[8*j +: 8] != 0) return (s[8*j +: 8] == "#");
    return 0;
  endfunction

  // int1's curve: summing-node error at output u (V), linear in u between
  // points, held flat beyond the end points
  function automatic real g1_err(input real u);
    int lo, hi, mid;
    if (u <= g1_u[0]) return g1_e[0];
    if (u >= g1_u[g1_n-1]) return g1_e[g1_n-1];
    lo = 0; hi = g1_n - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (g1_u[mid] <= u) lo = mid; else hi = mid;
    end
    return g1_e[lo] + (g1_e[hi] - g1_e[lo]) * (u - g1_u[lo]) / (g1_u[hi] - g1_u[lo]);
  endfunction

  initial begin
    read_params();
    u1 = u1_0; u2 = u2_0; last = 0; bs = 0;
    w1 = 0.0; w2 = 0.0; w1f = 0.0;
    ready = 1;
  end

  // LOOP EQUATIONS
  // Written as functions so that a testbench can step the model from a state of its
  // choosing (tb_model, mode step) through the very equations that the loop runs.

  // v[n] = sign(vref*u2[n] - threshold), threshold moved by hyst/2 away from the last side
  function automatic real decision(input real u2_now, input bit last_now);
    real thr;
    thr = cmp_offset_v + (last_now ? -1.0 : 1.0) * cmp_hyst_v / 2.0;
    return (vref_v * u2_now >= thr) ? 1.0 : -1.0;
  endfunction

  // u1[n+1] = u1[n] + a1*(1-eps1)*(x[n] + w1[n] - v[n]) + a1*e1[n] + a1*(d1_x2*x[n]^2 + d1_x3*x[n]^3),
  // e1[n] = g1_e(u1[n]*vref)/vref
  function automatic real next_u1(input real u1_now, input real x_now, input real v_now,
                                  input real w1_now);
    real e1;
    e1 = g1_err(u1_now * vref_v) / vref_v;
    return u1_now + a1 * (1.0 - eps1) * (x_now + w1_now - v_now) + a1 * e1
           + a1 * (d1_x2 * x_now * x_now + d1_x3 * x_now * x_now * x_now);
  endfunction

  // u2[n+1] = u2[n]*(1 - a2/A2) + a2*(1-s2_err)*(u1[n] + w2[n] - c2*v[n])
  function automatic real next_u2(input real u2_now, input real u1_now, input real v_now,
                                  input real w2_now);
    return u2_now * k2 + a2 * (1.0 - s2_err) * (u1_now + w2_now - c2 * v_now);
  endfunction

  // LOOP
  real v, u1n, u2n;
  integer k_fl, n_slow = 0;
  real    fl_slow = 0.0;                 // sum of the slow sources, held between updates
  always @(posedge clk) begin
    if (!ready) $fatal(1, "sahdsm_model: clock before the parameter file was read");
    if (!rst_n) begin
      u1 = u1_0;
      u2 = u2_0;
      last = 0;
      bs <= 1'b0;
    end else begin
      // noise of this cycle, in a fixed order
      w1f = 0.0;
      if (flicker_on) begin
        // slow sources every DSLOW cycles, their sum held between updates
        if (n_slow == 0) begin
          fl_slow = 0.0;
          for (k_fl = 0; k_fl < NSLOW; k_fl++) begin
            fl_y[k_fl] = fl_p[k_fl] * fl_y[k_fl] + fl_b[k_fl] * gauss();
            fl_slow = fl_slow + fl_y[k_fl];
          end
        end
        n_slow = (n_slow + 1) % DSLOW;
        // fast sources written out: a loop costs more than its body in Icarus
        fl_y[8]  = fl_p[8]  * fl_y[8]  + fl_b[8]  * gauss();
        fl_y[9]  = fl_p[9]  * fl_y[9]  + fl_b[9]  * gauss();
        fl_y[10] = fl_p[10] * fl_y[10] + fl_b[10] * gauss();
        w1f = fl_slow + fl_y[8] + fl_y[9] + fl_y[10];
      end
      w1 = w1f + ((sw1 > 0.0) ? sw1 * gauss() : 0.0);
      w2 = (sw2 > 0.0) ? sw2 * gauss() : 0.0;

      // one update
      v   = decision(u2, last);
      u1n = next_u1(u1, x, v, w1);
      u2n = next_u2(u2, u1, v, w2);
      u1 = u1n;
      u2 = u2n;
      last = (v > 0.0);
      bs <= (v > 0.0);
    end
  end

endmodule
