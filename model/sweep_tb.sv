// Vanlume linearity sweep bench
`timescale 1fs / 1fs

module sweep_tb;

  localparam real STEP = 1e-12;
  localparam real PI = 3.14159265358979;
  localparam real R0 = 50.0;

  real vin, vout, idd;

  vanlume #(
`include "fit.svh"
  ) dut (.vin(vin), .vout(vout), .idd(idd));

  // settle each tone for 3 ns, then take the fundamental over 5 ns against the input's phase
  task automatic tone(input real f, input real a, output real gain_db, output real phase_deg);
    integer i, settle, span;
    real re, im, phase;
    begin
      settle = $rtoi(3e-9 / STEP);
      span = $rtoi(5e-9 / STEP + 0.5);
      re = 0.0;
      im = 0.0;
      for (i = 0; i < settle + span; i = i + 1) begin
        phase = 2.0 * PI * f * (i + 1) * STEP;
        vin = a * $cos(phase);
        #(STEP * 1e15);
        if (i >= settle) begin
          re = re + vout * $cos(phase);
          im = im - vout * $sin(phase);
        end
      end
      re = 2.0 * re / span;
      im = 2.0 * im / span;
      gain_db = 20.0 * $log10($sqrt(re * re + im * im) / a);
      phase_deg = $atan2(im, re) * 180.0 / PI;
      vin = 0.0;
      for (i = 0; i < $rtoi(3e-9 / STEP); i = i + 1) #(STEP * 1e15);
    end
  endtask

  initial begin : run
    real f, p_in, a, gain_db, phase_deg;
    integer k;
    vin = 0.0;
    #(STEP * 0.5e15);
    $display("freq_ghz pin_dbm pout_dbm gain_db phase_deg");
    for (k = 0; k < 3; k = k + 1) begin
      f = 4e9 + 2e9 * k;
      for (p_in = -30.0; p_in <= 6.01; p_in = p_in + 1.0) begin
        a = $sqrt(2.0 * R0 * 1e-3 * $pow(10.0, p_in / 10.0));
        tone(f, a, gain_db, phase_deg);
        $display("%.1f %.1f %.3f %.4f %.3f", f / 1e9, p_in, p_in + gain_db, gain_db, phase_deg);
      end
    end
    $finish;
  end

endmodule
