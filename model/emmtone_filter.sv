// Real-number model of the emmtone two-integrator gm-C loop.
//   V1 = N1 L1 (-f1(V2) + kin fin(Vin) - kq fq(V1)),  V2 = N2 L2 f2(V1)
//   N_i = wu_i (1 + s/z_i)/(s + wu_i/A_i),  L_i = 1/(1 + s/p_i),  f(v) = vl tanh(v/vl)
// Currents into node 1 are in units of gm1: kq = gm_q/gm1, kin = gm_in/gm1.
`timescale 1ps/1fs
module emmtone_filter #(
  parameter real T = 5e-12              // step, s
) (
  input  logic clk,                     // one step of T each rising edge
  input  real  vin,                     // differential input, V
  output real  vbp,                     // bandpass output (node 1), V
  output real  vlp                      // lowpass node (node 2), V
);
  // parameters in rad/s (a, p, z at 1e30 or more are ideal); set by load_params
  real wu1, wu2, a1, a2, p1, p2, z1, z2, kq, kin;
  real vl1 = 1e30, vl2 = 1e30, vlq = 1e30, vlin = 1e30;

  // state: lag outputs x_i (V, in units of gm_i), node pole states y_i (V)
  real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;
  real u1, u2;
  initial begin vbp = 0.0; vlp = 0.0; end

  // Pole a with input weight g, y' = -a y + g x, over one step with x linear in time:
  //   y[n+1] = exp(-a T) y[n] + g (phi2 x[n+1] + (phi1 - phi2) x[n])
  //   phi1 = (1 - exp(-a T))/a,  phi2 = (1 - phi1/T)/a   (T and T/2 as a -> 0)
  task automatic pole(input real a, input real g, output real e, output real c_new,
                      output real c_old);
    real phi1, phi2, x;
    x = a*T;
    if (x < 1e-4) begin
      phi1 = T*(1.0 - x/2.0 + x*x/6.0);
      phi2 = T*(0.5 - x/6.0 + x*x/24.0);
    end else begin
      phi1 = (1.0 - $exp(-x))/a;
      phi2 = (1.0 - phi1/T)/a;
    end
    e = (x > 700.0) ? 0.0 : $exp(-x);
    c_new = g*phi2;
    c_old = g*(phi1 - phi2);
  endtask

  function automatic real f(input real v, input real vl);
    return (vl >= 1e29) ? v : vl*$tanh(v/vl);
  endfunction

  // N(s) = wu (1 + s/z)/(s + a), a = wu/A, is V = (wu/z) x + y with
  // y' = -a y + wu (1 - a/z) x; the lag is x' = p (u - x).
  real lag1_e, lag1_new, lag1_old, lag2_e, lag2_new, lag2_old;
  real node1_e, node1_new, node1_old, node2_e, node2_new, node2_old;
  real h1, h2;                          // wu_i/z_i: the lead's direct part
  task automatic coefficients;
    real an1, an2;
    an1 = (a1 >= 1e29) ? 0.0 : wu1/a1;
    an2 = (a2 >= 1e29) ? 0.0 : wu2/a2;
    h1 = (z1 >= 1e29 || z1 <= -1e29) ? 0.0 : wu1/z1;
    h2 = (z2 >= 1e29 || z2 <= -1e29) ? 0.0 : wu2/z2;
    pole(p1, p1, lag1_e, lag1_new, lag1_old);
    pole(p2, p2, lag2_e, lag2_new, lag2_old);
    pole(an1, wu1 - an1*h1, node1_e, node1_new, node1_old);
    pole(an2, wu2 - an2*h2, node2_e, node2_new, node2_old);
  endtask

  real v1_old = 0.0, v2_old = 0.0, u1_old = 0.0, u2_old = 0.0, x1_old, x2_old;
  real v1_pred, v2_pred;
  // The one delay in the loop: node 1 reads V1 and V2 extrapolated from the last two
  // steps, a phase error of order (w T)^2 (1e-7 at 10 MHz, 5 ps). Each pole is advanced
  // exactly (first-order hold, task pole), so a 4 GHz lag stays exact at any step.
  always @(posedge clk) begin
    v1_pred = 2.0*vbp - v1_old;  v1_old = vbp;
    v2_pred = 2.0*vlp - v2_old;  v2_old = vlp;
    // node 1
    u1  = -f(v2_pred, vl1) + kin*f(vin, vlin) - kq*f(v1_pred, vlq);
    x1_old = x1;
    x1  = lag1_e*x1 + lag1_new*u1 + lag1_old*u1_old;  u1_old = u1;
    y1  = node1_e*y1 + node1_new*x1 + node1_old*x1_old;
    vbp = h1*x1 + y1;
    // node 2
    u2  = f(vbp, vl2);
    x2_old = x2;
    x2  = lag2_e*x2 + lag2_new*u2 + lag2_old*u2_old;  u2_old = u2;
    y2  = node2_e*y2 + node2_new*x2 + node2_old*x2_old;
    vlp = h2*x2 + y2;
  end

  // Reads "name value" lines ('#' starts a comment) written by model/routh.py's
  // write_params: the first ten keys are required, the linear ranges default to ideal.
  // A missing file, an unknown, repeated or missing key, or a line that does not parse
  // stops the run.
  task automatic load_params(input string path);
    string names = "wu1 wu2 a1 a2 p1 p2 z1 z2 kq kin vl1 vl2 vlq vlin ";
    real pv[14];
    integer fd, n, k, i, j, seen;
    string line, key, name;
    real val;
    seen = 0;
    pv[10] = 1e30; pv[11] = 1e30; pv[12] = 1e30; pv[13] = 1e30;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "emmtone_filter: no parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      n = 0;
      while (n < line.len() && line[n] != "#") n = n + 1;
      line = line.substr(0, n - 1);
      if ($sscanf(line, "%s", key) != 1) continue;
      if ($sscanf(line, "%s %f %s", key, val, name) != 2)
        $fatal(1, "emmtone_filter: %s: cannot read '%s'", path, line);
      // the key's place in names
      k = -1; n = 0; j = 0;
      for (i = 0; i < names.len(); i = i + 1)
        if (names[i] == " ") begin
          if (names.substr(j, i - 1) == key) k = n;
          n = n + 1; j = i + 1;
        end
      if (k < 0) $fatal(1, "emmtone_filter: %s: unknown key %s", path, key);
      if (seen & (1 << k)) $fatal(1, "emmtone_filter: %s: %s given twice", path, key);
      seen = seen | (1 << k);
      pv[k] = val;
    end
    $fclose(fd);
    if ((seen & 1023) != 1023) $fatal(1, "emmtone_filter: %s: a required key is missing", path);
    wu1 = pv[0]; wu2 = pv[1]; a1 = pv[2]; a2 = pv[3]; p1 = pv[4]; p2 = pv[5];
    z1 = pv[6]; z2 = pv[7]; kq = pv[8]; kin = pv[9];
    vl1 = pv[10]; vl2 = pv[11]; vlq = pv[12]; vlin = pv[13];
    if (!(wu1 > 0 && wu2 > 0 && a1 > 0 && a2 > 0 && p1 > 0 && p2 > 0 && kq >= 0
          && vl1 > 0 && vl2 > 0 && vlq > 0 && vlin > 0))
      $fatal(1, "emmtone_filter: %s: wu, A, p and vl must be positive, kq not negative", path);
    if (z1 == 0.0 || z2 == 0.0) $fatal(1, "emmtone_filter: %s: a lead zero of 0", path);
    coefficients();
  endtask
endmodule
