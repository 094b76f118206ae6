// Vanlume linearity sweep bench
`timescale 1fs / 1fs

module sweep_tb;

`include "bench.svh"

  initial begin : run
    real f, p_in, a, out, current, phase_deg;
    integer k;
    vin = 0.0;
    #(STEP * 0.5e15);
    $display("freq_ghz pin_dbm pout_dbm gain_db phase_deg");
    for (k = 0; k < 3; k = k + 1) begin
      f = 4e9 + 2e9 * k;
      for (p_in = -30.0; p_in <= 6.01; p_in = p_in + 1.0) begin
        a = amplitude_dbm(p_in);
        tone(f, a, out, phase_deg, current);
        $display("%.1f %.1f %.3f %.4f %.3f", f / 1e9, p_in, p_in + 20.0 * $log10(out / a),
                 20.0 * $log10(out / a), phase_deg);
      end
    end
    $finish;
  end

endmodule
