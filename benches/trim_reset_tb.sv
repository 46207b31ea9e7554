`timescale 1ns / 1ps

module trim_reset_tb;

  localparam int LIMIT_CYCLES = 400;

  logic clk = 1'b0;
  logic reset_n = 1'bx;
  logic ring_clk = 1'bx;
  logic ring_running = 1'b0;
  logic [4:0] trim;
  logic inj_en, done, pinned;
  int unknown_outputs = 0;
  int checks = 0;
  bit checking = 1'b0;

  trim_search dut (.*);

  always #100 clk = ~clk;

  // ring from 34 MHz at code 0 to 65 MHz at code 31, 50 MHz while the code is unknown
  always begin
    wait (ring_running);
    ring_clk = (ring_clk === 1'b1) ? 1'b0 : 1'b1;
    #(500.0 / ($isunknown(trim) ? 50.0 : 34.0 + real'(trim)));
  end

  function automatic int unknowns();
    return int'($isunknown(trim)) + int'($isunknown(inj_en)) + int'($isunknown(done)) + int'($isunknown(pinned));
  endfunction

  always @(posedge clk or negedge clk)
    if (checking) begin
      checks++;
      if (unknowns() != 0) begin
        unknown_outputs += unknowns();
        $display("unknown output at %0t ns: trim %b inj_en %b done %b pinned %b", $time, trim, inj_en, done, pinned);
      end
    end

  task automatic search(input string name);
    int cycles = 0;
    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    $display("%s: done %b after %0d clk cycles, code %0d, pinned %b", name, done, cycles, trim, pinned);
    repeat (4) @(posedge clk);
  endtask

  initial begin
    // power-up: reset asserted after an unknown start, ring not yet running
    #150 reset_n = 1'b0;
    #450 reset_n = 1'b1;
    checking = 1'b1;
    search("ring stopped");

    // ring starts with an unknown level, reset pulsed between clk edges
    reset_n = 1'b0;
    #330 ring_running = 1'b1;
    #170 reset_n = 1'b1;
    search("ring running");

    // reset again in the middle of a window
    reset_n = 1'b0;
    #400 reset_n = 1'b1;
    repeat (50) @(posedge clk);
    #37 reset_n = 1'b0;
    #93 reset_n = 1'b1;
    search("reset mid-search");

    checks++;
    unknown_outputs += unknowns();
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
