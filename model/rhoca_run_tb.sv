`timescale 1ps/1fs

module rhoca_run_tb;

  localparam real NS = 1000.0;
  localparam integer HISTORY = 200000;
  localparam integer STRETCHES = 100;
  localparam integer TUNE_POINTS = 91;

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

  // amplitude after pd falls, one entry a model step
  real history_time [0:HISTORY - 1];
  real history_amplitude [0:HISTORY - 1];
  integer history_count = 0;
  logic recording = 1'b0;

  always @(dut.amplitude) if (recording) begin
    if (history_count >= HISTORY) $fatal(1, "rhoca_run_tb: amplitude history is full");
    history_time[history_count] = $realtime;
    history_amplitude[history_count] = dut.amplitude;
    history_count = history_count + 1;
  end

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function automatic logic number_text(input string text);
    integer i;
    number_text = text.len() > 0;
    for (i = 0; i < text.len(); i = i + 1)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "e" || text[i] == "E"
            || text[i] == "+" || text[i] == "-"))
        number_text = 1'b0;
  endfunction

  task automatic plusarg_real(input string name, input real low, input real high, inout real value);
    string text;
    integer count;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    count = $sscanf(text, "%f", value);
    if (!number_text(text) || count != 1 || !(value >= low && value <= high))
      $fatal(1, "rhoca_run_tb: +%s=%s is not a value from %g to %g", name, text, low, high);
  endtask

  task automatic plusarg_band(inout logic [2:0] code);
    string text;
    integer value;
    if (!$value$plusargs("band=%s", text)) return;
    if (text.len() != 1 || text[0] < "0" || text[0] > "7")
      $fatal(1, "rhoca_run_tb: +band=%s is not a code from 0 to 7", text);
    value = text[0] - "0";
    code = value;
  endtask

  // settled class c: amplitude within 0.1 mV and frequency within 10 kHz over a 10 ns stretch
  task automatic settle();
    real amplitude, frequency;
    integer stretch;
    for (stretch = 0; stretch < STRETCHES; stretch = stretch + 1) begin
      amplitude = dut.amplitude;
      frequency = dut.frequency;
      #(10.0 * NS);
      if (dut.done === 1'b1 && dut.amplitude >= dut.P_A_BUF && magnitude(dut.amplitude - amplitude) < 1e-4
          && magnitude(dut.frequency - frequency) < 1e4)
        return;
    end
    $fatal(1, "rhoca_run_tb: no settled class-c state within %0d ns at vdd %.3f V, vtune %.3f V",
           STRETCHES * 10, vdd, vtune);
  endtask

  task automatic measure(input integer periods, output real f);
    real t_first;
    if (!(dut.amplitude >= dut.P_A_BUF)) $fatal(1, "rhoca_run_tb: outputs are not toggling");
    @(posedge outp);
    t_first = $realtime;
    repeat (periods) @(posedge outp);
    f = periods / (($realtime - t_first) * 1e-12);
    if (!(f > 0.0)) $fatal(1, "rhoca_run_tb: no frequency from the edges");
  endtask

  // pd falling until the amplitude stays within 10 % of its settled value
  task automatic wake(output real t_wake);
    real t_fall, final_amplitude;
    integer index, last_outside;
    history_count = 0;
    recording = 1'b1;
    t_fall = $realtime;
    pd = 1'b0;
    settle();
    recording = 1'b0;
    final_amplitude = dut.amplitude;
    last_outside = -1;
    for (index = 0; index < history_count; index = index + 1)
      if (magnitude(history_amplitude[index] - final_amplitude) > 0.1 * final_amplitude) last_outside = index;
    if (last_outside == history_count - 1)
      $fatal(1, "rhoca_run_tb: the amplitude never stays within 10 %% of %.4f V", final_amplitude);
    t_wake = last_outside < 0 ? 0.0 : (history_time[last_outside + 1] - t_fall) / NS;
  endtask

  initial begin : run
    string mode;
    real t_wake, f, slope, slope_max, slope_mid;
    real f_tune [0:TUNE_POINTS - 1];
    real widths [0:7];
    integer i;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "rhoca_run_tb: +mode=point, tune or pdwidth is missing");
    vdd = dut.P_VDD;
    band = dut.P_BAND_NOMINAL;
    plusarg_real("vdd", 0.5, 2.5, vdd);
    plusarg_real("vtune", 0.0, 1.8, vtune);
    plusarg_band(band);
    $display("vdd_v = %.4f", vdd);
    $display("band = %0d", band);

    #(20.0 * NS);

    if (mode == "point") begin
      $display("vtune_v = %.4f", vtune);
      wake(t_wake);
      measure(200, f);
      if (f != f || dut.frequency_small_signal != dut.frequency_small_signal || dut.amplitude != dut.amplitude)
        $fatal(1, "rhoca_run_tb: NaN figure");
      $display("f_model_ghz = %.6f", f / 1e9);
      $display("f_small_signal_ghz = %.6f", dut.frequency_small_signal / 1e9);
      $display("amp_model_v = %.5f", dut.amplitude);
      $display("t_wake_ns = %.3f", t_wake);

    end else if (mode == "tune") begin
      vtune = 0.0;
      wake(t_wake);
      $display("vtune_v f_ghz amp_v");
      for (i = 0; i < TUNE_POINTS; i = i + 1) begin
        vtune = 0.02 * i;
        settle();
        measure(100, f);
        f_tune[i] = f;
        $display("%.2f %.6f %.5f", vtune, f / 1e9, dut.amplitude);
      end
      slope_max = (f_tune[1] - f_tune[0]) / 0.02;
      for (i = 1; i < TUNE_POINTS - 1; i = i + 1) begin
        slope = (f_tune[i + 1] - f_tune[i]) / 0.02;
        if (slope > slope_max) slope_max = slope;
      end
      slope_mid = (f_tune[46] - f_tune[44]) / 0.04;
      $display("kvco_mhz_per_v = %.3f", slope_max / 1e6);
      $display("kvco_mid_mhz_per_v = %.3f", slope_mid / 1e6);

    end else if (mode == "pdwidth") begin
      $display("vtune_v = %.4f", vtune);
      widths = '{1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0};
      wake(t_wake);
      $display("width_ns t_wake_ns");
      for (i = 0; i < 8; i = i + 1) begin
        pd = 1'b1;
        #(widths[i] * NS);
        wake(t_wake);
        $display("%.0f %.3f", widths[i], t_wake);
      end

    end else begin
      $fatal(1, "rhoca_run_tb: +mode=%s is not point, tune or pdwidth", mode);
    end
    $finish(0);
  end

  // every mode ends long before this, so reaching it means a step hung
  initial begin
    #(200000.0 * NS);
    $fatal(1, "rhoca_run_tb: time limit");
  end

endmodule
