`timescale 1ns / 1ps

package regcpa_params;

  string file_name = "";

  function automatic string file();
    if (file_name == "" && !$value$plusargs("params=%s", file_name))
      $fatal(1, "no parameter file: give +params=FILE");
    return file_name;
  endfunction

  // every line must be blank, a comment, or exactly a name and a number
  function automatic real get(input string name);
    string line, key, text, rest;
    int handle, fields, number;
    real value, found_value;
    bit found;
    handle = $fopen(file(), "r");
    if (handle == 0) $fatal(1, "can't open parameter file %s", file());
    found = 0;
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      key = "";
      fields = $sscanf(line, "%s %s %s", key, text, rest);
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields != 2 || $sscanf(text, "%f%s", value, rest) != 1 || value != value)
        $fatal(1, "%s line %0d: not a name and a number: %s", file(), number, line);
      if (key == name) begin
        if (found) $fatal(1, "%s: parameter %s given twice", file(), name);
        found = 1;
        found_value = value;
      end
    end
    $fclose(handle);
    if (!found) $fatal(1, "%s: parameter %s is missing", file(), name);
    return found_value;
  endfunction

endpackage

// three rppd-loaded NMOS stages; clk is high for two rises and one fall
module regcpa_ring (
    input  logic ring_en,
    input  real  vddpa,
    input  real  temp_c,
    output logic clk
);

  real rc_ns, rc_tc, vtrip_v, vtrip_dv, vtrip_tc, fall_ns, fall_dv, fall_tc;

  initial begin
    rc_ns    = regcpa_params::get("ring_rc_ns");
    rc_tc    = regcpa_params::get("ring_rc_tc");
    vtrip_v  = regcpa_params::get("ring_vtrip_v");
    vtrip_dv = regcpa_params::get("ring_vtrip_dv");
    vtrip_tc = regcpa_params::get("ring_vtrip_tc");
    fall_ns  = regcpa_params::get("ring_fall_ns");
    fall_dv  = regcpa_params::get("ring_fall_dv");
    fall_tc  = regcpa_params::get("ring_fall_tc");
  end

  function automatic real rise();
    real trip;
    trip = vtrip_v + vtrip_dv * (vddpa - 1.2) + vtrip_tc * (temp_c - 27);
    if (trip <= 0 || trip >= vddpa) $fatal(1, "ring trip point %g V outside 0 to vddpa %g V", trip, vddpa);
    return rc_ns * (1 + rc_tc * (temp_c - 27)) * $ln(vddpa / (vddpa - trip));
  endfunction

  function automatic real fall();
    return fall_ns * $exp(fall_dv * (vddpa - 1.2) + fall_tc * (temp_c - 27));
  endfunction

  function automatic real high_ns();
    return 2 * rise() + fall();
  endfunction

  function automatic real period_ns();
    return 3 * (rise() + fall());
  endfunction

  // stopped, every node charges to vddpa and the buffered output rests high
  initial begin
    clk = 1'b1;
    #0;
    forever begin
      wait (ring_en);
      #(fall()) clk = 1'b0;
      while (ring_en) begin
        #(rise() + 2 * fall()) clk = 1'b1;
        if (!ring_en) break;
        #(high_ns()) if (ring_en) clk = 1'b0;
      end
      clk = 1'b1;
    end
  end

endmodule
