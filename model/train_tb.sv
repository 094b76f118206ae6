// Vanlume pulse train bench
`timescale 1fs / 1fs

module train_tb;

`include "bench.svh"

  localparam integer DECIMATE = 10;

  // write the output every DECIMATE steps while a train of the pulse bench's pulses plays
  initial begin : run
    real prf, span, t, phase_t;
    integer fd, i, steps;
    string path;
    if (!$value$plusargs("prf=%f", prf)) $fatal(1, "FATAL: give +prf=HZ");
    if (!$value$plusargs("span=%f", span)) $fatal(1, "FATAL: give +span=SECONDS");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "FATAL: give +out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "FATAL: can't write %s", path);
    $display("train bench: %.3g Hz for %.3g s into %s", prf, span, path);
    vin = 0.0;
    #(STEP * 0.5e15);
    steps = $rtoi(span / STEP + 0.5);
    for (i = 0; i < steps; i = i + 1) begin
      t = i * STEP;
      phase_t = t - $floor(t * prf) / prf - 3e-9;
      vin = gaussian_pulse(phase_t);
      #(STEP * 1e15);
      if (i % DECIMATE == 0) $fdisplay(fd, "%.6e %.9e", t, vout);
    end
    $fclose(fd);
    $display("train bench: %0d samples written", steps / DECIMATE);
    $finish;
  end

endmodule
