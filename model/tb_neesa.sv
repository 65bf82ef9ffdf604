module tb_neesa;
  timeunit 1s;
  timeprecision 1fs;

  localparam real VCM = 0.9;

  real inp = VCM;
  real inn = VCM;
  real vcm = VCM;
  logic clk = 1'b1;
  wire real outp, outn;
  wire f2e;

  // PARAMS stays empty and configure hands over +params, +noise and +seed, so one build serves every run
  neesa #(.PARAMS("")) dut (
    .inp(inp), .inn(inn), .vcm(vcm), .clk(clk),
    .outp(outp), .outn(outn), .f2e(f2e)
  );

  string params_file, stimulus_file, out_file, wave_file;
  integer noise, seed;

  // stimulus
  real period_s, measure_s, input_step_s;
  integer periods, record_from;
  bit tone;
  real tone_amplitude, tone_frequency, tone_phase;
  real pwl_time[$];
  real pwl_value[$];

  // records
  real sample_time[];
  real tracked[];
  real held[];
  bit sampled[];

  task read_stimulus(input string file);
    integer fd, line_number, count, points;
    reg [8*1024-1:0] line;
    string key, first, second, third, extra;
    real number, value;
    integer seen_period, seen_periods, seen_record, seen_measure, seen_step, seen_shape;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_neesa: cannot open stimulus file %s", file);
    seen_period = 0;
    seen_periods = 0;
    seen_record = 0;
    seen_measure = 0;
    seen_step = 0;
    seen_shape = 0;
    points = 0;
    line_number = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %s %s %s %s", key, first, second, third, extra);
      if (count > 0 && key[0] != "#") begin
        if (points > 0) begin
          if (count != 2 || !dut.valid_number(key) || !dut.valid_number(first))
            $fatal(1, "tb_neesa: %s line %0d: pwl point needs a time and a value", file, line_number);
          number = dut.number_of(key);
          value = dut.number_of(first);
          if (pwl_time.size() > 0 && number < pwl_time[pwl_time.size()-1])
            $fatal(1, "tb_neesa: %s line %0d: pwl time goes backwards", file, line_number);
          pwl_time.push_back(number);
          pwl_value.push_back(value);
          points--;
        end else if (key == "tone") begin
          if (seen_shape != 0)
            $fatal(1, "tb_neesa: %s line %0d: a second pwl or tone", file, line_number);
          if (count != 4 || !dut.valid_number(first) || !dut.valid_number(second)
              || !dut.valid_number(third))
            $fatal(1, "tb_neesa: %s line %0d: tone takes amplitude, frequency and phase",
                   file, line_number);
          tone_amplitude = dut.number_of(first);
          tone_frequency = dut.number_of(second);
          tone_phase = dut.number_of(third);
          tone = 1'b1;
          seen_shape = line_number;
        end else begin
          if (count != 2 || !dut.valid_number(first))
            $fatal(1, "tb_neesa: %s line %0d: %s needs one number", file, line_number, key);
          number = dut.number_of(first);
          if (key == "pwl") begin
            if (seen_shape != 0)
              $fatal(1, "tb_neesa: %s line %0d: a second pwl or tone", file, line_number);
            if (number < 1.0 || number != $floor(number))
              $fatal(1, "tb_neesa: %s line %0d: pwl needs a whole number of points", file, line_number);
            points = $rtoi(number);
            tone = 1'b0;
            seen_shape = line_number;
          end else if (key == "period_s" && seen_period == 0) begin
            period_s = number;
            seen_period = line_number;
          end else if (key == "periods" && seen_periods == 0) begin
            periods = $rtoi(number);
            seen_periods = line_number;
          end else if (key == "record_from" && seen_record == 0) begin
            record_from = $rtoi(number);
            seen_record = line_number;
          end else if (key == "measure_s" && seen_measure == 0) begin
            measure_s = number;
            seen_measure = line_number;
          end else if (key == "input_step_s" && seen_step == 0) begin
            input_step_s = number;
            seen_step = line_number;
          end else begin
            $fatal(1, "tb_neesa: %s line %0d: unknown or repeated key %s", file, line_number, key);
          end
        end
      end
    end
    $fclose(fd);

    if (points > 0) $fatal(1, "tb_neesa: %s: pwl ends %0d points short", file, points);
    if (seen_period == 0 || seen_periods == 0 || seen_record == 0 || seen_measure == 0
        || seen_step == 0 || seen_shape == 0)
      $fatal(1, "tb_neesa: %s: needs period_s, periods, record_from, measure_s, input_step_s and a pwl or tone",
             file);
    if (period_s <= 0.0 || input_step_s <= 0.0 || periods < 1 || record_from < 0)
      $fatal(1, "tb_neesa: %s: period_s, input_step_s and periods must be positive", file);
    if (measure_s < 0.0 || measure_s >= period_s)
      $fatal(1, "tb_neesa: %s: measure_s must lie within the period", file);
  endtask

  task automatic wait_until(input real time_s);
    if (time_s > $realtime) #(time_s - $realtime);
  endtask

  // end of the time step
  reg marker = 1'b0;

  task wait_time_step;
    marker <= !marker;
    @(marker);
  endtask

  // output checks
  task check_outputs;
    if ($isunknown(f2e)) $fatal(1, "tb_neesa: f2e is %b at %g s", f2e, $realtime);
    if (!(outp - outp == 0.0)) $fatal(1, "tb_neesa: outp is not a finite number at %g s", $realtime);
    if (!(outn - outn == 0.0)) $fatal(1, "tb_neesa: outn is not a finite number at %g s", $realtime);
  endtask

  always @(outp or outn or f2e) check_outputs;

  always @(dut.samples) begin : collect
    integer period;
    period = $rtoi($floor(dut.sample_time_s / period_s));
    if (dut.samples > 0 && period >= 0 && period < periods) begin
      sample_time[period] = dut.sample_time_s;
      tracked[period] = dut.tracked_v;
      sampled[period] = 1'b1;
    end
  end

  initial begin
    integer fd, k;
    real end_s;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_neesa: +params=FILE missing");
    if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "tb_neesa: +stimulus=FILE missing");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_neesa: +out=FILE missing");
    if (!$value$plusargs("noise=%d", noise)) $fatal(1, "tb_neesa: +noise=0|1 missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_neesa: +seed=N missing");
    if (noise != 0 && noise != 1) $fatal(1, "tb_neesa: +noise must be 0 or 1");
    if (!$value$plusargs("wave=%s", wave_file)) wave_file = "";

    dut.configure(params_file, noise, seed);
    read_stimulus(stimulus_file);
    sample_time = new[periods];
    tracked = new[periods];
    held = new[periods];
    sampled = new[periods];
    end_s = periods * period_s;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "tb_neesa: cannot write %s", out_file);

    wait_time_step;
    check_outputs;

    fork
      // input
      begin : drive
        integer n, steps, segment, last;
        real time_s, x, radians_per_s;
        segment = 0;
        last = pwl_time.size() - 1;
        radians_per_s = 2.0 * 3.14159265358979323846 * tone_frequency;
        steps = $rtoi($floor(end_s / input_step_s + 1e-6));
        for (n = 0; n <= steps; n++) begin
          time_s = n * input_step_s;
          if (time_s > $realtime) #(time_s - $realtime);
          if (tone) begin
            x = tone_amplitude * $sin(radians_per_s * time_s + tone_phase);
          end else begin
            while (segment < last && pwl_time[segment+1] <= time_s) segment++;
            x = pwl_value[segment];
            if (segment < last && time_s > pwl_time[segment])
              x = x + (time_s - pwl_time[segment]) * (pwl_value[segment+1] - x)
                  / (pwl_time[segment+1] - pwl_time[segment]);
          end
          inp = vcm + x / 2;
          inn = vcm - x / 2;

          // skip steps that would repeat a flat stretch
          if (!tone) begin
            if (segment == last && time_s >= pwl_time[last])
              n = steps;
            else if (segment < last && time_s >= pwl_time[segment]
                && pwl_value[segment+1] == pwl_value[segment]
                && $floor(pwl_time[segment+1] / input_step_s) - 1 > n)
              n = $rtoi($floor(pwl_time[segment+1] / input_step_s)) - 1;
          end
        end
      end

      // clock
      begin : clock
        integer period;
        for (period = 0; period < periods; period++) begin
          wait_until((period + 0.5) * period_s);
          clk = 1'b0;
          wait_until((period + 1) * period_s);
          clk = 1'b1;
        end
      end

      // held values
      begin : measure
        integer period;
        for (period = record_from; period < periods; period++) begin
          wait_until(period * period_s + measure_s);
          wait_time_step;
          held[period] = outp - outn;
        end
      end

      // waveform
      begin : waveform
        integer wave, n, steps;
        if (wave_file != "") begin
          steps = $rtoi($floor(end_s / 1e-10 + 1e-6));
          wave = $fopen(wave_file, "w");
          if (wave == 0) $fatal(1, "tb_neesa: cannot write %s", wave_file);
          for (n = 0; n <= steps; n++) begin
            wait_until(n * 1e-10);
            wait_time_step;
            $fdisplay(wave, "%.12e %.12e", $realtime, outp - outn);
          end
          $fclose(wave);
        end
      end
    join

    for (k = record_from; k < periods; k++) begin
      if (!sampled[k]) $fatal(1, "tb_neesa: no sample in period %0d", k);
      $fdisplay(fd, "%0d %.12e %.12e %.12e", k, sample_time[k], tracked[k], held[k]);
    end
    $fclose(fd);
    $finish;
  end
endmodule
