`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 724.6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fire = 1'b1;                        // high through reset, so an unreset edge detector shows
  logic [7:0] amplitude = 8'd255;
  logic [8:0] duration = 9'd2;
  logic [8:0] gap = 9'd1;
  logic       test_enable = 1'b0;
  logic       test_polarity = 1'b0;
  logic [5:0] trim = 6'd21;                       // sink side, so trim_bits moves in WAKE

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

  // UNKNOWN OUTPUTS
  // An output counts once, however many checks find it unknown.
  bit [13:0] unknown = '0;

  task automatic check(string when);
    logic [24:0] outputs;
    outputs = {busy, dac_enable, recovery_enable, code, copy, track, sink_reset, source_enable, cathodic,
               anodic, cathodic_bus, anodic_bus, park, trim_bits};
    if ($isunknown(outputs)) $display("unknown output %s: %b", when, outputs);
    unknown[13] |= $isunknown(trim_bits);
    unknown[12] |= $isunknown(park);
    unknown[11] |= $isunknown(busy);
    unknown[10] |= $isunknown(dac_enable);
    unknown[9]  |= $isunknown(recovery_enable);
    unknown[8]  |= $isunknown(code);
    unknown[7]  |= $isunknown(copy);
    unknown[6]  |= $isunknown(track);
    unknown[5]  |= $isunknown(sink_reset);
    unknown[4]  |= $isunknown(source_enable);
    unknown[3]  |= $isunknown(cathodic);
    unknown[2]  |= $isunknown(anodic);
    unknown[1]  |= $isunknown(cathodic_bus);
    unknown[0]  |= $isunknown(anodic_bus);
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #(0.3 * PERIOD);
    check("in reset");

    #(0.3 * PERIOD);
    rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #(0.3 * PERIOD);
      check("after release");
    end

    fire = 1'b0;
    repeat (2) @(posedge clk);
    #(0.3 * PERIOD);
    fire = 1'b1;
    repeat (24) begin
      @(posedge clk);
      #(0.3 * PERIOD);
      check("in a pulse");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
