// eggzero real-number model

`timescale 1ns / 1ps

module eggzero_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] vinp,
    input  logic [63:0] vinn,
    output logic [9:0]  data,
    output logic        done
);

  localparam int BITS = 10;
  localparam int PLATES = BITS + 1;
  localparam int TERMINATING = BITS;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real PI = 3.14159265358979323846;

  // Parameter keys
  // Keys 0 to 21 are the capacitors, positive side first, bits 9 to 0 and then the terminating unit.
  localparam int CAPACITORS = 2 * PLATES;
  localparam int KEY_CORNER = CAPACITORS;
  localparam int KEY_TEMPERATURE = CAPACITORS + 1;
  localparam int KEY_REFP = CAPACITORS + 2;
  localparam int KEY_REFN = CAPACITORS + 3;
  localparam int KEY_VCM = CAPACITORS + 4;
  localparam int KEY_TOP_P = CAPACITORS + 5;
  localparam int KEY_TOP_N = CAPACITORS + 6;
  localparam int KEY_OFFSET = CAPACITORS + 7;
  localparam int KEY_NOISE = CAPACITORS + 8;
  localparam int KEY_SEED = CAPACITORS + 9;
  localparam int KEY_TAU = CAPACITORS + 10;
  localparam int KEYS = CAPACITORS + 11;

  string      keys[KEYS];
  int         seen[KEYS];
  string      words[$];
  string      path;
  int         line_number;

  // Parameters
  string      corner;
  real        temperature_c;
  real        refp_v;
  real        refn_v;
  real        vcm_v;
  real        cap_p_ff[PLATES];
  real        cap_n_ff[PLATES];
  real        top_p_ff;
  real        top_n_ff;
  real        offset_mv;
  real        noise_mv;
  real        tau_v[$];
  real        tau_ns[$];
  longint unsigned random_state;

  // Analog state
  real        plate_p[PLATES];
  real        plate_n[PLATES];
  real        total_p_ff;
  real        total_n_ff;
  real        charge_p;
  real        charge_n;
  realtime    track_start;
  bit         tracking = 1'b0;
  bit         loaded = 1'b0;

  logic       dec = 1'b0;
  logic       phi_s;
  logic       phi_top;
  logic       phi_az;
  logic       latch_en;
  logic [9:0] up;
  logic [9:0] dn;
  logic       drv;

  sar_control control (
      .clk(clk),
      .rst_n(rst_n),
      .dec(dec),
      .phi_s(phi_s),
      .phi_top(phi_top),
      .phi_az(phi_az),
      .latch_en(latch_en),
      .up(up),
      .dn(dn),
      .drv(drv),
      .data(data),
      .done(done)
  );

  // Stop on a bad parameter file
  function automatic void reject(string message);
    if (line_number > 0) $fatal(1, "eggzero_model: %s line %0d: %s", path, line_number, message);
    else $fatal(1, "eggzero_model: %s: %s", path, message);
  endfunction

  // Split a line into words, dropping any comment
  function automatic void split_line(string line);
    int  start;
    bit  comment;
    byte character;
    words.delete();
    start = -1;
    comment = 1'b0;
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : 8'h20;
      if (character == "#") comment = 1'b1;
      if (comment || character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // Check a decimal number with an optional exponent
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // Read word i as a number
  function automatic real number(int i);
    if (!is_number(words[i])) reject($sformatf("'%s' is not a number", words[i]));
    return words[i].atoreal();
  endfunction

  // Read word i as a positive number
  function automatic real positive(int i);
    real value;
    value = number(i);
    if (value <= 0.0) reject($sformatf("%s must be positive, not %s", words[0], words[i]));
    return value;
  endfunction

  // Name every key
  function automatic void name_keys();
    string names[PLATES];
    for (int bit_index = 0; bit_index < BITS; bit_index++) names[bit_index] = $sformatf("%0d", BITS - 1 - bit_index);
    names[PLATES-1] = "t";
    for (int i = 0; i < PLATES; i++) begin
      keys[i] = {"cap_p", names[i], "_ff"};
      keys[PLATES+i] = {"cap_n", names[i], "_ff"};
    end
    keys[KEY_CORNER] = "corner";
    keys[KEY_TEMPERATURE] = "temperature_c";
    keys[KEY_REFP] = "refp_v";
    keys[KEY_REFN] = "refn_v";
    keys[KEY_VCM] = "vcm_v";
    keys[KEY_TOP_P] = "top_p_ff";
    keys[KEY_TOP_N] = "top_n_ff";
    keys[KEY_OFFSET] = "offset_mv";
    keys[KEY_NOISE] = "noise_mv";
    keys[KEY_SEED] = "seed";
    keys[KEY_TAU] = "tau";
  endfunction

  // Store one parameter line
  // Array index i of cap_p_ff and cap_n_ff is bit i, and index 10 the terminating unit.
  function automatic void store(int key);
    int want;
    want = (key == KEY_TAU) ? 3 : 2;
    if (words.size() != want) reject($sformatf("%s takes %0d value(s), found %0d", words[0], want - 1, words.size() - 1));
    if (key != KEY_TAU && seen[key] > 0) reject($sformatf("%s is given twice", words[0]));
    seen[key]++;

    if (key < PLATES) cap_p_ff[(key == PLATES - 1) ? TERMINATING : BITS - 1 - key] = positive(1);
    else if (key < CAPACITORS) cap_n_ff[(key == CAPACITORS - 1) ? TERMINATING : CAPACITORS - 2 - key] = positive(1);

    case (key)
      KEY_CORNER: corner = words[1];
      KEY_TEMPERATURE: begin
        temperature_c = number(1);
        if (temperature_c <= -ZERO_CELSIUS) reject("temperature_c is below absolute zero");
      end
      KEY_REFP: refp_v = number(1);
      KEY_REFN: refn_v = number(1);
      KEY_VCM: vcm_v = number(1);
      KEY_TOP_P: begin
        top_p_ff = number(1);
        if (top_p_ff < 0.0) reject("top_p_ff must not be negative");
      end
      KEY_TOP_N: begin
        top_n_ff = number(1);
        if (top_n_ff < 0.0) reject("top_n_ff must not be negative");
      end
      KEY_OFFSET: offset_mv = number(1);
      KEY_NOISE: begin
        noise_mv = number(1);
        if (noise_mv < 0.0) reject("noise_mv must not be negative");
      end
      KEY_SEED: begin
        if (words[1].len() > 9 || !is_number(words[1]) || words[1].atoi() < 0 || words[1] != $sformatf("%0d", words[1].atoi()))
          reject($sformatf("seed '%s' is not a whole number from 0 to 999999999", words[1]));
        random_state = 64'(words[1].atoi());
      end
      KEY_TAU: begin
        tau_v.push_back(number(1));
        tau_ns.push_back(positive(2));
        if (tau_v.size() > 1 && tau_v[tau_v.size()-1] <= tau_v[tau_v.size()-2])
          reject("tau rows must rise in input voltage");
      end
      default: ;
    endcase
  endfunction

  // Read the parameter file
  task automatic read_parameters();
    int    handle;
    string line;
    int    key;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "eggzero_model: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "eggzero_model: cannot open parameter file %s", path);
    name_keys();
    foreach (seen[i]) seen[i] = 0;
    line_number = 0;

    while ($fgets(line, handle) > 0) begin
      line_number++;
      split_line(line);
      if (words.size() == 0) continue;
      key = -1;
      foreach (keys[i]) if (words[0] == keys[i]) key = i;
      if (key < 0) reject($sformatf("unknown key '%s'", words[0]));
      store(key);
    end
    $fclose(handle);

    // Check that every key was given
    line_number = 0;
    foreach (keys[i]) if (seen[i] == 0) reject($sformatf("missing key '%s'", keys[i]));
    if (tau_v.size() < 2) reject($sformatf("%0d tau row(s), at least two are needed", tau_v.size()));
  endtask

  // Draw a uniform number in (0, 1)
  // SplitMix64, so that Icarus and Verilator draw the same sequence from the same seed.
  function automatic real uniform();
    longint unsigned mixed;
    random_state += 64'h9E37_79B9_7F4A_7C15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a standard normal number
  // Draw the two uniform numbers in separate statements, because their order inside one
  // expression is up to the simulator.
  function automatic real gaussian();
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  // Interpolate the tracking time constant
  // Beyond the table the end rows hold.
  function automatic real tau_at(real volts);
    int last;
    last = tau_v.size() - 1;
    if (volts <= tau_v[0]) return tau_ns[0];
    if (volts >= tau_v[last]) return tau_ns[last];
    for (int i = 0; i < last; i++) begin
      if (volts <= tau_v[i+1])
        return tau_ns[i] + (tau_ns[i+1] - tau_ns[i]) * (volts - tau_v[i]) / (tau_v[i+1] - tau_v[i]);
    end
    return tau_ns[last];
  endfunction

  // Move the tracking plates to now
  function automatic void follow_inputs();
    real input_p;
    real input_n;
    real elapsed;
    input_p = $bitstoreal(vinp);
    input_n = $bitstoreal(vinn);
    elapsed = $realtime - track_start;
    for (int i = 0; i < PLATES; i++) begin
      plate_p[i] = input_p + (plate_p[i] - input_p) * $exp(-elapsed / tau_at(input_p));
      plate_n[i] = input_n + (plate_n[i] - input_n) * $exp(-elapsed / tau_at(input_n));
    end
    track_start = $realtime;
  endfunction

  // Compute the top plates' voltages from their charge
  function automatic real top_voltage(bit negative);
    real sum;
    sum = negative ? charge_n : charge_p;
    for (int i = 0; i < PLATES; i++) sum += negative ? cap_n_ff[i] * plate_n[i] : cap_p_ff[i] * plate_p[i];
    return sum / (negative ? total_n_ff : total_p_ff);
  endfunction

  initial begin
    read_parameters();
    total_p_ff = top_p_ff;
    total_n_ff = top_n_ff;
    for (int i = 0; i < PLATES; i++) begin
      total_p_ff += cap_p_ff[i];
      total_n_ff += cap_n_ff[i];
      plate_p[i] = vcm_v;
      plate_n[i] = vcm_v;
    end
    loaded = 1'b1;
    $display("eggzero_model: corner %s, %.1f C, seed %0d, %0d tau rows, from %s", corner, temperature_c, random_state,
             tau_v.size(), path);
  end

  // Drive the bottom plates
  // While DRV is high, DN is the complement of UP, and the terminating unit sits on REFN on the
  // positive side and on REFP on the negative side. Low DRV leaves the plates where they are.
  always @(up or dn or drv) begin
    if (loaded && drv === 1'b1) begin
      for (int i = 0; i < BITS; i++) begin
        plate_p[i] = (up[i] === 1'b1) ? refp_v : refn_v;
        plate_n[i] = (dn[i] === 1'b1) ? refp_v : refn_v;
      end
      plate_p[TERMINATING] = refn_v;
      plate_n[TERMINATING] = refp_v;
      track_start = $realtime;
    end
  end

  // Track the inputs while PHI_S is closed
  always @(posedge phi_s) begin
    track_start = $realtime;
    tracking = 1'b1;
  end

  always @(negedge phi_s) begin
    if (tracking) follow_inputs();
    tracking = 1'b0;
  end

  // Sample on the top plates when PHI_TOP opens
  // The top plates leave VCM with kT/C noise, and from then on each keeps its charge.
  always @(negedge phi_top) begin
    real sigma_p;
    real sigma_n;
    if (tracking) follow_inputs();
    sigma_p = $sqrt(BOLTZMANN * (temperature_c + ZERO_CELSIUS) / (total_p_ff * 1e-15));
    sigma_n = $sqrt(BOLTZMANN * (temperature_c + ZERO_CELSIUS) / (total_n_ff * 1e-15));
    charge_p = total_p_ff * (vcm_v + sigma_p * gaussian());
    charge_n = total_n_ff * (vcm_v + sigma_n * gaussian());
    for (int i = 0; i < PLATES; i++) begin
      charge_p -= cap_p_ff[i] * plate_p[i];
      charge_n -= cap_n_ff[i] * plate_n[i];
    end
  end

  // Fire the latch
  // The comparator's positive input is the negative top plate, which rises with the input in
  // bottom-plate sampling. The offset is the trip point, the input difference at which DEC flips.
  always @(negedge clk) begin
    real top_p;
    real top_n;
    real noise_v;
    if (latch_en === 1'b1) begin
      top_p = vcm_v;
      top_n = vcm_v;
      if (phi_top !== 1'b1) begin
        top_p = top_voltage(1'b0);
        top_n = top_voltage(1'b1);
      end
      noise_v = noise_mv * 1e-3 * gaussian();
      dec <= (top_n - top_p - offset_mv * 1e-3 + noise_v >= 0.0);
    end
  end

endmodule
