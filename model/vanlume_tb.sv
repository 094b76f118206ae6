// Vanlume model bench
`timescale 1fs / 1fs

module vanlume_tb;

`include "bench.svh"

  localparam real SMALL_DBM = -25.0;
  localparam real LIMIT_DB = 0.5;

  // results, by name
  string names [0:7];
  real values [0:7];
  string units [0:7];
  integer count;

  function automatic real db20(input real x);
    db20 = 20.0 * $log10(x);
  endfunction

  task automatic keep(input string name, input real value, input string unit);
    begin
      names[count] = name;
      values[count] = value;
      units[count] = unit;
      count = count + 1;
      $display("%s = %.6f", name, value);
    end
  endtask

  // advance one step: drive vin, then read the model half a step later
  task automatic step(input real v);
    begin
      vin = v;
      #(STEP * 1e15);
    end
  endtask

  task automatic quiet(input real span);
    integer i;
    begin
      for (i = 0; i < $rtoi(span / STEP); i = i + 1) step(0.0);
    end
  endtask

  // play the pulse bench's pulse, centred at 3 ns, and keep the output's peak
  task automatic gaussian(output real peak);
    integer i;
    real mag;
    begin
      peak = 0.0;
      for (i = 0; i < $rtoi(10e-9 / STEP); i = i + 1) begin
        step(gaussian_pulse(i * STEP - 3e-9));
        mag = vout < 0.0 ? -vout : vout;
        if (mag > peak) peak = mag;
      end
    end
  endtask

  // compare with the reference table: name,value,unit lines, # comments
  task automatic compare(input string path);
    integer fd, i, k, comma1, comma2, failures, found;
    string line, name, unit, text;
    reg [8 * 256 - 1:0] buffer;
    real ref_value, off;
    begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "FATAL: can't open the reference table %s", path);
      failures = 0;
      found = 0;
      // Read into a vector, since Icarus 12's $fgets takes no string.
      while ($fgets(buffer, fd) != 0) begin
        line = string'(buffer);
        if (line.len() >= 2 && line[0] != "#" && line.substr(0, 4) != "name,") begin
          comma1 = -1;
          comma2 = -1;
          for (i = 0; i < line.len(); i = i + 1)
            if (line[i] == ",") begin
              if (comma1 < 0) comma1 = i;
              else if (comma2 < 0) comma2 = i;
            end
          if (comma1 < 1 || comma2 < comma1 + 2) $fatal(1, "FATAL: garbled reference line: %s", line);
          name = line.substr(0, comma1 - 1);
          text = line.substr(comma1 + 1, comma2 - 1);
          unit = line.substr(comma2 + 1, line.len() - 1);
          while (unit.len() > 0 && (unit[unit.len() - 1] == "\n" || unit[unit.len() - 1] == "\r" || unit[unit.len() - 1] == " "))
            unit = unit.substr(0, unit.len() - 2);
          ref_value = text.atoreal();
          k = -1;
          for (i = 0; i < count; i = i + 1) if (names[i] == name) k = i;
          if (k < 0) $fatal(1, "FATAL: the reference table names %s, which this bench does not measure", name);
          if (units[k] != unit) $fatal(1, "FATAL: %s is in %s here and in %s in the table", name, units[k], unit);
          if (unit == "dB" || unit == "dBm") off = values[k] - ref_value;
          else if (ref_value > 0.0 && values[k] > 0.0) off = db20(values[k] / ref_value);
          else $fatal(1, "FATAL: %s must be positive to compare in dB", name);
          found = found + 1;
          if (off > LIMIT_DB || off < -LIMIT_DB) begin
            failures = failures + 1;
            $display("miss %s: %.4f %s against %.4f, %+.3f dB", name, values[k], unit, ref_value, off);
          end else
            $display("pass %s: %.4f %s against %.4f, %+.3f dB", name, values[k], unit, ref_value, off);
        end
      end
      $fclose(fd);
      if (found != count) $fatal(1, "FATAL: the table holds %0d of the bench's %0d outputs", found, count);
      $display("failures = %0d", failures);
    end
  endtask

  initial begin : run
    string reference;
    real out, phase_deg, current, a_small, peak;
    count = 0;
    vin = 0.0;
    #(STEP * 0.5e15);

    $display("model bench: idle");
    quiet(2e-9);
    keep("idd_idle_ma", idd * 1e3, "mA");

    $display("model bench: small-signal gain at 4, 6 and 8 GHz");
    a_small = amplitude_dbm(SMALL_DBM);
    tone(4e9, a_small, out, phase_deg, current);
    keep("gain_4ghz_db", db20(out / a_small), "dB");
    tone(6e9, a_small, out, phase_deg, current);
    keep("gain_6ghz_db", db20(out / a_small), "dB");
    tone(8e9, a_small, out, phase_deg, current);
    keep("gain_8ghz_db", db20(out / a_small), "dB");

    $display("model bench: Gaussian pulse");
    gaussian(peak);
    keep("pulse_peak_v", peak, "V");
    quiet(3e-9);

    $display("model bench: 0 and +3 dBm drive at 6 GHz");
    tone(6e9, amplitude_dbm(0.0), out, phase_deg, current);
    keep("out_0dbm_dbm", 10.0 * $log10(out * out / (2.0 * R0) / 1e-3), "dBm");
    tone(6e9, amplitude_dbm(3.0), out, phase_deg, current);
    keep("out_3dbm_dbm", 10.0 * $log10(out * out / (2.0 * R0) / 1e-3), "dBm");
    keep("idd_3dbm_ma", current * 1e3, "mA");

    if ($value$plusargs("reference=%s", reference)) compare(reference);
    $finish;
  end

endmodule
