// tb_emmtone_filter: drives the model and writes its waveform, for model/emmtone_model.py.
//   +params=FILE  the parameter file (model/routh.py write_params)
//   +out=FILE     columns: t (s), vin, vbp, vlp (V), one row every +every steps
//   +mode=pulse   a Gaussian pulse, +amp (V peak) at 10 ns, sigma 1 ns: the response gives H(f)
//   +mode=tones   +amp (V peak) at each of +f1 and +f2 (Hz), from t = 0
//   +tstop=S      length of the run, s
`timescale 1ps/1fs
module tb_emmtone_filter;
  localparam real T = 5e-12;            // model step, s (p T = 0.13 at 4 GHz)
  logic clk = 0;
  real vin = 0.0, vbp, vlp;
  emmtone_filter #(.T(T)) dut (.clk(clk), .vin(vin), .vbp(vbp), .vlp(vlp));

  string params, out, mode;
  real amp, f1, f2, tstop, t, pi;
  integer every, fd, n, nstep;
  initial begin
    pi = 3.141592653589793;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb: no +params=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb: no +out=FILE");
    if (!$value$plusargs("mode=%s", mode)) mode = "pulse";
    if (!$value$plusargs("amp=%f", amp)) amp = 1e-3;
    if (!$value$plusargs("f1=%f", f1)) f1 = 9.8e6;
    if (!$value$plusargs("f2=%f", f2)) f2 = 10.2e6;
    if (!$value$plusargs("tstop=%f", tstop)) tstop = 4e-6;
    if (!$value$plusargs("every=%d", every)) every = 100;
    if (mode != "pulse" && mode != "tones") $fatal(1, "tb: unknown +mode=%s", mode);
    dut.load_params(params);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb: cannot write %s", out);
    nstep = $rtoi(tstop/T);
    for (n = 0; n <= nstep; n = n + 1) begin
      t = n*T;
      if (mode == "pulse") vin = amp*$exp(-0.5*((t - 10e-9)/1e-9)**2);
      else vin = amp*($sin(2*pi*f1*t) + $sin(2*pi*f2*t));
      #1 clk = 1;                       // the model steps to t with vin(t)
      #1 clk = 0;
      if (n % every == 0) $fdisplay(fd, "%.6e %.12e %.12e %.12e", t, vin, vbp, vlp);
    end
    $fclose(fd);
    $finish;
  end
endmodule
