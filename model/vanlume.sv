// Vanlume real-number model
`timescale 1fs / 1fs

// The defaults are the fit at typ to the extracted core (make model_typ). A chip simulation
// at another corner takes that corner's fit.svh from the model command bench's run folder.
module vanlume #(
  // time step, s
  parameter real STEP = 1e-12,

  // band-pass gain: G times five biquads, H_k = (B2 u^2 + B1 u + B0) / (u^2 + u / Q + 1), u = s / (2 pi F)
  parameter real G = 3.000831913e-02,
  parameter real S1_F = 1.325476432e+09,
  parameter real S1_Q = 7.758809647e-01,
  parameter real S1_B2 = 1.0,
  parameter real S1_B1 = 2.471956711e-01,
  parameter real S1_B0 = -7.362641772e-01,
  parameter real S2_F = 3.394150598e+09,
  parameter real S2_Q = 1.694515640e+00,
  parameter real S2_B2 = 1.0,
  parameter real S2_B1 = -7.895863971e+00,
  parameter real S2_B0 = 1.851127830e+01,
  parameter real S3_F = 6.906826313e+09,
  parameter real S3_Q = 1.336097290e+00,
  parameter real S3_B2 = 1.0,
  parameter real S3_B1 = -2.180885865e+00,
  parameter real S3_B0 = 8.704758459e+00,
  parameter real S4_F = 1.173817841e+10,
  parameter real S4_Q = 3.019035319e+00,
  parameter real S4_B2 = 0.0,
  parameter real S4_B1 = 1.0,
  parameter real S4_B0 = -4.650088415e+00,
  parameter real S5_F = 1.217342696e+10,
  parameter real S5_Q = 9.013837563e-01,
  parameter real S5_B2 = 1.0,
  parameter real S5_B1 = -8.046860108e-02,
  parameter real S5_B0 = 3.002011519e-03,

  // Rapp compression of the output voltage: y = x / (1 + |x / VSAT|^(2P))^(1 / 2P)
  parameter real VSAT = 0.5256,
  parameter real P = 1.77,

  // supply current: IDLE + K_POUT * (output power, averaged over TAU)
  parameter real IDLE = 17.03e-3,
  parameter real K_POUT = 1.150,
  parameter real TAU = 0.5e-9,
  parameter real RLOAD = 50.0
) (
  input  real vin,    // available voltage of the 50 ohm source, V
  output real vout,   // voltage on the 50 ohm load, V
  output real idd     // supply current, A
);

  localparam integer N = 5;
  localparam real PI = 3.14159265358979;

  real n0 [1:N], n1 [1:N], n2 [1:N], d1 [1:N], d2 [1:N];
  real z1 [1:N], z2 [1:N];
  real x, y, linear, magnitude, power;
  integer k;

  // bilinear transform of one section, prewarped at its own pole frequency
  task automatic section(input integer i, input real f, input real q, input real b2, input real b1, input real b0);
    real c, a0;
    begin
      c = 1.0 / $tan(PI * f * STEP);
      a0 = c * c + c / q + 1.0;
      n0[i] = (b2 * c * c + b1 * c + b0) / a0;
      n1[i] = (2.0 * b0 - 2.0 * b2 * c * c) / a0;
      n2[i] = (b2 * c * c - b1 * c + b0) / a0;
      d1[i] = (2.0 - 2.0 * c * c) / a0;
      d2[i] = (c * c - c / q + 1.0) / a0;
      z1[i] = 0.0;
      z2[i] = 0.0;
    end
  endtask

  initial begin
    section(1, S1_F, S1_Q, S1_B2, S1_B1, S1_B0);
    section(2, S2_F, S2_Q, S2_B2, S2_B1, S2_B0);
    section(3, S3_F, S3_Q, S3_B2, S3_B1, S3_B0);
    section(4, S4_F, S4_Q, S4_B2, S4_B1, S4_B0);
    section(5, S5_F, S5_Q, S5_B2, S5_B1, S5_B0);
    power = 0.0;
    vout = 0.0;
    idd = IDLE;
  end

  always begin
    #(STEP * 1e15);

    // band-pass gain, transposed direct form II
    x = G * vin;
    for (k = 1; k <= N; k = k + 1) begin
      y = n0[k] * x + z1[k];
      z1[k] = n1[k] * x - d1[k] * y + z2[k];
      z2[k] = n2[k] * x - d2[k] * y;
      x = y;
    end
    linear = x;

    // compression, sample by sample
    magnitude = linear < 0.0 ? -linear : linear;
    vout = linear / $pow(1.0 + $pow(magnitude / VSAT, 2.0 * P), 1.0 / (2.0 * P));

    // supply current
    power = power + (vout * vout / RLOAD - power) * STEP / TAU;
    idd = IDLE + K_POUT * power;
  end

endmodule
