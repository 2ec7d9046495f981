`timescale 1ps/1fs

module rhoca_tb;

  localparam real NS = 1000.0;
  localparam real PI = 3.14159265358979;
  localparam real TIME_LIMIT = 10000.0 * NS;
  localparam integer PERIODS = 100;
  // one band step of the 5.3 um bank unit, about 1.3 % of frequency
  localparam real BAND_STEP = 0.013;

  real vdd = 1.8;
  real vss = 0.0;
  real vtune = 0.9;
  real vref = 0.55;
  real vvar = 1.3;
  real ibias = 110e-6;
  logic [2:0] band = 3'd0;
  logic pd = 1'b1;
  wire outp, outn;

  rhoca dut (
    .vdd(vdd), .vss(vss), .vtune(vtune), .vref(vref), .vvar(vvar), .ibias(ibias),
    .band(band), .pd(pd), .outp(outp), .outn(outn)
  );

  integer failures = 0;
  logic armed = 1'b0;

  // edge and sequence records, times in ps
  real t_mark = 0.0;
  real t_first_edge = -1.0;
  real t_last_edge = -1.0;
  real t_done_rise = -1.0;
  real t_restart = -1.0;
  real t_edge_before_restart = -1.0;
  real t_done_after_restart = -1.0;
  integer edges = 0;

  always @(outp) if (armed) begin
    edges = edges + 1;
    t_last_edge = $realtime;
    if (t_first_edge < 0.0 && $realtime >= t_mark) t_first_edge = $realtime;
  end

  always @(posedge dut.done) begin
    t_done_rise = $realtime;
    if (t_restart >= 0.0 && t_done_after_restart < 0.0) t_done_after_restart = $realtime;
  end

  always @(dut.restart_count) if (armed && t_restart < 0.0) begin
    t_restart = $realtime;
    t_edge_before_restart = t_last_edge;
  end

  task automatic check(input logic ok, input string name, input string detail);
    if (ok) $display("ok    %s: %s", name, detail);
    else begin
      $display("FAIL  %s: %s", name, detail);
      failures = failures + 1;
    end
  endtask

  function automatic logic close(input real value, input real target, input real tolerance);
    close = value >= target - tolerance && value <= target + tolerance;
  endfunction

  // sampled monitors
  integer samples = 0;
  integer unknown_samples = 0;
  integer power_down_slips = 0;
  integer equal_outputs = 0;
  real t_first_unknown = -1.0;

  always @(outp or outn) if (armed && ($isunknown(outp) || $isunknown(outn))) begin
    if (t_first_unknown < 0.0) t_first_unknown = $realtime;
    unknown_samples = unknown_samples + 1;
  end

  always #50 if (armed) begin
    samples = samples + 1;
    if ($isunknown(outp) || $isunknown(outn) || $isunknown(dut.done) || dut.amplitude != dut.amplitude
        || dut.frequency != dut.frequency || dut.frequency_small_signal != dut.frequency_small_signal
        || dut.supply_current != dut.supply_current) begin
      if (t_first_unknown < 0.0) t_first_unknown = $realtime;
      unknown_samples = unknown_samples + 1;
    end
    if (pd === 1'b1 && (outp !== 1'b0 || outn !== 1'b1)) power_down_slips = power_down_slips + 1;
    if (outp === outn) equal_outputs = equal_outputs + 1;
  end

  initial begin
    #(TIME_LIMIT);
    $display("FAIL  time limit: the sequence did not finish in %.0f ns", TIME_LIMIT / NS);
    $display("FAIL %0d", failures + 1);
    $fatal(1, "rhoca_tb: time limit");
  end

  // frequency from outp rising edges
  task automatic measure(input integer periods, output real f);
    real t_first;
    @(posedge outp);
    t_first = $realtime;
    repeat (periods) @(posedge outp);
    f = periods / (($realtime - t_first) * 1e-12);
  endtask

  task automatic wake_up(input string name);
    real t_fall, a_150, a_final, f_edges;

    t_mark = $realtime;
    t_first_edge = -1.0;
    t_done_rise = -1.0;
    t_fall = $realtime;
    pd = 1'b0;

    #(10.0 * NS);
    check(close(dut.supply_current, dut.P_I_START, 1e-6 * dut.P_I_START), {name, " start-up current"},
          $sformatf("%.3f mA", dut.supply_current * 1e3));

    #(140.0 * NS);
    a_150 = dut.amplitude;
    check(close(t_done_rise - t_fall, dut.P_T_HANDOVER * 1e12, 1.0), {name, " hand-over"},
          $sformatf("done rises %.4f ns after pd falls", (t_done_rise - t_fall) / NS));
    check(t_first_edge >= 0.0 && t_first_edge - t_fall < 150.0 * NS, {name, " first edge"},
          $sformatf("%.3f ns after pd falls", (t_first_edge - t_fall) / NS));

    #(250.0 * NS);
    a_final = dut.amplitude;
    check(a_final > 0.0 && close(a_150, a_final, 0.1 * a_final), {name, " amplitude at 150 ns"},
          $sformatf("%.4f V against %.4f V final", a_150, a_final));
    check(dut.done === 1'b1 && close(dut.supply_current, dut.P_I_RUN, 1e-6 * dut.P_I_RUN),
          {name, " class-c current"}, $sformatf("%.3f mA", dut.supply_current * 1e3));

    measure(PERIODS, f_edges);
    check(close(f_edges, dut.frequency, 1e-4 * dut.frequency), {name, " frequency from edges"},
          $sformatf("%.6f GHz against the model's %.6f GHz", f_edges / 1e9, dut.frequency / 1e9));
  endtask

  initial begin : sequence_run
    real f_before, f_now, f_expected, f_after, w, c_before, c_after, supply_before;
    real a_before, a_pulse, a_150, a_final, t_short, step;
    real f_band [0:7];
    integer restarts, edges_before, code;
    logic found;

    band = dut.P_BAND_NOMINAL;

    // power-down reset
    #(1.0 * NS);
    armed = 1'b1;
    #(20.0 * NS);
    check(outp === 1'b0 && outn === 1'b1, "power-down outputs", $sformatf("outp %b, outn %b", outp, outn));
    check(close(dut.supply_current, dut.P_I_PD, 1e-6 * dut.P_I_PD), "power-down current",
          $sformatf("%.4f nA", dut.supply_current * 1e9));
    check(dut.done === 1'b0 && edges == 0, "power-down quiet", $sformatf("done %b, %0d edges", dut.done, edges));

    wake_up("wake-up");

    // short power-down
    a_before = dut.amplitude;
    pd = 1'b1;
    #1;
    check(outp === 1'b0 && outn === 1'b1, "pulse outputs", $sformatf("outp %b, outn %b at once", outp, outn));
    #(2.0 * NS - 1);
    a_pulse = dut.amplitude;
    check(a_pulse > 0.01 * a_before && a_pulse < 0.9 * a_before, "pulse envelope decay",
          $sformatf("%.4f V 2 ns into the pulse, from %.4f V", a_pulse, a_before));
    #(18.0 * NS);
    check(close(dut.supply_current, dut.P_I_PD, 1e-6 * dut.P_I_PD) && dut.done === 1'b0, "pulse current",
          $sformatf("%.4f nA, done %b", dut.supply_current * 1e9, dut.done));

    wake_up("second wake-up");

    // supply step inside the range
    restarts = dut.restart_count;
    measure(PERIODS, f_before);
    f_before = dut.frequency;
    supply_before = vdd;
    vdd = 1.62;
    #(0.5 * NS);
    f_now = dut.frequency;
    w = 2.0 * PI * f_before;
    c_before = 2.0 / (dut.P_L * (w * w + (dut.P_R / dut.P_L) * (dut.P_R / dut.P_L)));
    c_after = c_before + dut.P_DC_DVDD * (vdd - supply_before);
    f_expected = $sqrt(2.0 / (dut.P_L * c_after) - (dut.P_R / dut.P_L) * (dut.P_R / dut.P_L)) / (2.0 * PI);
    check(close(f_now, f_expected, 0.2 * (f_expected > f_before ? f_expected - f_before : f_before - f_expected) + 0.2e6),
          "supply step at once", $sformatf("%.4f MHz change 0.5 ns after 1.8 to 1.62 V, %.4f MHz expected",
          (f_now - f_before) / 1e6, (f_expected - f_before) / 1e6));
    edges_before = edges;
    #(300.0 * NS);
    measure(PERIODS, f_after);
    check(dut.restart_count == restarts && dut.done === 1'b1 && edges - edges_before > 1000, "supply step in class c",
          $sformatf("%0d restarts, done %b, %0d edges in 300 ns", dut.restart_count - restarts, dut.done, edges - edges_before));
    check(close(f_after, dut.frequency, 1e-4 * dut.frequency), "supply step frequency from edges",
          $sformatf("%.6f GHz against the model's %.6f GHz", f_after / 1e9, dut.frequency / 1e9));
    vdd = 1.8;
    #(300.0 * NS);

    // tune step
    f_before = dut.frequency;
    vtune = 1.2;
    #(0.5 * NS);
    f_now = dut.frequency;
    check(f_now > 1.001 * f_before, "tune step at once",
          $sformatf("%.3f MHz change 0.5 ns after 0.9 to 1.2 V", (f_now - f_before) / 1e6));
    #(300.0 * NS);
    measure(PERIODS, f_after);
    check(f_after > 1.001 * f_before && close(f_after, dut.frequency, 1e-4 * dut.frequency), "tune step frequency from edges",
          $sformatf("%.6f GHz at 1.2 V against %.6f GHz at 0.9 V", f_after / 1e9, f_before / 1e9));
    vtune = 0.9;
    #(300.0 * NS);

    // band step at once, from the nominal code to the next
    f_before = dut.frequency;
    code = dut.P_BAND_NOMINAL < 7 ? dut.P_BAND_NOMINAL + 1 : dut.P_BAND_NOMINAL - 1;
    band = code;
    #(0.5 * NS);
    f_now = dut.frequency;
    w = 2.0 * PI * f_before;
    c_before = 2.0 / (dut.P_L * (w * w + (dut.P_R / dut.P_L) * (dut.P_R / dut.P_L)));
    c_after = c_before + dut.p_c_band(code) - dut.p_c_band(dut.P_BAND_NOMINAL);
    f_expected = $sqrt(2.0 / (dut.P_L * c_after) - (dut.P_R / dut.P_L) * (dut.P_R / dut.P_L)) / (2.0 * PI);
    check(close(f_now, f_expected, 0.05 * (f_expected > f_before ? f_expected - f_before : f_before - f_expected)),
          "band step at once", $sformatf("%.3f MHz change 0.5 ns after code %0d to %0d, %.3f MHz expected",
          (f_now - f_before) / 1e6, dut.P_BAND_NOMINAL, code, (f_expected - f_before) / 1e6));

    // every band code in class c, settled
    restarts = dut.restart_count;
    for (code = 0; code < 8; code = code + 1) begin
      band = code;
      #(300.0 * NS);
      measure(PERIODS, f_band[code]);
      check(close(f_band[code], dut.frequency, 1e-4 * dut.frequency), $sformatf("band %0d frequency from edges", code),
            $sformatf("%.6f GHz against the model's %.6f GHz", f_band[code] / 1e9, dut.frequency / 1e9));
      if (code > 0) begin
        step = 1.0 - f_band[code] / f_band[code - 1];
        check(step > 0.5 * BAND_STEP && step < 1.5 * BAND_STEP, $sformatf("band step %0d to %0d", code - 1, code),
              $sformatf("%.3f %% lower, %.1f %% expected", step * 100.0, BAND_STEP * 100.0));
      end
    end
    step = 1.0 - f_band[7] / f_band[0];
    check(step > 5.0 * BAND_STEP && step < 9.0 * BAND_STEP, "band span",
          $sformatf("code 7 %.3f %% below code 0", step * 100.0));
    check(dut.restart_count == restarts && dut.done === 1'b1, "band steps in class c",
          $sformatf("%0d restarts, done %b", dut.restart_count - restarts, dut.done));

    // an unknown bit is taken as low, and the outputs stay known
    band = 3'b1x0;
    #(300.0 * NS);
    measure(PERIODS, f_after);
    check(close(f_after, f_band[4], 1e-4 * f_band[4]), "band with an unknown bit",
          $sformatf("%.6f GHz at 1x0 against %.6f GHz at code 4", f_after / 1e9, f_band[4] / 1e9));
    band = dut.P_BAND_NOMINAL;
    #(300.0 * NS);

    // drains shorted for 15 ns outside the macro, as in the transistor restart bench;
    // class c has no small-signal gain, so only the restart detector brings the swing back
    restarts = dut.restart_count;
    t_restart = -1.0;
    t_done_after_restart = -1.0;
    t_short = $realtime;
    force dut.amplitude = 0.0;
    #(15.0 * NS);
    release dut.amplitude;
    #(300.0 * NS);
    check(t_restart >= 0.0 && t_edge_before_restart > t_short - 1.0 * NS
          && close(t_restart - t_edge_before_restart, dut.P_T_DETECT * 1e12, 1.0), "short restart",
          $sformatf("%0d restarts, the first %.4f ns after the last edge", dut.restart_count - restarts,
          (t_restart - t_edge_before_restart) / NS));
    check(t_done_after_restart >= 0.0 && close(t_done_after_restart - t_restart, dut.P_T_HANDOVER * 1e12, 1.0),
          "short hand-over after the restart",
          $sformatf("done rises %.4f ns after the restart", (t_done_after_restart - t_restart) / NS));

    restarts = dut.restart_count;
    a_150 = dut.amplitude;
    #(450.0 * NS);
    a_final = dut.amplitude;
    check(dut.done === 1'b1 && a_final > 0.0 && close(a_150, a_final, 0.1 * a_final), "short recovery",
          $sformatf("%.4f V 300 ns after the short, %.4f V final", a_150, a_final));
    check(dut.restart_count == restarts, "no restart in class c",
          $sformatf("%0d restarts in the 450 ns after recovery", dut.restart_count - restarts));

    // monitors
    if (unknown_samples == 0) check(1'b1, "no unknown output or NaN", $sformatf("none in %0d samples", samples));
    else check(1'b0, "no unknown output or NaN",
               $sformatf("%0d of %0d samples, the first at %.3f ns", unknown_samples, samples, t_first_unknown / NS));
    check(power_down_slips == 0, "power-down outputs held", $sformatf("%0d slipped samples", power_down_slips));
    check(equal_outputs == 0, "outputs complementary", $sformatf("%0d equal samples", equal_outputs));

    if (failures == 0) begin
      $display("PASS");
      $finish(0);
    end
    $display("FAIL %0d", failures);
    $fatal(1, "rhoca_tb: %0d failed checks", failures);
  end

endmodule
