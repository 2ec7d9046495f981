`timescale 1ps/1fs

module rhoca (
  input real vdd,
  input real vss,
  input real vtune,
  input real vref,
  input real vvar,
  input real ibias,
  input logic [2:0] band,
  input logic pd,
  output logic outp,
  output logic outn
);

`include "rhoca_params.svh"

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam integer POWER_DOWN = 0;
  localparam integer START_UP = 1;
  localparam integer CLASS_C = 2;

  // state seen by testbenches
  real amplitude = 0.0;
  real frequency = 0.0;
  real frequency_small_signal = 0.0;
  real supply_current = P_I_PD;
  logic done = 1'b0;
  integer restart_count = 0;
  integer mode = POWER_DOWN;

  // times in s
  real t_envelope = 0.0;
  real t_sequence = 0.0;
  real t_enable = 0.0;
  real t_done = 0.0;
  real t_last_edge = 0.0;
  real t_tick = 0.0;
  integer sequence_count = 0;
  logic level = 1'b0;
  logic warned_vdd = 1'b0;
  logic warned_vref = 1'b0;
  logic warned_vvar = 1'b0;
  logic warned_ibias = 1'b0;
  logic warned_band = 1'b0;

  function automatic real now_s();
    now_s = $realtime * 1e-12;
  endfunction

  // table reads
  function automatic real checked(input real value, input string name, input integer row, input integer column);
    if (value == -1.0 && row < 0)
      $fatal(1, "rhoca_params.svh: %s(%0d) is -1.0, outside the table", name, column);
    if (value == -1.0)
      $fatal(1, "rhoca_params.svh: %s(%0d, %0d) is -1.0, outside the table", name, row, column);
    checked = value;
  endfunction

  // band code, an unknown bit taken as low
  function automatic integer band_code();
    integer index;
    band_code = 0;
    for (index = 0; index < 3; index = index + 1)
      if (band[index] === 1'b1) band_code = band_code + (1 << index);
  endfunction

  // amplitude grid of the class-c tables or of the start-up table
  function automatic integer grid_size(input integer state);
    grid_size = state == START_UP ? P_N_START : P_N_AMP;
  endfunction

  function automatic real grid_amp(input integer state, input integer index);
    if (state == START_UP)
      grid_amp = checked(p_start_amp(index), "p_start_amp", -1, index);
    else
      grid_amp = checked(p_amp(index), "p_amp", -1, index);
  endfunction

  // per drain capacitance, conductance and tank frequency at amplitude a
  task automatic tank(input integer state, input logic small_signal, input real a,
                      output real c, output real g, output real w);
    real supply, position, fraction, weight, c_low, c_high, g_low, g_high, w2;
    integer i, k, size, code;

    supply = vdd - vss;
    position = (vtune - vss) / P_TUNE_STEP;
    if (position < 0.0) position = 0.0;
    if (position > P_N_TUNE - 1) position = P_N_TUNE - 1;
    i = $rtoi(position);
    if (i > P_N_TUNE - 2) i = P_N_TUNE - 2;
    fraction = position - i;

    size = grid_size(state);
    k = 0;
    weight = 0.0;
    if (a >= grid_amp(state, size - 1)) begin
      k = size - 2;
      weight = 1.0;
    end else if (a > grid_amp(state, 0)) begin
      while (a > grid_amp(state, k + 1)) k = k + 1;
      weight = (a - grid_amp(state, k)) / (grid_amp(state, k + 1) - grid_amp(state, k));
    end

    // start-up bias and power-down are taken at mid tune alone
    if (state == START_UP) begin
      c = (1.0 - weight) * checked(p_c_start(k), "p_c_start", -1, k)
        + weight * checked(p_c_start(k + 1), "p_c_start", -1, k + 1);
      g = (1.0 - weight) * checked(p_g_start(k), "p_g_start", -1, k)
        + weight * checked(p_g_start(k + 1), "p_g_start", -1, k + 1);
    end else if (state == POWER_DOWN) begin
      c = P_C_OFF;
      g = P_G_OFF;
    end else begin
      // core in class c with its inductor, bilinear in tune and amplitude
      c_low = (1.0 - fraction) * checked(p_c_core(i, k), "p_c_core", i, k)
            + fraction * checked(p_c_core(i + 1, k), "p_c_core", i + 1, k);
      c_high = (1.0 - fraction) * checked(p_c_core(i, k + 1), "p_c_core", i, k + 1)
             + fraction * checked(p_c_core(i + 1, k + 1), "p_c_core", i + 1, k + 1);
      g_low = (1.0 - fraction) * checked(p_g_core(i, k), "p_g_core", i, k)
            + fraction * checked(p_g_core(i + 1, k), "p_g_core", i + 1, k);
      g_high = (1.0 - fraction) * checked(p_g_core(i, k + 1), "p_g_core", i, k + 1)
             + fraction * checked(p_g_core(i + 1, k + 1), "p_g_core", i + 1, k + 1);

      // below the grid the class-c core tends to its small-signal admittance at zero swing
      if (a < grid_amp(state, 0)) begin
        c_high = c_low;
        g_high = g_low;
        c_low = (1.0 - fraction) * checked(p_c_core_small(i), "p_c_core_small", -1, i)
              + fraction * checked(p_c_core_small(i + 1), "p_c_core_small", -1, i + 1);
        g_low = (1.0 - fraction) * checked(p_g_core_small(i), "p_g_core_small", -1, i)
              + fraction * checked(p_g_core_small(i + 1), "p_g_core_small", -1, i + 1);
        weight = a > 0.0 ? a / grid_amp(state, 0) : 0.0;
      end
      c = (1.0 - weight) * c_low + weight * c_high;
      g = (1.0 - weight) * g_low + weight * g_high;
    end

    // small-signal capacitance at the class-c operating point (design review, finding 9)
    if (small_signal)
      c = (1.0 - fraction) * checked(p_c_core_small(i), "p_c_core_small", -1, i)
        + fraction * checked(p_c_core_small(i + 1), "p_c_core_small", -1, i + 1);

    c = c + P_C_BUF + P_C_WIRE;
    g = g + P_G_BUF;

    // band bank, measured against the nominal code in class c at mid tune
    code = band_code();
    c = c + checked(p_c_band(code), "p_c_band", -1, code);
    g = g + checked(p_g_band(code), "p_g_band", -1, code);

    // supply slopes, taken with the pair running
    if (state != POWER_DOWN) begin
      c = c + P_DC_DVDD * (supply - P_VDD);
      g = g + P_DG_DVDD * (supply - P_VDD);
    end

    // lossy inductor
    w2 = 2.0 / (P_L * c) - (P_R / P_L) * (P_R / P_L);
    if (!(c > 0.0) || !(w2 > 0.0))
      $fatal(1, "rhoca: no tank resonance (C %g F per drain)", c);
    w = $sqrt(w2);
    g = g + 2.0 * P_R / (P_R * P_R + w2 * P_L * P_L);
  endtask

  // stable amplitude, where G rises through zero
  task automatic balance(input integer state, output logic found, output real a);
    real c, w, g_low, g_high;
    integer k, size;

    size = grid_size(state);
    found = 1'b0;
    a = 0.0;
    tank(state, 1'b0, grid_amp(state, size - 1), c, g_high, w);
    if (g_high < 0.0) begin
      found = 1'b1;
      a = grid_amp(state, size - 1);
    end
    for (k = size - 2; k >= 0 && !found; k = k - 1) begin
      tank(state, 1'b0, grid_amp(state, k), c, g_low, w);
      if (g_low < 0.0) begin
        found = 1'b1;
        a = grid_amp(state, k) + (grid_amp(state, k + 1) - grid_amp(state, k)) * g_low / (g_low - g_high);
      end
      g_high = g_low;
    end
  endtask

  // envelope from t_envelope to now
  task automatic advance();
    real dt, floor, target, c, g, w, sigma, ratio;
    logic found;

    dt = now_s() - t_envelope;
    t_envelope = now_s();
    if (dt > 0.0) begin
      tank(START_UP, 1'b0, grid_amp(START_UP, 0), c, g, w);
      floor = $sqrt(BOLTZMANN * (P_TEMP + 273.15) / c);
      if (amplitude < floor) amplitude = floor;

      case (mode)
        POWER_DOWN: begin
          tank(POWER_DOWN, 1'b0, amplitude, c, g, w);
          amplitude = amplitude * $exp(-dt * g / (2.0 * c));
        end

        START_UP: begin
          // the tail mirror's gate charges from ibias after pd falls, so the core has no
          // current and the tank rests until P_T_TAIL has passed
          if (now_s() - dt < t_enable + P_T_TAIL) begin
            tank(POWER_DOWN, 1'b0, amplitude, c, g, w);
            amplitude = amplitude * $exp(-dt * g / (2.0 * c));
            dt = now_s() - (t_enable + P_T_TAIL);
          end
          if (dt > 0.0) begin
            if (amplitude < floor) amplitude = floor;
            balance(START_UP, found, target);
            tank(START_UP, 1'b0, grid_amp(START_UP, 0), c, g, w);
            sigma = -g / (2.0 * c);
            if (found && sigma > 0.0) begin
              ratio = (target / amplitude) * (target / amplitude) - 1.0;
              amplitude = target / $sqrt(1.0 + ratio * $exp(-2.0 * sigma * dt));
            end else begin
              tank(START_UP, 1'b0, amplitude, c, g, w);
              amplitude = amplitude * $exp(-dt * g / (2.0 * c));
            end
          end
        end

        CLASS_C: begin
          balance(CLASS_C, found, target);
          tank(CLASS_C, 1'b0, amplitude, c, g, w);
          // below the lower, unstable balance the tank loses more than the pair delivers and the swing collapses
          if (!found || (amplitude < target && g > 0.0))
            amplitude = amplitude * $exp(-dt * g / (2.0 * c));
          else
            amplitude = target + (amplitude - target) * $exp(-dt / P_TAU_BIAS);
        end
      endcase

      if (amplitude < floor) amplitude = floor;
    end
  endtask

  task automatic hold_outputs();
    level = 1'b0;
    outp <= 1'b0;
    outn <= 1'b1;
  endtask

  task automatic check_inputs();
    if (!warned_vdd && (vdd - vss < 1.62 || vdd - vss > 1.98)) begin
      warned_vdd = 1'b1;
      $warning("rhoca: vdd %.3f V is outside 1.62 to 1.98 V", vdd - vss);
    end
    if (!warned_vref && (vref - vss < 0.495 || vref - vss > 0.605)) begin
      warned_vref = 1'b1;
      $warning("rhoca: vref %.3f V is more than 10 %% away from 0.55 V", vref - vss);
    end
    if (!warned_vvar && (vvar - vss < 1.17 || vvar - vss > 1.43)) begin
      warned_vvar = 1'b1;
      $warning("rhoca: vvar %.3f V is more than 10 %% away from 1.3 V", vvar - vss);
    end
    if (!warned_ibias && (ibias < 99e-6 || ibias > 121e-6)) begin
      warned_ibias = 1'b1;
      $warning("rhoca: ibias %.1f uA is more than 10 %% away from 110 uA", ibias * 1e6);
    end
    if (!warned_band && $isunknown(band)) begin
      warned_band = 1'b1;
      $warning("rhoca: band %b has an unknown bit, taken as low", band);
    end
  endtask

  // sequence
  task automatic start_sequence();
    advance();
    done = 1'b0;
    t_sequence = now_s();
    sequence_count = sequence_count + 1;
    supply_current = P_I_START;
    mode = START_UP;
  endtask

  task automatic hand_over();
    advance();
    done = 1'b1;
    t_done = now_s();
    supply_current = P_I_RUN;
    mode = CLASS_C;
  endtask

  task automatic power_down();
    advance();
    done = 1'b0;
    sequence_count = sequence_count + 1;
    supply_current = P_I_PD;
    mode = POWER_DOWN;
    hold_outputs();
  endtask

  // pd, an unknown level counts as power-down
  initial forever begin
    if (pd === 1'b0) begin
      if (mode == POWER_DOWN) begin
        t_enable = now_s();
        start_sequence();
        check_inputs();
      end
    end else if (mode != POWER_DOWN) begin
      power_down();
    end
    @(pd);
  end

  // delay generator
  always begin : delay_generator
    integer started;
    wait (mode == START_UP);
    started = sequence_count;
    #((t_sequence + P_T_HANDOVER) * 1e12 - $realtime);
    if (mode == START_UP && started == sequence_count) hand_over();
  end

  // restart detector, armed in class c
  always begin : restart_detector
    real deadline;
    wait (mode == CLASS_C);
    deadline = (t_last_edge > t_done ? t_last_edge : t_done) + P_T_DETECT;
    if (deadline > now_s()) #((deadline - now_s()) * 1e12);
    deadline = (t_last_edge > t_done ? t_last_edge : t_done) + P_T_DETECT;
    // one fs covers the rounding of the delay
    if (mode == CLASS_C && now_s() >= deadline - 1e-15) begin
      restart_count = restart_count + 1;
      start_sequence();
    end
  end

  // tank, one step per output half period
  always begin : oscillation
    real c, g, w;
    advance();
    tank(mode, 1'b0, amplitude, c, g, w);
    frequency = w / (2.0 * PI);
    tank(mode, 1'b1, amplitude, c, g, w);
    frequency_small_signal = w / (2.0 * PI);

    if (mode == POWER_DOWN) begin
      hold_outputs();
    end else begin
      check_inputs();
      if (amplitude >= P_A_BUF) begin
        level = !level;
        outp <= level;
        outn <= !level;
        t_last_edge = now_s();
      end
    end

    // edge times add up in real and each delay is taken from them, to keep the fs rounding from adding up
    t_tick = t_tick + 0.5 / frequency;
    #((t_tick - now_s()) * 1e12);
  end

endmodule
