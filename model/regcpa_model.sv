`timescale 1ns / 1ps

package regcpa_params;

  string file_name = "";
  string range_name = "";

  function automatic string file();
    if (file_name == "" && !$value$plusargs("params=%s", file_name))
      $fatal(1, "no parameter file: give +params=FILE");
    return file_name;
  endfunction

  function automatic bit high_range();
    if (range_name == "" && !$value$plusargs("range=%s", range_name)) range_name = "lo";
    if (range_name != "lo" && range_name != "hi") $fatal(1, "+range=%s: give lo or hi", range_name);
    return range_name == "hi";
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

  real rc_ns, rc_tc, vtrip_v, vtrip_dv, vtrip_tc, vtrip_tc2;
  real fall_ns, fall_dv, fall_dv2, fall_tc, fall_dvtc;

  initial begin
    rc_ns     = regcpa_params::get("ring_rc_ns");
    rc_tc     = regcpa_params::get("ring_rc_tc");
    vtrip_v   = regcpa_params::get("ring_vtrip_v");
    vtrip_dv  = regcpa_params::get("ring_vtrip_dv");
    vtrip_tc  = regcpa_params::get("ring_vtrip_tc");
    vtrip_tc2 = regcpa_params::get("ring_vtrip_tc2");
    fall_ns   = regcpa_params::get("ring_fall_ns");
    fall_dv   = regcpa_params::get("ring_fall_dv");
    fall_dv2  = regcpa_params::get("ring_fall_dv2");
    fall_tc   = regcpa_params::get("ring_fall_tc");
    fall_dvtc = regcpa_params::get("ring_fall_dvtc");
  end

  function automatic real rise();
    real dv, dt, trip;
    dv = vddpa - 1.2;
    dt = temp_c - 27;
    trip = vtrip_v + vtrip_dv * dv + vtrip_tc * dt + vtrip_tc2 * dt * dt;
    if (trip <= 0 || trip >= vddpa) $fatal(1, "ring trip point %g V lies outside 0 to vddpa %g V", trip, vddpa);
    return rc_ns * (1 + rc_tc * dt) * $ln(vddpa / (vddpa - trip));
  endfunction

  function automatic real fall();
    real dv, dt;
    dv = vddpa - 1.2;
    dt = temp_c - 27;
    return fall_ns * $exp(fall_dv * dv + fall_dv2 * dv * dv + fall_tc * dt + fall_dvtc * dv * dt);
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
        #(2 * rise() + fall()) if (ring_en) clk = 1'b0;
      end
      clk = 1'b1;
    end
  end

endmodule

// Iref = M (vref - k (vddpa - Vgs,d)) / (Rv + Rth), with vref = vbg / 3 + b Vgs,r moving with supply and temperature
module regcpa_converter (
    input  logic vi_en,
    input  real  vddpa,
    input  real  temp_c,
    output real  iref_ua
);

  real mirror, vref_v, vref_dv, vref_tc, k, r_kohm, r_tc, vgs_v, vgs_dv, vgs_dv2, vgs_tc, vgs_dvtc;

  initial begin
    mirror   = regcpa_params::get("conv_mirror");
    vref_v   = regcpa_params::get("conv_vref_v");
    vref_dv  = regcpa_params::get("conv_vref_dv");
    vref_tc  = regcpa_params::get("conv_vref_tc");
    k        = regcpa_params::get("conv_k");
    r_kohm   = regcpa_params::get("conv_r_kohm");
    r_tc     = regcpa_params::get("conv_r_tc");
    vgs_v    = regcpa_params::get("conv_vgs_v");
    vgs_dv   = regcpa_params::get("conv_vgs_dv");
    vgs_dv2  = regcpa_params::get("conv_vgs_dv2");
    vgs_tc   = regcpa_params::get("conv_vgs_tc");
    vgs_dvtc = regcpa_params::get("conv_vgs_dvtc");
  end

  function automatic real law();
    real dv, dt, vref, vgs;
    dv   = vddpa - 1.2;
    dt   = temp_c - 27;
    vref = vref_v + vref_dv * dv + vref_tc * dt;
    vgs  = vgs_v + vgs_dv * dv + vgs_dv2 * dv * dv + vgs_tc * dt + vgs_dvtc * dv * dt;
    return 1e3 * mirror * (vref - k * (vddpa - vgs)) / (r_kohm * (1 + r_tc * dt));
  endfunction

  always @(vi_en, vddpa, temp_c) iref_ua = vi_en ? law() : 0.0;

endmodule

// each phi1 pulse adds (Iref (t1 + tx) share - Cin Vhold) / Ch, where share falls off as Vhold nears the switch's
// headroom limit vc; t1 is clk's high time less the non-overlap gap, and hold takes off the hold switch's step
module regcpa_integrator (
    input  logic clk,
    input  logic charge_en,
    input  logic int_rst,
    input  logic hold,
    input  real  iref_ua,
    input  real  vddpa,
    input  real  temp_c,
    output real  vhold,
    output real  t1_ns
);

  real ref_vddpa, ref_temp, ch_pf, extra_ns, cin_ff, hold_mv, vc_v, vc_dv, vc_tc, vc_width;
  real gap_ns, gap_dv, gap_tc;
  realtime rose;
  logic charging;

  initial begin
    ref_vddpa = regcpa_params::get("int_ref_vddpa_v");
    ref_temp  = regcpa_params::get("int_ref_temp_c");
    ch_pf     = regcpa_params::get("int_ch_pf");
    extra_ns  = regcpa_params::get("int_extra_ns");
    cin_ff    = regcpa_params::get("int_cin_ff");
    hold_mv   = regcpa_params::get("int_hold_mv");
    vc_v      = regcpa_params::get("int_vc_v");
    vc_dv     = regcpa_params::get("int_vc_dv");
    vc_tc     = regcpa_params::get("int_vc_tc");
    vc_width  = regcpa_params::get("int_vc_width_v");
    gap_ns    = regcpa_params::get("noc_gap_ns");
    gap_dv    = regcpa_params::get("noc_gap_dv");
    gap_tc    = regcpa_params::get("noc_gap_tc");
    vhold     = 0.0;
    t1_ns     = 0.0;
    charging  = 1'b0;
  end

  function automatic real gap();
    return gap_ns * $exp(gap_dv * (vddpa - 1.2) + gap_tc * (temp_c - 27));
  endfunction

  function automatic real step(input real width_ns);
    real limit, share;
    limit = vc_v + vc_dv * (vddpa - ref_vddpa) + vc_tc * (temp_c - ref_temp);
    share = 1 - $exp((vhold - limit) / vc_width < 50 ? (vhold - limit) / vc_width : 50);
    return (iref_ua * 1e-6 * (width_ns + extra_ns) * 1e-9 * share - cin_ff * 1e-15 * vhold) / (ch_pf * 1e-12);
  endfunction

  // charge_en moves on clk's falling edge, so it is sampled as the pulse starts
  always @(posedge clk) begin
    rose = $realtime;
    charging = charge_en && !int_rst && !hold;
  end

  always @(negedge clk)
    if (charging) begin
      t1_ns = $realtime - rose - gap();
      if (t1_ns > 0) vhold = vhold + step(t1_ns);
      charging = 1'b0;
    end

  always @(posedge hold) vhold = vhold - hold_mv * 1e-3;

  // reset level is vss
  always @(int_rst) if (int_rst) vhold = 0.0;

endmodule

// antenna amplitude from the pair's soft threshold, limited by the supply; +range=lo or hi picks the core and network
module regcpa_output (
    input  real vbias,
    input  real vddpa,
    input  real temp_c,
    output real pout_dbm,
    output real drain_eff_pct
);

  real ref_vddpa, ref_temp, vth_v, soft_v, gain, vsat_v, knee;
  real vth_dv, gain_dv, vsat_dv, vth_tc, gain_tc, vsat_tc;
  real eff_k, eff_bias, eff_dv, eff_tc;
  string prefix;

  // only the chosen range's parameters are read
  initial begin
    prefix    = regcpa_params::high_range() ? "out_hi_" : "out_";
    ref_vddpa = regcpa_params::get({prefix, "ref_vddpa_v"});
    ref_temp  = regcpa_params::get({prefix, "ref_temp_c"});
    vth_v     = regcpa_params::get({prefix, "vth_v"});
    soft_v    = regcpa_params::get({prefix, "soft_v"});
    gain      = regcpa_params::get({prefix, "gain"});
    vsat_v    = regcpa_params::get({prefix, "vsat_v"});
    knee      = regcpa_params::get({prefix, "knee"});
    vth_dv    = regcpa_params::get({prefix, "vth_dv"});
    gain_dv   = regcpa_params::get({prefix, "gain_dv"});
    vsat_dv   = regcpa_params::get({prefix, "vsat_dv"});
    vth_tc    = regcpa_params::get({prefix, "vth_tc"});
    gain_tc   = regcpa_params::get({prefix, "gain_tc"});
    vsat_tc   = regcpa_params::get({prefix, "vsat_tc"});
    eff_k     = regcpa_params::get({prefix, "eff_k"});
    eff_bias  = regcpa_params::get({prefix, "eff_bias"});
    eff_dv    = regcpa_params::get({prefix, "eff_dv"});
    eff_tc    = regcpa_params::get({prefix, "eff_tc"});
  end

  function automatic real softplus(input real x);
    return x > 30 ? x : $ln(1 + $exp(x));
  endfunction

  always @(vbias, vddpa, temp_c) begin
    real dv, dt, threshold, drive, limit, amplitude;
    dv = vddpa - ref_vddpa;
    dt = temp_c - ref_temp;
    threshold = vth_v + vth_dv * dv + vth_tc * dt;
    drive = gain * $exp(gain_dv * dv + gain_tc * dt) * soft_v * softplus((vbias - threshold) / soft_v);
    limit = vsat_v * (1 + vsat_dv * dv + vsat_tc * dt);
    amplitude = drive / $pow(1 + $pow(drive / limit, knee), 1 / knee);
    pout_dbm = 10 * $log10(amplitude * amplitude / 100 / 1e-3);
    drain_eff_pct = eff_k * amplitude / vddpa * $exp(eff_bias * (vbias - 0.3) + eff_dv * dv + eff_tc * dt);
  end

endmodule

// one calibration at +vddpa and +temp, or a sweep over +sweep_vddpa and +sweep_temp (first:last:step);
// +vbias freezes the output stage's bias at that value, and +range=hi takes the high range's output stage
module regcpa_model;

  real vddpa, temp_c, iref_ua, iref_charged, vhold, t1_ns, vbias, frozen, pout_dbm, drain_eff_pct;
  logic clk, cal_rst_n, tx_en, ring_en, vi_en, int_rst, charge_en, hold, cal_done;
  bit freeze;
  int pulses;
  realtime last_rise, tring;

  regcpa_ring ring (.ring_en, .vddpa, .temp_c, .clk);

  cal_sequencer sequencer (.clk, .cal_rst_n, .tx_en, .ring_en, .vi_en, .int_rst, .charge_en, .hold, .cal_done);

  regcpa_converter converter (.vi_en, .vddpa, .temp_c, .iref_ua);

  regcpa_integrator integrator (.clk, .charge_en, .int_rst, .hold, .iref_ua, .vddpa, .temp_c, .vhold, .t1_ns);

  regcpa_output stage (.vbias, .vddpa, .temp_c, .pout_dbm, .drain_eff_pct);

  always @(vhold, freeze, frozen) vbias = freeze ? frozen : vhold;

  always @(posedge clk) begin
    if (charge_en) begin
      pulses++;
      iref_charged = iref_ua;
    end
    if (last_rise > 0) tring = $realtime - last_rise;
    last_rise = $realtime;
  end

  task automatic calibrate(input real supply, input real temperature);
    vddpa = supply;
    temp_c = temperature;
    pulses = 0;
    last_rise = 0;

    // standby, then the wake with the reset held, as the operating sequence asks
    tx_en = 1'b0;
    cal_rst_n = 1'b0;
    #100;
    tx_en = 1'b1;
    #1000;
    cal_rst_n = 1'b1;
    fork : wait_done
      wait (cal_done);
      begin
        #100000;
        $fatal(1, "no cal_done within 100 us at %g V, %g C", supply, temperature);
      end
    join_any
    disable wait_done;
    #10;
    if (pulses != 16) $fatal(1, "%0d charge pulses at %g V, %g C", pulses, supply, temperature);
  endtask

  task automatic range(input string name, output bit given, output real first, output real last, output real step);
    string text;
    given = $value$plusargs({name, "=%s"}, text);
    if (given && ($sscanf(text, "%f:%f:%f", first, last, step) != 3 || step <= 0 || last < first))
      $fatal(1, "+%s=%s is not first:last:step", name, text);
  endtask

  initial begin
    real supply_first, supply_last, supply_step, temp_first, temp_last, temp_step;
    int supply_count, temp_count;
    bit sweep_supply, sweep_temp;
    freeze = $value$plusargs("vbias=%f", frozen);
    range("sweep_vddpa", sweep_supply, supply_first, supply_last, supply_step);
    range("sweep_temp", sweep_temp, temp_first, temp_last, temp_step);
    if (sweep_supply != sweep_temp) $fatal(1, "+sweep_vddpa and +sweep_temp go together");
    if (sweep_supply) begin
      supply_count = $rtoi((supply_last - supply_first) / supply_step + 0.5);
      temp_count = $rtoi((temp_last - temp_first) / temp_step + 0.5);
      for (int i = 0; i <= supply_count; i++)
        for (int j = 0; j <= temp_count; j++) begin
          calibrate(supply_first + i * supply_step, temp_first + j * temp_step);
          $display("point %.4f %.2f %.6f %.6f %.4f %.3f", vddpa, temp_c, vhold, pout_dbm, drain_eff_pct, tring);
        end
    end else begin
      if (!$value$plusargs("vddpa=%f", supply_first) || !$value$plusargs("temp=%f", temp_first))
        $fatal(1, "give +vddpa=V and +temp=C, or +sweep_vddpa and +sweep_temp");
      calibrate(supply_first, temp_first);
      $display("model range_hi = %0d", regcpa_params::high_range());
      $display("model vhold_v = %.6f", vhold);
      $display("model vbias_v = %.6f", vbias);
      $display("model iref_ua = %.5f", iref_charged);
      $display("model t1_ns = %.4f", t1_ns);
      $display("model tring_ns = %.4f", tring);
      $display("model charge_pulses = %0d", pulses);
      $display("model pout_dbm = %.4f", pout_dbm);
      $display("model drain_eff_pct = %.3f", drain_eff_pct);
    end
    $finish;
  end

endmodule
