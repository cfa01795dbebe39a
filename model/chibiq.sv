// CHIBIQ behavioural model

`timescale 1ns / 1ps

module chibiq_model (
  input  logic       clk,    // 10 MHz sampling clock
  input  logic       clr,    // high clears both integrators
  input  logic [4:0] trim,   // trim code, 16 at mid range
  input  real        vin,    // differential input, V
  output real        vout    // differential output, V, valid at the end of p2
);

  // OTA
  real a0_db    = 61.05;
  real gm_ms    = 11.29;
  real cx_ff    = 441.8;
  real cout_ff  = 424.2;
  real slew_ua  = 387.7;
  real swing_k2 = 0.0850;
  real swing_k4 = 0.0719;

  // capacitors per side, D and B at code 16
  real d_ff     = 5696.6;
  real b_ff     = 5696.6;
  real lsb_ff   = 8.487;
  real a_ff     = 7569.4;
  real c_ff     = 8215.5;
  real e_ff     = 336.8;
  real i_ff     = 336.8;
  real ch1_ff   = 1167.0;
  real ch2_ff   = 1167.0;
  real load_ff  = 500.0;

  // phase windows
  real integrate_ns = 30.0;
  real correct_ns   = 15.0;

  localparam int INT1 = 0;
  localparam int INT2 = 1;
  localparam int CODE_CENTRE = 16;

  bit  loaded = 0;
  bit  given [19];
  real gain;

  // per-integrator capacitors
  real feedback [2];
  real holding [2];
  real unswitched [2];
  real parasitic [2];
  real load [2];
  real inputs [2];

  // per-integrator state, differential volts
  real out [2];
  real node_x [2];
  real node_y [2];
  real plate_q [2];
  real drive [2];
  real island [2];

  // sampled inputs
  real held_v1;
  real held_v2;
  real held_vin;

  initial begin
    vout = 0.0;
    load_parameters();
  end

  // Split a line into whitespace-separated tokens, keeping the first two
  task automatic split(input string line, output int count, output string first, output string second);
    int start = -1;
    bit blank;
    count = 0;
    first = "";
    second = "";
    for (int n = 0; n <= line.len(); n++) begin
      blank = (n == line.len()) || line[n] == " " || line[n] == "\t" || line[n] == "\n" || line[n] == "\r";
      if (!blank && start < 0) start = n;
      if (blank && start >= 0) begin
        if (count == 0) first = line.substr(start, n - 1);
        if (count == 1) second = line.substr(start, n - 1);
        count++;
        start = -1;
      end
    end
  endtask

  // Accept only a plain decimal number with an optional exponent
  function automatic bit is_number(input string text);
    int n = 0;
    int digits = 0;
    if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
    while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
    if (n < text.len() && text[n] == ".") begin
      n++;
      while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
    end
    if (digits == 0) return 0;
    if (n < text.len() && (text[n] == "e" || text[n] == "E")) begin
      n++;
      digits = 0;
      if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
      while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
      if (digits == 0) return 0;
    end
    return n == text.len();
  endfunction

  // Set one parameter and return its index, or -1 for an unknown name
  function automatic int set_parameter(input string name, input real value);
    case (name)
      "a0_db":        begin a0_db = value;        return 0;  end
      "gm_ms":        begin gm_ms = value;        return 1;  end
      "cx_ff":        begin cx_ff = value;        return 2;  end
      "cout_ff":      begin cout_ff = value;      return 3;  end
      "slew_ua":      begin slew_ua = value;      return 4;  end
      "swing_k2":     begin swing_k2 = value;     return 5;  end
      "swing_k4":     begin swing_k4 = value;     return 6;  end
      "d_ff":         begin d_ff = value;         return 7;  end
      "b_ff":         begin b_ff = value;         return 8;  end
      "lsb_ff":       begin lsb_ff = value;       return 9;  end
      "a_ff":         begin a_ff = value;         return 10; end
      "c_ff":         begin c_ff = value;         return 11; end
      "e_ff":         begin e_ff = value;         return 12; end
      "i_ff":         begin i_ff = value;         return 13; end
      "ch1_ff":       begin ch1_ff = value;       return 14; end
      "ch2_ff":       begin ch2_ff = value;       return 15; end
      "load_ff":      begin load_ff = value;      return 16; end
      "integrate_ns": begin integrate_ns = value; return 17; end
      "correct_ns":   begin correct_ns = value;   return 18; end
      default:        return -1;
    endcase
  endfunction

  task automatic read_file(input string path);
    int handle;
    int number;
    int count;
    int index;
    int taken;
    string line;
    string name;
    string text;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "chibiq_model: cannot open parameter file '%s'", path);
    number = 0;
    taken = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;

      // drop a comment, then take the name and the value
      for (int n = 0; n < line.len(); n++)
        if (line[n] == "#") begin
          if (n == 0) line = "";
          else line = line.substr(0, n - 1);
          break;
        end
      split(line, count, name, text);
      if (count != 0) begin
        if (count != 2)
          $fatal(1, "chibiq_model: %s:%0d: expected 'name value', found '%s'", path, number, line);
        if (!is_number(text))
          $fatal(1, "chibiq_model: %s:%0d: '%s' is not a number", path, number, text);
        index = set_parameter(name, text.atoreal());
        if (index < 0)
          $fatal(1, "chibiq_model: %s:%0d: unknown parameter '%s'", path, number, name);
        if (given[index])
          $fatal(1, "chibiq_model: %s:%0d: '%s' is given twice", path, number, name);
        given[index] = 1;
        taken++;
      end
    end
    $fclose(handle);
    $display("chibiq_model: %0d parameters from %s", taken, path);
  endtask

  task automatic load_parameters();
    string path;
    if (loaded) return;
    loaded = 1;
    if ($value$plusargs("chibiq_params=%s", path)) read_file(path);

    // check the ranges the equations need
    if (!(a0_db > 0.0 && gm_ms > 0.0 && slew_ua > 0.0 && integrate_ns > 0.0 && correct_ns > 0.0))
      $fatal(1, "chibiq_model: a0_db, gm_ms, slew_ua and the windows must be positive");
    if (!(d_ff > 0.0 && b_ff > 0.0 && a_ff > 0.0 && c_ff > 0.0 && e_ff > 0.0 && i_ff > 0.0))
      $fatal(1, "chibiq_model: the capacitors A to I must be positive");
    if (!(ch1_ff > 0.0 && ch2_ff > 0.0 && cx_ff >= 0.0 && cout_ff >= 0.0 && load_ff >= 0.0 && lsb_ff >= 0.0))
      $fatal(1, "chibiq_model: a holding capacitor is not positive, or a load is negative");
    if (d_ff <= CODE_CENTRE * lsb_ff || b_ff <= CODE_CENTRE * lsb_ff)
      $fatal(1, "chibiq_model: D and B must exceed the trim range");

    gain = 10.0 ** (a0_db / 20.0);
    for (int step = 1; step <= 20; step++)
      if (ota_slope(0.05 * step) <= 0.0)
        $fatal(1, "chibiq_model: the swing curve is not monotonic up to 1 V");

    // place the capacitors of both integrators
    holding[INT1] = ch1_ff;
    holding[INT2] = ch2_ff;
    unswitched[INT1] = e_ff;
    unswitched[INT2] = 0.0;
    inputs[INT1] = c_ff;
    inputs[INT2] = a_ff + i_ff;
    load[INT1] = a_ff + cout_ff;
    load[INT2] = c_ff + e_ff + load_ff + cout_ff;
    set_code(CODE_CENTRE);
    clear();
  endtask

  // Trim: a set bit moves its LSBs from across the integrator to Y
  function automatic void set_code(input int code);
    feedback[INT1] = d_ff + (CODE_CENTRE - code) * lsb_ff;
    feedback[INT2] = b_ff + (CODE_CENTRE - code) * lsb_ff;
    parasitic[INT1] = code * lsb_ff;
    parasitic[INT2] = code * lsb_ff;
  endfunction

  function automatic void clear();
    for (int k = 0; k < 2; k++) begin
      out[k] = 0.0;
      node_x[k] = 0.0;
      node_y[k] = 0.0;
      plate_q[k] = 0.0;
      drive[k] = 0.0;
      island[k] = 0.0;
    end
    held_v1 = 0.0;
    held_v2 = 0.0;
  endfunction

  // OTA input that holds output o, with the swing curve
  function automatic real ota_input(input real o);
    return o / gain * (1.0 + swing_k2 * o * o + swing_k4 * o * o * o * o);
  endfunction

  function automatic real ota_slope(input real o);
    return (1.0 + 3.0 * swing_k2 * o * o + 5.0 * swing_k4 * o * o * o * o) / gain;
  endfunction

  // Settled output where the network's x = alpha + beta o meets the OTA's x = -ota_input(o)
  function automatic real ota_settled(input real alpha, input real beta);
    real o = -alpha / (beta + 1.0 / gain);
    real step;
    for (int n = 0; n < 30; n++) begin
      step = (alpha + beta * o + ota_input(o)) / (beta + ota_slope(o));
      o = o - step;
      if ((step < 0.0 ? -step : step) <= 1e-15) break;
    end
    return o;
  endfunction

  // Output at the end of a window: slewing at the slew current, then linear settling
  function automatic real settle(input real start, input real target, input real window_ns,
                                 input real tau_ns, input real rate_v_per_ns);
    real error = target - start;
    real size = error < 0.0 ? -error : error;
    real sign = error < 0.0 ? -1.0 : 1.0;
    real linear = rate_v_per_ns * tau_ns;
    real slewing_ns;
    if (size <= linear) return target - error * $exp(-window_ns / tau_ns);
    slewing_ns = (size - linear) / rate_v_per_ns;
    if (slewing_ns >= window_ns) return start + sign * rate_v_per_ns * window_ns;
    return target - sign * linear * $exp(-(window_ns - slewing_ns) / tau_ns);
  endfunction

  // Differential slew rate (V/ns) and time constant (ns) for a load and feedback factor
  function automatic real slew_rate(input real load_ff_total);
    return 2.0 * slew_ua / load_ff_total;
  endfunction

  function automatic real time_constant(input real load_ff_total, input real beta);
    return load_ff_total * 1e-3 / (beta * gm_ms);
  endfunction

  // Hold: the input capacitors leave Y, Y rejoins X and Q returns to VCMI
  function automatic void enter_hold(input int k);
    island[k] = feedback[k] * (node_y[k] - out[k]) + unswitched[k] * (node_y[k] - drive[k])
              + parasitic[k] * node_y[k] + holding[k] * (node_x[k] - plate_q[k]) + cx_ff * node_x[k];
    plate_q[k] = 0.0;
  endfunction

  // The hold loop is fast against the phase, so its output is taken as settled
  function automatic void hold(input int k, input real drive_now);
    real total = feedback[k] + unswitched[k] + parasitic[k] + holding[k] + cx_ff;
    real alpha = (island[k] + unswitched[k] * drive_now) / total;
    real beta = feedback[k] / total;
    drive[k] = drive_now;
    out[k] = ota_settled(alpha, beta);
    node_x[k] = alpha + beta * out[k];
    node_y[k] = node_x[k];
  endfunction

  // Integrate: the input capacitors bring their sampled charge onto Y
  function automatic void integrate(input int k, input real charge, input real drive_now);
    real total = feedback[k] + unswitched[k] + parasitic[k] + holding[k] + cx_ff + inputs[k];
    real alpha;
    real beta;
    real load_total;
    island[k] = island[k] + charge;
    alpha = (island[k] + unswitched[k] * drive_now) / total;
    beta = feedback[k] / total;
    load_total = load[k] + feedback[k] * (1.0 - beta);
    drive[k] = drive_now;
    out[k] = settle(out[k], ota_settled(alpha, beta), integrate_ns,
                    time_constant(load_total, beta), slew_rate(load_total));
    node_x[k] = alpha + beta * out[k];
    node_y[k] = node_x[k];
  endfunction

  // Correct: Y opens from X and Q moves onto Y, so Ch stands in series with the OTA input
  function automatic void correct(input int k);
    real charge_x = (holding[k] + cx_ff) * node_x[k];
    real charge_y = feedback[k] * (node_y[k] - out[k]) + unswitched[k] * (node_y[k] - drive[k])
                  + (parasitic[k] + inputs[k]) * node_y[k] - holding[k] * node_x[k];
    real on_y = feedback[k] + unswitched[k] + parasitic[k] + inputs[k] + holding[k];
    real scale = on_y * (holding[k] + cx_ff) / holding[k] - holding[k];
    real alpha = (charge_y + unswitched[k] * drive[k] + on_y * charge_x / holding[k]) / scale;
    real beta = feedback[k] / scale;
    real shunt = unswitched[k] + parasitic[k] + inputs[k] + holding[k] * cx_ff / (holding[k] + cx_ff);
    real load_total = load[k] + feedback[k] * shunt / (feedback[k] + shunt);
    out[k] = settle(out[k], ota_settled(alpha, beta), correct_ns,
                    time_constant(load_total, beta), slew_rate(load_total));
    node_x[k] = alpha + beta * out[k];
    node_y[k] = ((holding[k] + cx_ff) * node_x[k] - charge_x) / holding[k];
    plate_q[k] = node_y[k];
  endfunction

  function automatic void take_code();
    if ($isunknown(trim)) begin
      if (!clr) $fatal(1, "chibiq_model: trim code is unknown while the filter runs");
    end else begin
      set_code(int'(trim));
    end
  endfunction

  // End of p1: int1 has integrated and corrected, int2 has held
  always @(negedge clk) begin
    load_parameters();
    take_code();
    enter_hold(INT2);
    hold(INT2, 0.0);
    integrate(INT1, c_ff * held_v2, out[INT2]);
    correct(INT1);
    held_v1 = out[INT1];
    held_vin = vin;
    if (clr) clear();
  end

  // End of p2: int2 has integrated and corrected, int1 has held with E following V2
  always @(posedge clk) begin
    load_parameters();
    take_code();
    enter_hold(INT1);
    integrate(INT2, i_ff * held_vin - a_ff * held_v1, 0.0);
    correct(INT2);
    hold(INT1, out[INT2]);
    held_v2 = out[INT2];
    if (clr) clear();
    vout <= out[INT2];
  end

endmodule
