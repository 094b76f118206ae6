// Vanlume model bench parts

  localparam real STEP = 1e-12;
  localparam real PI = 3.14159265358979;
  localparam real R0 = 50.0;

  real vin, vout, idd;

  vanlume #(
`include "fit.svh"
  ) dut (.vin(vin), .vout(vout), .idd(idd));

  function automatic real amplitude_dbm(input real dbm);
    amplitude_dbm = $sqrt(2.0 * R0 * 1e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  // the pulse bench's Gaussian pulse as available voltage, t from its centre
  function automatic real gaussian_pulse(input real t);
    gaussian_pulse = 0.5 * 0.06325 * $exp(-0.5 * (t / 0.2e-9) * (t / 0.2e-9)) * $cos(2.0 * PI * 6e9 * t);
  endfunction

  // settle a tone for 3 ns, take its fundamental and mean supply current over 5 ns, rest 3 ns
  // The phase is the fundamental's against the drive's cosine, over whole cycles at 4, 6 and 8 GHz.
  task automatic tone(input real f, input real a, output real amplitude, output real phase_deg,
                      output real current);
    integer i, settle, span;
    real phase, re, im;
    begin
      settle = $rtoi(3e-9 / STEP);
      span = $rtoi(5e-9 / STEP + 0.5);
      re = 0.0;
      im = 0.0;
      current = 0.0;
      for (i = 0; i < settle + span; i = i + 1) begin
        phase = 2.0 * PI * f * (i + 1) * STEP;
        vin = a * $cos(phase);
        #(STEP * 1e15);
        if (i >= settle) begin
          re = re + vout * $cos(phase);
          im = im - vout * $sin(phase);
          current = current + idd;
        end
      end
      amplitude = 2.0 * $sqrt(re * re + im * im) / span;
      phase_deg = $atan2(im, re) * 180.0 / PI;
      current = current / span;
      vin = 0.0;
      for (i = 0; i < settle; i = i + 1) #(STEP * 1e15);
    end
  endtask
