`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 724.6;                 // 1.38 MHz
  localparam real DRIVE_AT = 0.25 * PERIOD;       // inputs change here, after the rising edge
  localparam real CHECK_AT = 0.70 * PERIOD;       // outputs are compared here
  localparam int  REPORTED = 20;                  // mismatches printed in full
  localparam int  RANDOM_CYCLES = 40000;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n;
  logic       fire;
  logic [7:0] amplitude;
  logic [8:0] duration;
  logic [8:0] gap;
  logic       test_enable;
  logic       test_polarity;
  logic [5:0] trim;

  wire        busy, dac_enable, recovery_enable, copy, track, sink_reset, source_enable;
  wire        cathodic, anodic, cathodic_bus, anodic_bus, park;
  wire  [7:0] code;
  wire  [4:0] trim_bits;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .fire(fire), .amplitude(amplitude), .duration(duration), .gap(gap),
      .test_enable(test_enable), .test_polarity(test_polarity), .busy(busy), .dac_enable(dac_enable),
      .recovery_enable(recovery_enable), .code(code), .copy(copy), .track(track),
      .sink_reset(sink_reset), .source_enable(source_enable), .cathodic(cathodic), .anodic(anodic),
      .cathodic_bus(cathodic_bus), .anodic_bus(anodic_bus), .park(park),
      .trim(trim), .trim_bits(trim_bits)
  );

  always #(PERIOD / 2) clk = !clk;

  // REFERENCE MODEL
  // The model keeps the cycle count since the pulse was accepted and reads the phase off a timeline,
  // rather than stepping a state machine with counters as the RTL does.
  typedef enum int {P_IDLE, P_WAKE, P_COPY, P_HOLD, P_CATHODIC, P_GAP, P_ANODIC} phase_t;

  bit       model_busy;
  int       model_cycle;
  int       model_duration;
  int       model_gap;
  bit       model_test;
  bit       model_polarity;
  bit [7:0] model_code;
  bit [5:0] model_trim;
  bit       model_fire_seen;

  // Gap 0 runs as one GAP cycle.
  function automatic int interphase();
    return (model_gap == 0) ? 1 : model_gap;
  endfunction

  function automatic int pulse_cycles();
    return 8 + 4 + 2 + 2 * model_duration + interphase();
  endfunction

  function automatic phase_t model_phase();
    int edge_copy, edge_hold, edge_cathodic, edge_gap, edge_anodic;
    if (!model_busy) return P_IDLE;
    edge_copy     = 8;
    edge_hold     = edge_copy + 4;
    edge_cathodic = edge_hold + 2;
    edge_gap      = edge_cathodic + model_duration;
    edge_anodic   = edge_gap + interphase();
    if (model_cycle < edge_copy) return P_WAKE;
    if (model_cycle < edge_hold) return P_COPY;
    if (model_cycle < edge_cathodic) return P_HOLD;
    if (model_cycle < edge_gap) return P_CATHODIC;
    if (model_cycle < edge_anodic) return P_GAP;
    return P_ANODIC;
  endfunction

  // COVERAGE
  // Ignored rising fire edges (busy, or duration 0 in IDLE), live input changes and resets, each by
  // the phase they fell in, and the cycles checked with a nonzero trim of each sign.
  localparam int INPUTS = 6;
  int         pulses = 0;
  int         fire_ignored[7];
  int         input_changed[INPUTS][7];
  int         resets[7];
  int         trim_checked[2][7];
  bit         in_reset = 1'b0;
  logic [33:0] inputs_seen;

  // Accepted pulses of the edge cases: gap 0, code 0, duration 511, gap 511, and trims 0, 31,
  // 32 and 63.
  localparam int CASES = 8;
  int         edge_cases[CASES];

  task automatic tally(phase_t phase);
    logic [33:0] inputs_now;
    inputs_now = {amplitude, duration, gap, test_enable, test_polarity, trim};
    if ((model_busy || duration === 9'd0) && fire === 1'b1 && !model_fire_seen) fire_ignored[phase]++;
    if (inputs_now[33:26] !== inputs_seen[33:26]) input_changed[0][phase]++;
    if (inputs_now[25:17] !== inputs_seen[25:17]) input_changed[1][phase]++;
    if (inputs_now[16:8] !== inputs_seen[16:8]) input_changed[2][phase]++;
    if (inputs_now[7] !== inputs_seen[7]) input_changed[3][phase]++;
    if (inputs_now[6] !== inputs_seen[6]) input_changed[4][phase]++;
    if (inputs_now[5:0] !== inputs_seen[5:0]) input_changed[5][phase]++;
    inputs_seen = inputs_now;
  endtask

  task automatic tally_pulse();
    edge_cases[0] += (model_gap == 0);
    edge_cases[1] += (model_code == 8'd0);
    edge_cases[2] += (model_duration == 511);
    edge_cases[3] += (model_gap == 511);
    edge_cases[4] += (model_trim == 6'd0);
    edge_cases[5] += (model_trim == 6'd31);
    edge_cases[6] += (model_trim == 6'd32);
    edge_cases[7] += (model_trim == 6'd63);
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      if (!in_reset) resets[model_phase()]++;
      in_reset        = 1'b1;
      model_busy      = 1'b0;
      model_cycle     = 0;
      model_duration  = 0;
      model_gap       = 0;
      model_test      = 1'b0;
      model_polarity  = 1'b0;
      model_code      = 8'd0;
      model_trim      = 6'd0;
      model_fire_seen = 1'b1;
    end else begin
      in_reset = 1'b0;
      tally(model_phase());
      if (model_busy) begin
        model_cycle = model_cycle + 1;
        if (model_cycle == pulse_cycles()) model_busy = 1'b0;
      end else if (fire === 1'b1 && !model_fire_seen && duration !== 9'd0) begin
        pulses         = pulses + 1;
        model_busy     = 1'b1;
        model_cycle    = 0;
        model_duration = duration;
        model_gap      = gap;
        model_test     = test_enable;
        model_polarity = test_polarity;
        model_code     = amplitude;
        model_trim     = trim;
        tally_pulse();
      end
      model_fire_seen = (fire === 1'b1);
    end

  // EXPECTED OUTPUTS
  // Columns: busy, dac_enable, recovery_enable, source_enable, copy, track, sink_reset.
  function automatic bit [6:0] phase_controls(phase_t phase);
    case (phase)
      P_IDLE:     return 7'b0010001;
      P_WAKE:     return 7'b1101110;
      P_COPY:     return 7'b1101110;
      P_HOLD:     return 7'b1101100;
      P_CATHODIC: return 7'b1100000;
      P_GAP:      return 7'b1101100;
      P_ANODIC:   return 7'b1101001;
      default:    return 7'b0000000;
    endcase
  endfunction

  // CHECKER
  int failures = 0;
  int checks = 0;

  // Trim magnitude expected on trim_bits. The source trim covers CATHODIC to ANODIC, the sink trim
  // WAKE to HOLD.
  function automatic bit [4:0] trim_expected(phase_t phase);
    bit source_window, sink_window;
    source_window = (phase == P_CATHODIC) || (phase == P_GAP) || (phase == P_ANODIC);
    sink_window   = (phase == P_WAKE) || (phase == P_COPY) || (phase == P_HOLD);
    if (model_trim[5] ? source_window : sink_window) return model_trim[4:0];
    return 5'd0;
  endfunction

  task automatic compare(string name, logic [7:0] actual, logic [7:0] expected);
    checks = checks + 1;
    if (actual !== expected) begin
      failures = failures + 1;
      if (failures <= REPORTED) begin
        phase_t phase;
        phase = model_phase();
        $display("mismatch at %0.1f ns: %s is %b, expected %b (phase %0s, cycle %0d)", $realtime, name,
                 actual, expected, phase.name(), model_cycle);
      end
    end
  endtask

  task automatic check_outputs();
    phase_t   phase;
    bit [6:0] controls;
    bit       cathodic_electrode, cathodic_test_bus, anodic_electrode, anodic_test_bus;
    bit       driven;

    phase    = model_phase();
    controls = phase_controls(phase);
    // A code-0 pulse closes no electrode or bus switch.
    driven   = model_code != 8'd0;
    cathodic_electrode = (phase == P_CATHODIC) && driven && !model_test;
    cathodic_test_bus  = (phase == P_CATHODIC) && driven && model_test && !model_polarity;
    anodic_electrode   = (phase == P_ANODIC) && driven && !model_test;
    anodic_test_bus    = (phase == P_ANODIC) && driven && model_test && model_polarity;
    if (model_trim[4:0] != 5'd0) trim_checked[model_trim[5]][phase]++;

    compare("busy", busy, controls[6]);
    compare("dac_enable", dac_enable, controls[5]);
    compare("recovery_enable", recovery_enable, controls[4]);
    compare("source_enable", source_enable, controls[3]);
    compare("copy", copy, controls[2]);
    compare("track", track, controls[1]);
    compare("sink_reset", sink_reset, controls[0]);
    compare("cathodic", cathodic, cathodic_electrode);
    compare("cathodic_bus", cathodic_bus, cathodic_test_bus);
    compare("anodic", anodic, anodic_electrode);
    compare("anodic_bus", anodic_bus, anodic_test_bus);
    compare("park", park, (phase == P_GAP) || (phase == P_HOLD && model_cycle == 8 + 4 + 1));
    compare("code", code, model_code);
    compare("trim_bits", trim_bits, trim_expected(phase));
  endtask

  initial begin
    @(posedge clk);
    forever begin
      #(CHECK_AT);
      check_outputs();
      @(posedge clk);
    end
  end

  // STIMULUS HELPERS
  int seed = 32'h5e9c_0138;

  function automatic int unsigned draw(int unsigned span);
    return $unsigned($random(seed)) % span;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #(DRIVE_AT);
  endtask

  task automatic setup(input logic [7:0] amplitude_value, input logic [8:0] duration_value,
                       input logic [8:0] gap_value, input logic test_value, input logic polarity_value,
                       input logic [5:0] trim_value = 6'd0);
    amplitude     = amplitude_value;
    duration      = duration_value;
    gap           = gap_value;
    test_enable   = test_value;
    test_polarity = polarity_value;
    trim          = trim_value;
  endtask

  task automatic strobe();
    fire = 1'b1;
    cycles(1);
    fire = 1'b0;
  endtask

  task automatic wait_idle();
    int limit;
    limit = 2000;
    while (model_busy && limit > 0) begin
      cycles(1);
      limit = limit - 1;
    end
    if (model_busy) begin
      $display("bench error: the model stayed busy");
      $fatal(1);
    end
    cycles(2);
  endtask

  task automatic wait_phase(phase_t phase);
    int limit;
    limit = 2000;
    while (model_phase() != phase && limit > 0) begin
      cycles(1);
      limit = limit - 1;
    end
    if (model_phase() != phase) begin
      $display("bench error: phase %0s never reached", phase.name());
      $fatal(1);
    end
  endtask

  task automatic pulse(input logic [7:0] amplitude_value, input logic [8:0] duration_value,
                       input logic [8:0] gap_value, input logic test_value, input logic polarity_value,
                       input logic [5:0] trim_value = 6'd0);
    setup(amplitude_value, duration_value, gap_value, test_value, polarity_value, trim_value);
    strobe();
    wait_idle();
  endtask

  // Asserts rst_n between the drive and check points, compares right away, and releases it mid-cycle.
  task automatic reset_pulse(int held_cycles);
    #(0.15 * PERIOD);
    rst_n = 1'b0;
    #(1.0);
    check_outputs();
    repeat (held_cycles) @(posedge clk);
    #(0.55 * PERIOD);
    rst_n = 1'b1;
    cycles(1);
  endtask

  // Each registered input in turn gets a new live value in the given phase of a pulse. In IDLE the
  // change comes after the pulse, and code must keep the amplitude of the pulse. The trim flips
  // every bit, so both its sign and its magnitude change.
  task automatic change_input(int which, phase_t phase, input logic [5:0] trim_value = 6'd45);
    setup(8'd200, 9'd3, 9'd2, 1'b0, 1'b0, trim_value);
    if (which == 3 || which == 4) test_enable = 1'b1;
    strobe();
    if (phase == P_IDLE) wait_idle();
    else wait_phase(phase);
    case (which)
      0: amplitude = 8'd55;
      1: duration = 9'd9;
      2: gap = 9'd6;
      3: test_enable = 1'b0;
      4: test_polarity = 1'b1;
      5: trim = trim ^ 6'b111111;
      default: ;
    endcase
    cycles(1);
    wait_idle();
  endtask

  // A directed case that stops reaching its phase is a coverage hole, and each hole counts as a
  // failed check.
  task automatic report_coverage();
    string names[INPUTS] = '{"amplitude", "duration", "gap", "test_enable", "test_polarity", "trim"};
    string case_names[CASES] = '{"gap 0", "code 0", "duration 511", "gap 511", "trim 0", "trim 31",
                                 "trim 32", "trim 63"};
    string line;
    $display("coverage by phase      IDLE WAKE COPY HOLD CATH  GAP  ANOD");
    line = "fire ignored       ";
    for (int phase = P_IDLE; phase <= P_ANODIC; phase++) begin
      line = {line, $sformatf(" %4d", fire_ignored[phase])};
      if (fire_ignored[phase] == 0) failures++;
    end
    $display("%s", line);
    for (int which = 0; which < INPUTS; which++) begin
      line = $sformatf("%-13s changed", names[which]);
      for (int phase = P_IDLE; phase <= P_ANODIC; phase++) begin
        line = {line, $sformatf(" %4d", input_changed[which][phase])};
        if (input_changed[which][phase] == 0) failures++;
      end
      $display("%s", line);
    end
    line = "reset              ";
    for (int phase = P_IDLE; phase <= P_ANODIC; phase++) begin
      line = {line, $sformatf(" %4d", resets[phase])};
      if (resets[phase] == 0) failures++;
    end
    $display("%s", line);
    for (int sign = 0; sign < 2; sign++) begin
      line = $sformatf("trim sign %0d checked", sign);
      for (int phase = P_IDLE; phase <= P_ANODIC; phase++) begin
        line = {line, $sformatf(" %4d", trim_checked[sign][phase])};
        if (trim_checked[sign][phase] == 0) failures++;
      end
      $display("%s", line);
    end
    line = "pulses of";
    for (int which = 0; which < CASES; which++) begin
      line = {line, $sformatf(" %s: %0d,", case_names[which], edge_cases[which])};
      if (edge_cases[which] == 0) failures++;
    end
    $display("%s", line.substr(0, line.len() - 2));
  endtask

  // CASES
  int values[3] = '{1, 2, 511};
  logic [5:0] trims[8] = '{6'd0, 6'd31, 6'd32, 6'd63, 6'd1, 6'd33, 6'd21, 6'd53};

  initial begin
    rst_n = 1'b0;
    fire  = 1'b0;
    setup(8'd0, 9'd0, 9'd0, 1'b0, 1'b0);
    trim = 6'd0;
    cycles(3);
    rst_n = 1'b1;
    cycles(3);

    // 50/10/50 us pulse at full scale
    pulse(8'd255, 9'd69, 9'd14, 1'b0, 1'b0);
    pulse(8'd5, 9'd69, 9'd14, 1'b0, 1'b0);

    // short and long durations and gaps
    foreach (values[d]) begin
      pulse(8'd128, values[d], 9'd0, 1'b0, 1'b0);
      foreach (values[g]) pulse(8'd128 + d, values[d], values[g], 1'b0, 1'b0);
    end
    pulse(8'd17, 9'd69, 9'd0, 1'b0, 1'b0);

    // duration 0 is ignored
    pulse(8'd99, 9'd0, 9'd14, 1'b0, 1'b0);
    pulse(8'd99, 9'd0, 9'd0, 1'b1, 1'b1);
    pulse(8'd42, 9'd4, 9'd3, 1'b0, 1'b0);

    // trim of either sign, magnitudes 0, 1, 21 and 31, also with gap 0 and in test mode
    foreach (trims[t]) begin
      pulse(8'd128, 9'd5, 9'd3, 1'b0, 1'b0, trims[t]);
      pulse(8'd128, 9'd1, 9'd0, 1'b0, 1'b0, trims[t]);
    end
    pulse(8'd255, 9'd69, 9'd14, 1'b1, 1'b0, 6'd63);
    pulse(8'd255, 9'd69, 9'd14, 1'b1, 1'b1, 6'd31);

    // code 0 keeps the electrode and bus switches open
    pulse(8'd0, 9'd69, 9'd14, 1'b0, 1'b0);
    pulse(8'd0, 9'd5, 9'd0, 1'b1, 1'b0, 6'd40);
    pulse(8'd0, 9'd5, 9'd2, 1'b1, 1'b1, 6'd8);
    pulse(8'd0, 9'd511, 9'd511, 1'b0, 1'b0, 6'd63);
    pulse(8'd1, 9'd3, 9'd0, 1'b0, 1'b0);

    // test modes, and test_polarity alone
    pulse(8'd255, 9'd69, 9'd14, 1'b1, 1'b0);
    pulse(8'd255, 9'd69, 9'd14, 1'b1, 1'b1);
    pulse(8'd5, 9'd5, 9'd0, 1'b1, 1'b0);
    pulse(8'd5, 9'd5, 9'd0, 1'b1, 1'b1);
    pulse(8'd5, 9'd5, 9'd2, 1'b0, 1'b1);

    // fire while busy, a new rising edge in each state
    for (int phase = P_WAKE; phase <= P_ANODIC; phase++) begin
      setup(8'd77, 9'd3, 9'd2, 1'b0, 1'b0);
      strobe();
      cycles(1);
      wait_phase(phase_t'(phase));
      duration = 9'd6;
      strobe();
      wait_idle();
    end

    // fire held high across the end of a pulse, then released and raised again
    setup(8'd31, 9'd2, 9'd1, 1'b0, 1'b0);
    fire = 1'b1;
    cycles(40);
    fire = 1'b0;
    cycles(2);
    strobe();
    wait_idle();

    // fire rising in the first idle cycle after a pulse
    setup(8'd63, 9'd2, 9'd1, 1'b0, 1'b0);
    strobe();
    while (model_busy) cycles(1);
    setup(8'd64, 9'd3, 9'd0, 1'b0, 1'b0);
    fire = 1'b1;
    cycles(1);
    fire = 1'b0;
    wait_idle();

    // fire toggling every cycle through a pulse, in both alignments
    for (int offset = 0; offset < 2; offset++) begin
      setup(8'd90 + offset, 9'd4, 9'd3, 1'b1, offset == 1);
      strobe();
      if (offset == 1) cycles(1);
      while (model_busy) begin
        fire = !fire;
        cycles(1);
      end
      fire = 1'b0;
      wait_idle();
    end

    // each registered input changed in every state
    for (int which = 0; which < INPUTS; which++)
      for (int phase = P_IDLE; phase <= P_ANODIC; phase++) change_input(which, phase_t'(phase));
    for (int phase = P_IDLE; phase <= P_ANODIC; phase++) change_input(5, phase_t'(phase), 6'd18);

    // amplitude stepped from 255 to 128 in the gap of the full pulse
    setup(8'd255, 9'd69, 9'd14, 1'b0, 1'b0);
    strobe();
    wait_phase(P_GAP);
    cycles(5);
    amplitude = 8'd128;
    wait_idle();

    // every input redrawn every cycle of a pulse
    for (int round = 0; round < 4; round++) begin
      setup(draw(256), 1 + draw(6), draw(4), draw(2), draw(2), draw(64));
      strobe();
      while (model_busy) begin
        setup(draw(256), draw(512), draw(512), draw(2), draw(2), draw(64));
        cycles(1);
      end
      wait_idle();
    end

    // reset in the middle of each state
    for (int phase = P_IDLE; phase <= P_ANODIC; phase++) begin
      setup(8'd200, 9'd5, 9'd4, 1'b1, 1'b1);
      if (phase != P_IDLE) begin
        strobe();
        wait_phase(phase_t'(phase));
        if (phase != P_HOLD) cycles(2);
      end
      reset_pulse(3);
      cycles(1);
      pulse(8'd11, 9'd2, 9'd2, 1'b0, 1'b0);
    end

    // reset released while fire is held high
    setup(8'd13, 9'd2, 9'd2, 1'b0, 1'b0);
    fire = 1'b1;
    reset_pulse(2);
    cycles(20);
    fire = 1'b0;
    cycles(2);
    strobe();
    wait_idle();

    // random traffic with occasional resets
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if (draw(5) == 0) fire = !fire;
      if (draw(3) == 0) amplitude = (draw(8) == 0) ? 8'd0 : draw(256);
      if (draw(3) == 0) duration = (draw(8) == 0) ? draw(512) : draw(7);
      if (draw(3) == 0) gap = (draw(8) == 0) ? draw(512) : draw(4);
      if (draw(6) == 0) test_enable = draw(2);
      if (draw(6) == 0) test_polarity = draw(2);
      if (draw(4) == 0) trim = (draw(4) == 0) ? {draw(2), 5'd0} : draw(64);
      if (draw(2000) == 0) reset_pulse(1 + draw(3));
      else cycles(1);
    end
    fire = 1'b0;
    wait_idle();

    report_coverage();
    $display("sequencer_tb: %0d pulses, %0d checks, %0d failed", pulses, checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 400000);
    $display("bench error: watchdog expired");
    $fatal(1);
  end

endmodule
