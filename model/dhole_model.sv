`timescale 1ps/1fs

module dhole_model (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic [2:0] band,
  input  logic [3:0] icode,
  input  logic       pfd_en,
  input  logic [1:0] force_sel,
  input  logic       lock,
  input  logic [2:0] out_gate,
  input  logic       bypass,
  output logic       clk_cnt,
  output logic       fb,
  output logic       clk_2g0,
  output logic       clk_1g0,
  output logic       clk_0g5,
  output real        vctrl
);
  localparam real VCTRL_LOW = 0.40;
  localparam real VCTRL_HIGH = 1.30;
  localparam real OVERLAP_TOLERANCE = 1e-12;

  // parameter file keys, in this order
  localparam int VDD = 0;
  localparam int TEMP = 1;
  localparam int VCO_VCTRL = 2;
  localparam int VCO_BAND = 3;
  localparam int PUMP_VCTRL = 11;
  localparam int PUMP_SOURCE = 12;
  localparam int PUMP_SINK = 28;
  localparam int FILTER_R = 44;
  localparam int FILTER_C1 = 45;
  localparam int FILTER_C2 = 46;
  localparam int VFORCE_TAP = 47;
  localparam int VFORCE_R = 48;
  localparam int PFD_RESET = 49;
  localparam int DIV_DELAY = 50;
  localparam int KEYS = 51;
  localparam int MAX_VALUES = 256;

  int errors = 0;
  real vdd = 0.0;
  real temperature = 0.0;
  real reset_width = 150e-12;

  wire        pfd_up, pfd_dn;
  real        pump_current, tap_voltage, tap_conductance, v_c1;
  int         solution;
  real        origin;
  real        rate [0:1];
  real        state [0:1];
  real        drive [0:1];
  logic       phase;
  logic       vco_on;
  logic [2:0] divided;
  logic [2:0] gate_clk;
  logic [2:0] gate_pass;

  assign vco_on = vco_en === 1'b1 && bias_en === 1'b1;

  pfd_model pfd (
    .ref_clk(ref_clk), .fb(fb), .enable(pfd_en), .up(pfd_up), .dn(pfd_dn)
  );

  // crossed as in the level above: the detector's up sinks through the pump's dn
  pump_model pump (
    .up(pfd_dn), .dn(pfd_up), .icode(icode), .enable(bias_en), .vctrl(vctrl), .current(pump_current)
  );

  vforce_model vforce (
    .sel(force_sel), .tap_voltage(tap_voltage), .tap_conductance(tap_conductance)
  );

  lpf_model lpf (
    .current(pump_current), .tap_voltage(tap_voltage), .tap_conductance(tap_conductance),
    .sample({ref_clk, fb}), .vctrl(vctrl), .v_c1(v_c1),
    .solution(solution), .origin(origin), .rate(rate), .state(state), .drive(drive)
  );

  vco_model vco (
    .enable(vco_on), .pumping(pfd_up || pfd_dn), .band(band), .solution(solution), .origin(origin),
    .rate(rate), .state(state), .drive(drive), .phase(phase)
  );

  divider_model divider (
    .phase(phase), .clk_cnt(clk_cnt), .fb(fb), .divided(divided)
  );

  // VCO/2, VCO/4 and VCO/8 each through its gate, and the NAND input of its buffer
  outgate_model gate [2:0] (
    .pll(divided), .ref_clk(ref_clk), .bypass(bypass), .en(out_gate), .vco_en(vco_en),
    .clk(gate_clk), .pass(gate_pass)
  );

  assign {clk_0g5, clk_1g0, clk_2g0} = gate_clk & gate_pass;

  // parameter file

  real entry [0:KEYS-1][0:MAX_VALUES-1];
  int entry_length [0:KEYS-1];
  string load_path;
  int load_line;

  function automatic string key_name(input int index);
    if (index >= VCO_BAND && index < VCO_BAND + 8)
      return $sformatf("vco_band%0d", index - VCO_BAND);
    if (index >= PUMP_SOURCE && index < PUMP_SOURCE + 16)
      return $sformatf("pump_source%0d", index - PUMP_SOURCE);
    if (index >= PUMP_SINK && index < PUMP_SINK + 16)
      return $sformatf("pump_sink%0d", index - PUMP_SINK);
    case (index)
      VDD:        return "vdd";
      TEMP:       return "temp";
      VCO_VCTRL:  return "vco_vctrl";
      PUMP_VCTRL: return "pump_vctrl";
      FILTER_R:   return "filter_r";
      FILTER_C1:  return "filter_c1";
      FILTER_C2:  return "filter_c2";
      VFORCE_TAP: return "vforce_tap";
      VFORCE_R:   return "vforce_r";
      PFD_RESET:  return "pfd_reset";
      DIV_DELAY:  return "div_delay";
      default:    return "";
    endcase
  endfunction

  function automatic int key_index(input string key);
    for (int k = 0; k < KEYS; k++)
      if (key == key_name(k))
        return k;
    return -1;
  endfunction

  // values a key must have, 0 for a vctrl axis (2 or more)
  function automatic int expected_length(input int index);
    if (index >= VCO_BAND && index < VCO_BAND + 8)
      return entry_length[VCO_VCTRL];
    if (index >= PUMP_SOURCE && index < PUMP_SINK + 16)
      return entry_length[PUMP_VCTRL];
    if (index == VCO_VCTRL || index == PUMP_VCTRL)
      return 0;
    if (index == VFORCE_TAP)
      return 3;
    return 1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with a digit before or after the point
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      if (i >= text.len() || !is_digit(text[i]))
        return 0;
      while (i < text.len() && is_digit(text[i]))
        i++;
    end
    return i == text.len();
  endfunction

  task automatic bad_file(input string message);
    if (load_line > 0)
      $fatal(1, "dhole_model: %s:%0d: %s", load_path, load_line, message);
    else
      $fatal(1, "dhole_model: %s: %s", load_path, message);
  endtask

  // module scope, because an automatic queue crashes vvp
  string words [$];

  task automatic read_line(input string line);
    string word;
    byte c;
    int index;

    words.delete();
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : " ";
      if (c == " " || c == "\t" || c == "\n" || c == 8'd13) begin
        if (word.len() > 0)
          words.push_back(word);
        word = "";
      end else
        word = {word, string'(c)};
    end
    if (words.size() == 0)
      return;
    word = words[0];
    if (word[0] == "#")
      return;

    index = key_index(words[0]);
    if (index < 0)
      bad_file($sformatf("unknown key '%s'", words[0]));
    if (entry_length[index] >= 0)
      bad_file($sformatf("key '%s' given twice", words[0]));
    if (words.size() < 2)
      bad_file($sformatf("short line, '%s' has no value", words[0]));
    if (words.size() - 1 > MAX_VALUES)
      bad_file($sformatf("'%s' has more than %0d values", words[0], MAX_VALUES));
    for (int k = 1; k < words.size(); k++) begin
      if (!is_number(words[k]))
        bad_file($sformatf("'%s' is not a number", words[k]));
      entry[index][k - 1] = words[k].atoreal();
    end
    entry_length[index] = words.size() - 1;
  endtask

  function automatic real value(input int index, input int k = 0);
    return entry[index][k];
  endfunction

  task automatic check_file();
    int length;
    load_line = 0;

    for (int index = 0; index < KEYS; index++) begin
      if (entry_length[index] < 0) begin
        if (index != DIV_DELAY)
          bad_file($sformatf("missing key '%s'", key_name(index)));
        continue;
      end
      length = expected_length(index);
      if (length == 0 && entry_length[index] < 2)
        bad_file($sformatf("short line, '%s' needs at least 2 values", key_name(index)));
      if (length > 0 && entry_length[index] < length)
        bad_file($sformatf("short line, '%s' has %0d values, %0d expected",
                           key_name(index), entry_length[index], length));
      if (length > 0 && entry_length[index] > length)
        bad_file($sformatf("'%s' has %0d values, %0d expected", key_name(index), entry_length[index], length));
    end

    for (int k = 1; k < entry_length[VCO_VCTRL]; k++)
      if (!(value(VCO_VCTRL, k) > value(VCO_VCTRL, k - 1)))
        bad_file("vco_vctrl is not increasing");
    if (value(VCO_VCTRL, 0) > VCTRL_LOW || value(VCO_VCTRL, entry_length[VCO_VCTRL] - 1) < VCTRL_HIGH)
      bad_file($sformatf("vco_vctrl does not cover %.2f to %.2f V", VCTRL_LOW, VCTRL_HIGH));
    for (int k = 1; k < entry_length[PUMP_VCTRL]; k++)
      if (!(value(PUMP_VCTRL, k) > value(PUMP_VCTRL, k - 1)))
        bad_file("pump_vctrl is not increasing");
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < entry_length[VCO_VCTRL]; k++)
        if (!(value(VCO_BAND + b, k) > 0.0))
          bad_file($sformatf("%s holds a frequency that is not positive", key_name(VCO_BAND + b)));
    for (int index = PUMP_SOURCE; index < PUMP_SINK + 16; index++)
      for (int k = 0; k < entry_length[PUMP_VCTRL]; k++)
        if (value(index, k) < 0.0)
          bad_file($sformatf("%s holds a negative current", key_name(index)));
    for (int index = FILTER_R; index <= PFD_RESET; index++)
      for (int k = 0; k < entry_length[index]; k++)
        if (!(value(index, k) > 0.0))
          bad_file($sformatf("%s must be positive", key_name(index)));
    if (entry_length[DIV_DELAY] > 0 && value(DIV_DELAY) < 0.0)
      bad_file("div_delay is negative");
  endtask

  task automatic load(input string path);
    int file, points;
    string line;

    load_path = path;
    load_line = 0;
    for (int index = 0; index < KEYS; index++)
      entry_length[index] = -1;

    file = $fopen(path, "r");
    if (file == 0)
      bad_file("cannot open the file");
    while ($fgets(line, file) > 0) begin
      load_line++;
      read_line(line);
    end
    $fclose(file);
    check_file();

    vdd = value(VDD);
    temperature = value(TEMP);

    vco.hold();
    points = entry_length[VCO_VCTRL];
    vco.set_size(points);
    for (int k = 0; k < points; k++) begin
      vco.set_point(k, value(VCO_VCTRL, k));
      for (int b = 0; b < 8; b++)
        vco.set_frequency(b, k, value(VCO_BAND + b, k));
    end

    points = entry_length[PUMP_VCTRL];
    pump.set_size(points);
    for (int k = 0; k < points; k++) begin
      pump.set_point(k, value(PUMP_VCTRL, k));
      for (int code = 0; code < 16; code++)
        pump.set_current(code, k, value(PUMP_SOURCE + code, k), value(PUMP_SINK + code, k));
    end

    reset_width = value(PFD_RESET);
    pfd.configure(reset_width);
    divider.configure(entry_length[DIV_DELAY] > 0 ? value(DIV_DELAY) : 0.0);
    vforce.configure(value(VFORCE_TAP, 0), value(VFORCE_TAP, 1), value(VFORCE_TAP, 2), value(VFORCE_R));
    lpf.configure(value(FILTER_R), value(FILTER_C1), value(FILTER_C2));
    pump.update();
    vco.restart();
  endtask

  task automatic enable_outputs();
    divider.enable_outputs();
  endtask

  task automatic shift_frequency(input real hz);
    vco.shift_frequency(hz);
  endtask

  task automatic preset(input real v_c1_start, input real vctrl_start, input real first_fb_time);
    vco.request_edge(first_fb_time - divider.delay);
    lpf.preset(v_c1_start, vctrl_start);
  endtask

  // checks on what the transistor blocks rely on

  // vctrl is refreshed at every detector, counter and filter event, so an excursion between
  // them is seen at the next one
  logic excursion = 1'b0;
  always @(vctrl or lock) begin
    if (lock === 1'b1 && !excursion)
      assert (vctrl >= VCTRL_LOW && vctrl <= VCTRL_HIGH) else begin
        $error("dhole_model: vctrl %.4f V outside %.2f to %.2f V with lock high at %.4f ns",
               vctrl, VCTRL_LOW, VCTRL_HIGH, $realtime * 1e-3);
        errors++;
        excursion = 1'b1;
      end
    if (lock !== 1'b1 || (vctrl >= VCTRL_LOW && vctrl <= VCTRL_HIGH))
      excursion = 1'b0;
  end

  // codes are checked 1 fs after they change, so that opening the loop on the same clock edge
  // counts as open whatever the order of the updates
  logic [6:0] codes_before = 7'bx;
  logic [6:0] codes_after;
  real codes_changed;
  int code_check = 0;
  always @(band or icode) begin
    if (!$isunknown(codes_before) && !$isunknown({band, icode})) begin
      codes_after = {band, icode};
      codes_changed = $realtime * 1e-3;
      code_check <= #0.001 code_check + 1;
    end
    codes_before = {band, icode};
  end

  always @(code_check)
    assert (pfd_en === 1'b0) else begin
      $error("dhole_model: band %0d icode %0d set at %.4f ns with pfd_en %b",
             codes_after[6:4], codes_after[3:0], codes_changed, pfd_en);
      errors++;
    end

  int overlap_id = 0;
  int overlap_fire = 0;
  real overlap_start;
  always @(pfd_up or pfd_dn) begin
    overlap_id++;
    if (pfd_up === 1'b1 && pfd_dn === 1'b1) begin
      overlap_start = $realtime * 1e-3;
      overlap_fire <= #((reset_width + OVERLAP_TOLERANCE) * 1e12) overlap_id;
    end
  end

  always @(overlap_fire)
    if (overlap_fire == overlap_id)
      assert (!(pfd_up === 1'b1 && pfd_dn === 1'b1)) else begin
        $error("dhole_model: UP and DN both high since %.4f ns, longer than the %.1f ps reset pulse",
               overlap_start, reset_width * 1e12);
        errors++;
      end

endmodule
