// Channel behavioural model

// text helpers for the parameter and stimulus files
package noonshaper_text;

  // space, tab, line feed and carriage return, as codes because Icarus reads "\r" as "r"
  function automatic bit is_blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // word number index of a line (from 0), or "" when the line has fewer words
  function automatic string word(string line, int index);
    int position = 0;
    int first;
    for (int count = 0; count <= index; count++) begin
      while (position < line.len() && is_blank(line[position]))
        position++;
      first = position;
      while (position < line.len() && !is_blank(line[position]))
        position++;
    end
    if (position == first)
      return "";
    return line.substr(first, position - 1);
  endfunction

  // a decimal number as C reads it (1, -2.5, .5, 5., 1e-3), but no nan, inf or hex
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  // a sample name (held_2, before_1.5), which begins with a letter or an underscore
  function automatic bit is_name(string text);
    if (text.len() == 0 || is_digit(text[0]) || text[0] == "." || text[0] == "-")
      return 0;
    for (int position = 0; position < text.len(); position++) begin
      if (!(is_digit(text[position]) || text[position] == "_" || text[position] == "."
            || text[position] == "-"
            || (text[position] >= "a" && text[position] <= "z")
            || (text[position] >= "A" && text[position] <= "Z")))
        return 0;
    end
    return 1;
  endfunction

endpackage

// Rational section
//   H(s) = (n0 + n1 s + ... + n5 s^5) / (1 + d1 s + ... + d5 s^5), s in 1/ns
// Every bank (gain or code) has its own coefficients and all share one state, which is
// kept when the bank switches. Four poles near 1/175 ns lose about 3e-5 of a step to
// rounding in this direct form, while the bilinear transform alone is within 1e-7.
module rational_section #(
  parameter int BANKS = 1,
  parameter real STEP_NS = 0.25
) ();

  localparam int ORDER = 5;

  real b[BANKS][ORDER + 1];
  real a[BANKS][ORDER + 1];
  real state[ORDER];

  // s-domain coefficients of the bank being loaded
  real numerator[ORDER + 1];
  real denominator[ORDER + 1];

  // coefficient of z^-j in (1 - z^-1)^k (1 + z^-1)^(order - k)
  function automatic int expansion(int order, int k, int j);
    int sum = 0;
    for (int i = 0; i <= k && i <= j; i++) begin
      if (j - i <= order - k)
        sum += (i % 2 == 1 ? -1 : 1) * binomial(k, i) * binomial(order - k, j - i);
    end
    return sum;
  endfunction

  function automatic int binomial(int n, int k);
    int result = 1;
    for (int i = 1; i <= k; i++)
      result = result * (n - k + i) / i;
    return result;
  endfunction

  // discretise one bank by the bilinear transform
  task automatic discretise(input int bank, input string label);
    real warp;
    real scale;
    int order = 1;

    // Use the section's own order. Padding a low-order section up to ORDER puts a
    // multiple zero and pole at z = -1, and a cluster of roots like that loses
    // accuracy to rounding in the direct form.
    for (int k = 2; k <= ORDER; k++)
      if (numerator[k] != 0.0 || denominator[k] != 0.0)
        order = k;

    // substitute s = (2/T)(1 - z^-1)/(1 + z^-1) and multiply by (1 + z^-1)^order
    for (int j = 0; j <= ORDER; j++) begin
      b[bank][j] = 0.0;
      a[bank][j] = 0.0;
      warp = 1.0;
      for (int k = 0; k <= order && j <= order; k++) begin
        b[bank][j] += numerator[k] * warp * expansion(order, k, j);
        a[bank][j] += denominator[k] * warp * expansion(order, k, j);
        warp *= 2.0 / STEP_NS;
      end
    end

    // normalise by the z^0 denominator coefficient
    if (a[bank][0] == 0.0)
      $fatal(1, "ERROR: %s has a pole at s = 2/STEP_NS and cannot be discretised", label);
    scale = a[bank][0];
    for (int j = 0; j <= ORDER; j++) begin
      b[bank][j] /= scale;
      a[bank][j] /= scale;
    end
  endtask

  task automatic clear();
    for (int j = 0; j < ORDER; j++)
      state[j] = 0.0;
  endtask

  // step once in direct form II transposed
  // The step tasks are static because automatic ones run a third slower in Icarus.
  task advance(input int bank, input real x, output real y);
    y = b[bank][0] * x + state[0];
    state[0] = b[bank][1] * x - a[bank][1] * y + state[1];
    state[1] = b[bank][2] * x - a[bank][2] * y + state[2];
    state[2] = b[bank][3] * x - a[bank][3] * y + state[3];
    state[3] = b[bank][4] * x - a[bank][4] * y + state[4];
    state[4] = b[bank][5] * x - a[bank][5] * y;
  endtask

endmodule

// Channel with its preamplifier, integrator and follower, band-pass stage, baseline holder and peak detector
module noonshaper ();
  import noonshaper_text::*;

  localparam real STEP_NS = 0.25;
  localparam real PE_PC = 0.16;
  localparam int CODES = 7;
  localparam int PARAMETERS = 1 + 2 * 13 + 5 + 5 + CODES * 22 + 4 + 2 + 10;

  // pins
  int code;
  int gain;
  bit reset;
  bit hold;

  // node excursions from their baselines, and OUT absolute
  real csa;
  real fvf;
  real sh;
  real out;

  // charge that arrives in the next step, and a DC input current beside it
  real charge_pc;
  real dc_a;

  // baseline servo: hold node excursion and the sink current it adds at IN
  real servo_hold_v;
  real servo_a;

  // baseline holder: hold node excursion and the band-pass reference behind the vcm filter
  real blh_hold_v;
  real blh_reference_v;

  // parameter file
  string names[PARAMETERS];
  real values[PARAMETERS];
  bit given[PARAMETERS];

  // figures used in every step
  real vcm_v;
  real fvf_low_v;
  real fvf_high_v;
  real shaper_low_v;
  real shaper_high_v;
  real shaper_k2;
  real shaper_k3;
  real pd_gain;
  real pd_k2;
  real pd_offset_v;
  real pd_track_offset_v;
  real pd_high_v;
  real track_fraction;
  real reset_fraction;
  real sink_step_v;
  real droop_step_v;
  real servo_pull_a;
  real servo_leak_a;
  real servo_width_v;
  real servo_centre_v;
  real servo_step_per_a;
  real servo_gm_s;
  real blh_push_a;
  real blh_leak_a;
  real blh_width_v;
  real blh_centre_v;
  real blh_step_per_a;
  real blh_ref_gain;

  rational_section #(.BANKS(2), .STEP_NS(STEP_NS)) preamp_decay ();
  rational_section #(.BANKS(2), .STEP_NS(STEP_NS)) preamp_lag ();
  rational_section #(.BANKS(CODES), .STEP_NS(STEP_NS)) integrator ();
  rational_section #(.BANKS(CODES), .STEP_NS(STEP_NS)) bandpass ();
  rational_section #(.BANKS(1), .STEP_NS(STEP_NS)) vcm_filter ();

  // list the required names
  task automatic name_section(input string prefix, inout int index);
    for (int k = 0; k <= 5; k++)
      names[index++] = $sformatf("%s_n%0d", prefix, k);
    for (int k = 1; k <= 5; k++)
      names[index++] = $sformatf("%s_d%0d", prefix, k);
  endtask

  task automatic name_parameters();
    int index = 0;
    names[index++] = "vcm_v";
    for (int g = 0; g <= 1; g++) begin
      names[index++] = $sformatf("preamp_g%0d_rf_ohm", g);
      names[index++] = $sformatf("preamp_g%0d_decay_ns", g);
      name_section($sformatf("preamp_g%0d_lag", g), index);
    end
    names[index++] = "servo_pull_a";
    names[index++] = "servo_leak_a";
    names[index++] = "servo_width_v";
    names[index++] = "servo_hold_f";
    names[index++] = "servo_gm_s";
    names[index++] = "blh_push_a";
    names[index++] = "blh_leak_a";
    names[index++] = "blh_width_v";
    names[index++] = "blh_hold_f";
    names[index++] = "blh_vcm_ns";
    names[index++] = "blh_ref_gain";
    for (int c = 1; c <= CODES; c++) begin
      name_section($sformatf("integrator_c%0d", c), index);
      name_section($sformatf("bandpass_c%0d", c), index);
    end
    names[index++] = "fvf_low_v";
    names[index++] = "fvf_high_v";
    names[index++] = "shaper_low_v";
    names[index++] = "shaper_high_v";
    names[index++] = "shaper_k2_per_v";
    names[index++] = "shaper_k3_per_v2";
    names[index++] = "pd_gain";
    names[index++] = "pd_k2_per_v";
    names[index++] = "pd_offset_v";
    names[index++] = "pd_track_offset_v";
    names[index++] = "pd_track_ns";
    names[index++] = "pd_reset_ns";
    names[index++] = "pd_sink_v_per_us";
    names[index++] = "pd_droop_v_per_us";
    names[index++] = "pd_high_v";
    if (index != PARAMETERS)
      $fatal(1, "ERROR: %0d parameter names listed, %0d expected", index, PARAMETERS);
  endtask

  function automatic int find_parameter(string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  function automatic real parameter_value(string name);
    int index = find_parameter(name);
    if (index < 0)
      $fatal(1, "ERROR: no parameter %s", name);
    return values[index];
  endfunction

  // read the parameter file named by +params=PATH
  task automatic read_parameters();
    string path;
    string line;
    string name;
    string value;
    string missing;
    int handle;
    int line_number = 0;
    int index;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ERROR: no parameter file, give +params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "ERROR: cannot open parameter file %s", path);
    for (index = 0; index < PARAMETERS; index++)
      given[index] = 0;

    while ($fgets(line, handle) > 0) begin
      line_number++;
      name = word(line, 0);
      if (name == "" || name[0] == "#")
        continue;
      value = word(line, 1);
      if (value == "" || word(line, 2) != "")
        $fatal(1, "ERROR: %s line %0d: expected a name and a value", path, line_number);
      index = find_parameter(name);
      if (index < 0)
        $fatal(1, "ERROR: %s line %0d: unknown parameter %s", path, line_number, name);
      if (given[index])
        $fatal(1, "ERROR: %s line %0d: %s is given twice", path, line_number, name);
      if (!is_number(value))
        $fatal(1, "ERROR: %s line %0d: value '%s' of %s is not a number", path, line_number, value, name);
      values[index] = value.atoreal();
      given[index] = 1;
    end
    $fclose(handle);

    // name every parameter that is missing
    missing = "";
    for (index = 0; index < PARAMETERS; index++)
      if (!given[index])
        missing = {missing, " ", names[index]};
    if (missing != "")
      $fatal(1, "ERROR: %s lacks%s", path, missing);
  endtask

  function automatic real numerator_term(string prefix, int power);
    return parameter_value($sformatf("%s_n%0d", prefix, power));
  endfunction

  function automatic real denominator_term(string prefix, int power);
    return parameter_value($sformatf("%s_d%0d", prefix, power));
  endfunction

  function automatic real positive(string name);
    real value = parameter_value(name);
    if (!(value > 0.0))
      $fatal(1, "ERROR: %s must be positive, not %g", name, value);
    return value;
  endfunction

  // read the parameters, build the filters and put the channel at rest
  task automatic start();
    real rf_ohm;
    real decay_ns;
    string prefix;
    name_parameters();
    read_parameters();

    // discretise the preamplifier, -Rf / (1 + s Rf Cf), and its lag
    for (int g = 0; g <= 1; g++) begin
      rf_ohm = positive($sformatf("preamp_g%0d_rf_ohm", g));
      decay_ns = positive($sformatf("preamp_g%0d_decay_ns", g));
      for (int k = 0; k <= 5; k++) begin
        preamp_decay.numerator[k] = k == 0 ? -rf_ohm : 0.0;
        preamp_decay.denominator[k] = k == 0 ? 1.0 : k == 1 ? decay_ns : 0.0;
      end
      preamp_decay.discretise(g, $sformatf("preamp_g%0d decay", g));
      prefix = $sformatf("preamp_g%0d_lag", g);
      for (int k = 0; k <= 5; k++) begin
        preamp_lag.numerator[k] = numerator_term(prefix, k);
        preamp_lag.denominator[k] = k == 0 ? 1.0 : denominator_term(prefix, k);
      end
      preamp_lag.discretise(g, prefix);
    end

    // discretise the integrator and band-pass banks
    for (int c = 1; c <= CODES; c++) begin
      prefix = $sformatf("integrator_c%0d", c);
      for (int k = 0; k <= 5; k++) begin
        integrator.numerator[k] = numerator_term(prefix, k);
        integrator.denominator[k] = k == 0 ? 1.0 : denominator_term(prefix, k);
      end
      integrator.discretise(c - 1, prefix);
      prefix = $sformatf("bandpass_c%0d", c);
      for (int k = 0; k <= 5; k++) begin
        bandpass.numerator[k] = numerator_term(prefix, k);
        bandpass.denominator[k] = k == 0 ? 1.0 : denominator_term(prefix, k);
      end
      bandpass.discretise(c - 1, prefix);
    end

    // take the clip levels and the peak detector figures
    vcm_v = parameter_value("vcm_v");
    fvf_low_v = parameter_value("fvf_low_v");
    fvf_high_v = parameter_value("fvf_high_v");
    shaper_low_v = parameter_value("shaper_low_v");
    shaper_high_v = parameter_value("shaper_high_v");
    if (!(fvf_low_v < fvf_high_v))
      $fatal(1, "ERROR: fvf_low_v %g must lie below fvf_high_v %g", fvf_low_v, fvf_high_v);
    if (!(shaper_low_v < shaper_high_v))
      $fatal(1, "ERROR: shaper_low_v %g must lie below shaper_high_v %g", shaper_low_v, shaper_high_v);
    pd_gain = parameter_value("pd_gain");

    // take the static transfers, which must rise over the whole swing
    shaper_k2 = parameter_value("shaper_k2_per_v");
    shaper_k3 = parameter_value("shaper_k3_per_v2");
    pd_k2 = parameter_value("pd_k2_per_v");
    if (!rises(shaper_k2, shaper_k3, shaper_low_v, shaper_high_v))
      $fatal(1, "ERROR: the shaper transfer (shaper_k2_per_v %g, shaper_k3_per_v2 %g) does not rise over %g to %g V",
             shaper_k2, shaper_k3, shaper_low_v, shaper_high_v);
    if (!rises(pd_k2, 0.0, shaper_low_v, shaper_high_v))
      $fatal(1, "ERROR: the peak detector transfer (pd_k2_per_v %g) does not rise over %g to %g V",
             pd_k2, shaper_low_v, shaper_high_v);
    pd_offset_v = parameter_value("pd_offset_v");
    pd_track_offset_v = parameter_value("pd_track_offset_v");
    pd_high_v = parameter_value("pd_high_v");
    track_fraction = 1.0 - $exp(-STEP_NS / positive("pd_track_ns"));
    reset_fraction = 1.0 - $exp(-STEP_NS / positive("pd_reset_ns"));
    sink_step_v = parameter_value("pd_sink_v_per_us") * STEP_NS / 1000.0;
    if (sink_step_v < 0.0)
      $fatal(1, "ERROR: pd_sink_v_per_us must not be negative");
    droop_step_v = parameter_value("pd_droop_v_per_us") * STEP_NS / 1000.0;

    // take the servo, whose pull-back on the hold node equals its leak at csa = 0
    servo_pull_a = positive("servo_pull_a");
    servo_leak_a = positive("servo_leak_a");
    if (!(servo_leak_a < servo_pull_a))
      $fatal(1, "ERROR: servo_leak_a %g must lie below servo_pull_a %g", servo_leak_a, servo_pull_a);
    servo_width_v = positive("servo_width_v");
    servo_centre_v = servo_width_v * $ln(servo_pull_a / servo_leak_a - 1.0);
    servo_step_per_a = STEP_NS * 1e-9 / positive("servo_hold_f");
    servo_gm_s = parameter_value("servo_gm_s");
    if (servo_gm_s < 0.0)
      $fatal(1, "ERROR: servo_gm_s must not be negative");

    // take the baseline holder, whose push on the hold node equals its leak at sh = 0
    blh_push_a = positive("blh_push_a");
    blh_leak_a = positive("blh_leak_a");
    if (!(blh_leak_a < blh_push_a))
      $fatal(1, "ERROR: blh_leak_a %g must lie below blh_push_a %g", blh_leak_a, blh_push_a);
    blh_width_v = positive("blh_width_v");
    blh_centre_v = -blh_width_v * $ln(blh_push_a / blh_leak_a - 1.0);
    blh_step_per_a = STEP_NS * 1e-9 / positive("blh_hold_f");
    for (int k = 0; k <= 5; k++) begin
      vcm_filter.numerator[k] = k == 0 ? 1.0 : 0.0;
      vcm_filter.denominator[k] = k == 0 ? 1.0 : k == 1 ? positive("blh_vcm_ns") : 0.0;
    end
    vcm_filter.discretise(0, "blh vcm filter");
    blh_ref_gain = positive("blh_ref_gain");

    // start at rest with code 1, GAIN 0, RESET asserted and OUT at the pedestal
    preamp_decay.clear();
    preamp_lag.clear();
    integrator.clear();
    bandpass.clear();
    vcm_filter.clear();
    code = 1;
    gain = 0;
    reset = 1;
    hold = 0;
    charge_pc = 0.0;
    dc_a = 0.0;
    servo_hold_v = 0.0;
    servo_a = 0.0;
    blh_hold_v = 0.0;
    blh_reference_v = 0.0;
    csa = 0.0;
    fvf = 0.0;
    sh = 0.0;
    out = pedestal();
  endtask

  function real pedestal();
    return vcm_v + pd_offset_v;
  endfunction

  // check that v (1 + k2 v + k3 v^2) rises everywhere from low to high
  function automatic bit rises(real k2, real k3, real low, real high);
    real vertex;
    if (slope(k2, k3, low) <= 0.0 || slope(k2, k3, high) <= 0.0)
      return 0;
    if (k3 != 0.0) begin
      vertex = -k2 / (3.0 * k3);
      if (vertex > low && vertex < high && slope(k2, k3, vertex) <= 0.0)
        return 0;
    end
    return 1;
  endfunction

  function automatic real slope(real k2, real k3, real level);
    return 1.0 + 2.0 * k2 * level + 3.0 * k3 * level * level;
  endfunction

  // apply a static transfer to a linear excursion
  function real transfer(real linear, real k2, real k3);
    return linear * (1.0 + k2 * linear + k3 * linear * linear);
  endfunction

  function real clip(real value, real low, real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // an event of so many photoelectrons in the next step
  task automatic inject(input real photoelectrons);
    charge_pc += photoelectrons * PE_PC;
  endtask

  // advance one step of STEP_NS
  task advance();
    real current_a;
    real decayed;
    real integrated;
    real shaped;
    real target;

    // deliver the charge as one step of current
    current_a = charge_pc * 1e-12 / (STEP_NS * 1e-9);
    charge_pc = 0.0;

    // preamplifier, less the servo's added sink at IN
    preamp_decay.advance(gain, current_a + dc_a - servo_a, decayed);
    preamp_lag.advance(gain, decayed, csa);

    // Servo: the pull-back raises the hold node while csa is above its centre, the
    // leak lowers it always, and a lower hold node sinks more at IN.
    servo_hold_v += (servo_pull_a / (1.0 + $exp(-(csa - servo_centre_v) / servo_width_v)) - servo_leak_a)
                    * servo_step_per_a;
    servo_a = -servo_gm_s * servo_hold_v;

    // integrator and follower
    integrator.advance(code - 1, csa, integrated);
    fvf = clip(integrated, fvf_low_v, fvf_high_v);

    // Band-pass stage with the static transfer of the chain up to sh_out. Its reference
    // reaches sh through k (1 - H), which is k (1 + G) at DC; k carries the OTA's
    // common-mode error, about 1% at ff_hot.
    bandpass.advance(code - 1, fvf - blh_ref_gain * blh_reference_v, shaped);
    sh = clip(transfer(shaped + blh_ref_gain * blh_reference_v, shaper_k2, shaper_k3), shaper_low_v, shaper_high_v);

    // Baseline holder: the push raises the hold node while sh is below its centre, the
    // leak lowers it always, and the reference follows through the vcm filter.
    blh_hold_v += (blh_push_a / (1.0 + $exp((sh - blh_centre_v) / blh_width_v)) - blh_leak_a)
                  * blh_step_per_a;
    vcm_filter.advance(0, blh_hold_v, blh_reference_v);

    // peak detector
    if (reset) begin
      out += (pedestal() - out) * reset_fraction;
    end else if (hold) begin
      out += droop_step_v;
    end else begin
      // The pedestal sits a little above the level that OUT follows on a rising input,
      // so the smallest events are lost in that step.
      target = vcm_v + pd_track_offset_v + pd_gain * transfer(sh, pd_k2, 0.0);
      if (target > out)
        out += (target - out) * track_fraction;
      else
        out = out - sink_step_v > target ? out - sink_step_v : target;
    end
    if (out > pd_high_v)
      out = pd_high_v;
  endtask

endmodule

// Channel with pins, one step of STEP_NS at every rising edge of clk
// A testbench that drives it needs delays, so build it with Verilator's --timing.
module noonshaper_pins (
  input  logic       clk,
  input  logic [2:0] tau,
  input  logic       gain,
  input  logic       hold,
  input  logic       reset,
  input  real        charge_pc,
  output real        sh,
  output real        out
);

  noonshaper core ();

  initial
    core.start();

  // take the pins, the charge of this step, and advance
  always @(posedge clk) begin
    if (tau == 3'd0)
      $fatal(1, "ERROR: TAU = 0 turns the band-pass stage off, which the model does not cover");
    core.code = int'(tau);
    core.gain = int'(gain);
    core.hold = hold;
    core.reset = reset;
    core.charge_pc += charge_pc;
    core.advance();
    sh = core.sh;
    out = core.out;
  end

endmodule
