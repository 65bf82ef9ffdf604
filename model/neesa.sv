module neesa #(
  parameter string PARAMS = "neesa.params",
  parameter integer SEED = 1,
  parameter bit NOISE = 1,
  parameter real STEP = 50e-12
) (
  input wire real inp,
  input wire real inn,
  input wire real vcm,
  input logic clk,
  output real outp,
  output real outn,
  output logic f2e = 1'b0
);
  timeunit 1s;
  timeprecision 1fs;

  localparam integer HISTORY = 8192;
  localparam integer KEYS = 14;
  localparam real SETTLED_V = 1e-9;

  // parameters from the file
  real gain, offset_v, cubic_per_v2, previous, start_share;
  real slew_v_per_s, tau_s, knee_share, noise_v;
  real t_sample_s, t_hold_s, t_release_s, t_f2e_lead_s;
  integer delay_points;
  real delay_level[$];
  real delay_tau[$];
  real longest_delay;
  bit loaded = 1'b0;
  bit noise_on = NOISE;
  integer seed_state = SEED;

  // sample state
  real tracked_v = 0.0;
  real sample_time_s = 0.0;
  real target = 0.0;
  real previous_target = 0.0;
  integer samples = 0;
  bit holding = 1'b0;

  // output
  real y = 0.0;

  assign outp = vcm + y / 2;
  assign outn = vcm - y / 2;

  // parameter file
  real setting[0:KEYS-1];
  integer setting_line[0:KEYS-1];

  function string key_name(input integer index);
    case (index)
      0: key_name = "gain";
      1: key_name = "offset_v";
      2: key_name = "cubic_per_v2";
      3: key_name = "previous";
      4: key_name = "start_share";
      5: key_name = "slew_v_per_s";
      6: key_name = "tau_s";
      7: key_name = "noise_v";
      8: key_name = "t_sample_s";
      9: key_name = "t_hold_s";
      10: key_name = "t_release_s";
      11: key_name = "t_f2e_lead_s";
      12: key_name = "delay_points";
      13: key_name = "knee_share";
      default: key_name = "";
    endcase
  endfunction

  function integer key_index(input string key);
    integer index;
    key_index = -1;
    for (index = 0; index < KEYS; index++)
      if (key == key_name(index)) key_index = index;
  endfunction

  function automatic bit is_number(input string text);
    integer i, mantissa_digits, exponent_digits;
    bit point, exponent;
    byte c;
    i = 0;
    mantissa_digits = 0;
    exponent_digits = 0;
    point = 0;
    exponent = 0;
    if (text.len() > 0 && (text[0] == "+" || text[0] == "-")) i = 1;
    while (i < text.len()) begin
      c = text[i];
      if (c >= "0" && c <= "9") begin
        if (exponent) exponent_digits++;
        else mantissa_digits++;
      end else if (c == "." && !point && !exponent) begin
        point = 1;
      end else if ((c == "e" || c == "E") && mantissa_digits > 0 && !exponent) begin
        exponent = 1;
        if (i + 1 < text.len() && (text[i+1] == "+" || text[i+1] == "-")) i++;
      end else begin
        return 0;
      end
      i++;
    end
    return mantissa_digits > 0 && (!exponent || exponent_digits > 0);
  endfunction

  function automatic real number_of(input string text);
    integer count;
    real value;
    value = 0.0;
    count = $sscanf(text, "%g", value);
    return value;
  endfunction

  function automatic bit valid_number(input string text);
    real value;
    if (!is_number(text)) return 0;
    value = number_of(text);
    return value - value == 0.0;
  endfunction

  task load_parameters(input string file);
    integer fd, line_number, count, index;
    reg [8*1024-1:0] line;
    string key, first, second, extra;
    real level, delay;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "neesa: cannot open parameter file %s", file);
    for (index = 0; index < KEYS; index++) setting_line[index] = 0;
    delay_level.delete();
    delay_tau.delete();
    line_number = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (count > 0 && key[0] != "#") begin
        if (key == "delay") begin
          if (count != 3)
            $fatal(1, "neesa: %s line %0d: delay takes a level and a delay", file, line_number);
          if (!valid_number(first) || !valid_number(second))
            $fatal(1, "neesa: %s line %0d: delay value is not a finite number", file, line_number);
          level = number_of(first);
          delay = number_of(second);
          if (delay <= 0.0)
            $fatal(1, "neesa: %s line %0d: delay must be positive", file, line_number);
          if (delay_level.size() > 0 && level <= delay_level[delay_level.size()-1])
            $fatal(1, "neesa: %s line %0d: delay level %g does not exceed the level before it",
                   file, line_number, level);
          delay_level.push_back(level);
          delay_tau.push_back(delay);
        end else begin
          index = key_index(key);
          if (index < 0)
            $fatal(1, "neesa: %s line %0d: unknown key %s", file, line_number, key);
          if (setting_line[index] != 0)
            $fatal(1, "neesa: %s line %0d: key %s repeated from line %0d",
                   file, line_number, key, setting_line[index]);
          if (count != 2)
            $fatal(1, "neesa: %s line %0d: key %s takes one value", file, line_number, key);
          if (!valid_number(first))
            $fatal(1, "neesa: %s line %0d: value of %s is not a finite number", file, line_number, key);
          setting[index] = number_of(first);
          setting_line[index] = line_number;
        end
      end
    end
    $fclose(fd);

    for (index = 0; index < KEYS; index++)
      if (setting_line[index] == 0)
        $fatal(1, "neesa: %s: key %s missing", file, key_name(index));

    gain = setting[0];
    offset_v = setting[1];
    cubic_per_v2 = setting[2];
    previous = setting[3];
    start_share = setting[4];
    slew_v_per_s = setting[5];
    tau_s = setting[6];
    noise_v = setting[7];
    t_sample_s = setting[8];
    t_hold_s = setting[9];
    t_release_s = setting[10];
    t_f2e_lead_s = setting[11];
    knee_share = setting[13];

    // limits
    if (setting[12] < 1.0 || setting[12] != $floor(setting[12]))
      $fatal(1, "neesa: %s line %0d: delay_points must be a whole number of at least 1",
             file, setting_line[12]);
    delay_points = $rtoi(setting[12]);
    if (delay_level.size() != delay_points)
      $fatal(1, "neesa: %s: %0d delay lines for delay_points %0d",
             file, delay_level.size(), delay_points);
    if (slew_v_per_s <= 0.0)
      $fatal(1, "neesa: %s line %0d: slew_v_per_s must be positive", file, setting_line[5]);
    if (tau_s <= 0.0)
      $fatal(1, "neesa: %s line %0d: tau_s must be positive", file, setting_line[6]);
    if (knee_share < 0.0 || knee_share >= 1.0)
      $fatal(1, "neesa: %s line %0d: knee_share must lie in [0, 1)", file, setting_line[13]);
    if (noise_v < 0.0)
      $fatal(1, "neesa: %s line %0d: noise_v must not be negative", file, setting_line[7]);
    for (index = 8; index < 12; index++)
      if (setting[index] < 0.0)
        $fatal(1, "neesa: %s line %0d: %s must not be negative",
               file, setting_line[index], key_name(index));

    // the phases are scheduled from clk edges alone, because the model never knows the period
    if (t_hold_s < t_sample_s)
      $fatal(1, "neesa: %s line %0d: t_hold_s must not be less than t_sample_s",
             file, setting_line[9]);
    if (t_f2e_lead_s > t_release_s)
      $fatal(1, "neesa: %s line %0d: t_f2e_lead_s must not exceed t_release_s",
             file, setting_line[11]);

    longest_delay = delay_tau[0];
    for (index = 1; index < delay_points; index++)
      if (delay_tau[index] > longest_delay) longest_delay = delay_tau[index];
    loaded = 1'b1;
  endtask

  task configure(input string file, input bit noise, input integer seed);
    load_parameters(file);
    noise_on = noise;
    seed_state = seed;
  endtask

  initial if (PARAMS != "") load_parameters(PARAMS);

  // input history
  real history_time[0:HISTORY-1];
  real history_value[0:HISTORY-1];
  integer history_count = 0;
  integer history_last = HISTORY - 1;
  real input_spacing = 0.0;
  real input_time, input_value, input_gap;

  function integer slot(input integer age);
    slot = (history_last - history_count + 1 + age + HISTORY) % HISTORY;
  endfunction

  task push_input(input real time_s, input real value);
    history_last = (history_last + 1) % HISTORY;
    history_time[history_last] = time_s;
    history_value[history_last] = value;
    if (history_count < HISTORY) history_count++;
  endtask

  // a driver posts no event while its value stands still, so a change after a quiet stretch
  // ramps over the shortest spacing seen between changes instead of over the whole stretch
  always @(inp or inn) begin
    input_time = $realtime;
    input_value = inp - inn;
    if (history_count > 0 && input_time <= history_time[history_last]) begin
      history_value[history_last] = input_value;
    end else begin
      if (history_count > 0) begin
        input_gap = input_time - history_time[history_last];
        if (input_gap > 1.5 * input_spacing && input_spacing > 0.0)
          push_input(input_time - input_spacing, history_value[history_last]);
        if (input_gap < input_spacing || input_spacing == 0.0) input_spacing = input_gap;
      end
      push_input(input_time, input_value);
    end
  end

  // newest entry at or before a time, -1 when none
  function integer age_at(input real time_s);
    integer low, high, middle;
    if (history_count == 0 || time_s < history_time[slot(0)]) return -1;
    low = 0;
    high = history_count;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (history_time[slot(middle)] <= time_s) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function real input_at(input real time_s);
    integer age, earlier, later;
    real fraction;
    if (history_count == 0) return inp - inn;
    age = age_at(time_s);
    if (age < 0) begin
      if (history_count == HISTORY)
        $fatal(1, "neesa: input history of %0d changes is shorter than the longest delay %g s",
               HISTORY, longest_delay);
      return history_value[slot(0)];
    end
    if (age == history_count - 1) return history_value[slot(age)];
    earlier = slot(age);
    later = slot(age + 1);
    fraction = (time_s - history_time[earlier]) / (history_time[later] - history_time[earlier]);
    return history_value[earlier] + fraction * (history_value[later] - history_value[earlier]);
  endfunction

  // tracking lag
  function real delay_at(input real level);
    integer index;
    real fraction;
    if (level <= delay_level[0]) return delay_tau[0];
    if (level >= delay_level[delay_points-1]) return delay_tau[delay_points-1];
    index = 0;
    while (level > delay_level[index+1]) index++;
    fraction = (level - delay_level[index]) / (delay_level[index+1] - delay_level[index]);
    return delay_tau[index] + fraction * (delay_tau[index+1] - delay_tau[index]);
  endfunction

  // the part of the history that the lag can reach, copied out once for the bisection
  real window_time[0:HISTORY+1];
  real window_value[0:HISTORY+1];
  integer window_count;

  function real window_input(input real time_s);
    integer low, high, middle;
    low = 0;
    high = window_count - 1;
    if (time_s <= window_time[low]) return window_value[low];
    if (time_s >= window_time[high]) return window_value[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (window_time[middle] <= time_s) low = middle;
      else high = middle;
    end
    return window_value[low] + (time_s - window_time[low]) * (window_value[high] - window_value[low])
           / (window_time[high] - window_time[low]);
  endfunction

  function real tracked_at(input real sample_s);
    real window_start, low, high, middle, g;
    integer age, index, iteration;
    window_start = sample_s - longest_delay;
    window_time[0] = window_start;
    window_value[0] = input_at(window_start);
    window_count = 1;
    for (age = age_at(window_start) + 1; age < history_count && history_time[slot(age)] < sample_s; age++) begin
      index = slot(age);
      window_time[window_count] = history_time[index];
      window_value[window_count] = history_value[index];
      window_count++;
    end
    window_time[window_count] = sample_s;
    window_value[window_count] = input_at(sample_s);
    window_count++;

    low = window_value[0];
    high = low;
    for (index = 1; index < window_count; index++) begin
      if (window_value[index] < low) low = window_value[index];
      if (window_value[index] > high) high = window_value[index];
    end

    for (iteration = 0; iteration < 100 && high - low > 1e-12; iteration++) begin
      middle = 0.5 * (low + high);
      g = middle - window_input(sample_s - delay_at(middle));
      if (g == 0.0) return middle;
      if (g > 0.0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // held value
  task take_sample;
    if (!loaded)
      $fatal(1, "neesa: clk fell with no parameters loaded (PARAMS is empty and configure was not called)");
    sample_time_s = $realtime;
    tracked_v = tracked_at(sample_time_s);
    previous_target = target;
    target = gain * tracked_v + offset_v + cubic_per_v2 * tracked_v ** 3 + previous * previous_target;
    if (noise_on) target = target + noise_v * $dist_normal(seed_state, 0, 1000000) * 1e-6;
    samples++;
  endtask

  // settling, closed form
  real motion_target = 0.0;
  real motion_knee_s = 0.0;
  real motion_tail = 0.0;
  real motion_rate = 0.0;
  real motion_end_s = 0.0;
  bit settled = 1'b1;
  event motion;

  // the slew runs until knee_share of the distance is left, then the tail decays with tau; the
  // knee is not slew*tau, because tau is the slow tail's and the transistors slew far closer in
  task start_motion(input real origin, input real destination, input bit limited);
    real distance, size, knee;
    distance = destination - origin;
    size = distance < 0.0 ? -distance : distance;
    knee = knee_share * size;
    motion_target = destination;
    motion_knee_s = $realtime;
    motion_tail = distance;
    motion_rate = 0.0;
    if (limited && size > knee) begin
      motion_knee_s = $realtime + (size - knee) / slew_v_per_s;
      motion_tail = distance < 0.0 ? -knee : knee;
      motion_rate = distance < 0.0 ? -slew_v_per_s : slew_v_per_s;
    end
    size = motion_tail < 0.0 ? -motion_tail : motion_tail;
    motion_end_s = motion_knee_s + (size > SETTLED_V ? tau_s * $ln(size / SETTLED_V) : 0.0);
    y = origin;
    settled = 1'b0;
    -> motion;
  endtask

  task follow_motion;
    real elapsed;
    elapsed = $realtime - motion_knee_s;
    if (elapsed < 0.0) y = motion_target - motion_tail + motion_rate * elapsed;
    else y = motion_target - motion_tail * $exp(-elapsed / tau_s);
  endtask

  // updates fall on multiples of STEP, so a reading on that grid sees the exact closed form
  real update_index;

  initial forever begin
    if (settled) @(motion);
    update_index = $floor($realtime / STEP + 1e-6) + 1.0;
    while (!settled) begin
      #(update_index * STEP - $realtime);
      update_index = update_index + 1.0;
      if ($realtime >= motion_end_s) begin
        y = motion_target;
        settled = 1'b1;
      end else begin
        follow_motion;
      end
    end
  end

  // phases
  logic sample_request = 1'b0;
  event sample_taken;

  always @(sample_request) begin
    take_sample;
    -> sample_taken;
  end

  // the sample waits for the nonblocking region, so an input step at the sampling instant is
  // recorded first whatever the order of the processes
  always @(negedge clk) begin
    #(t_sample_s);
    sample_request <= !sample_request;
    @(sample_taken);
    #(t_hold_s - t_sample_s);
    holding = 1'b1;
    f2e = 1'b1;
    start_motion(start_share * previous_target, target, 1'b1);
  end

  always @(posedge clk) begin
    #(t_release_s - t_f2e_lead_s);
    f2e = 1'b0;
    #(t_f2e_lead_s);
    if (holding) begin
      holding = 1'b0;
      if (!settled) follow_motion;
      start_motion(y, 0.0, 1'b0);
    end
  end
endmodule
