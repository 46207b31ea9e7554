`timescale 1ns / 1ps

module trim_search_tb;

  localparam real TARGET_MHZ = 50.0;
  localparam real RESIDUAL_MHZ = 0.7;
  localparam int LIMIT_CYCLES = 400;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic ring_clk = 1'b0;
  logic [4:0] trim;
  logic inj_en, done, pinned;
  real table_mhz [32];
  int failures = 0;
  int cases = 0;
  int listed_misses = 0;

  trim_search dut (.*);

  always #100 clk = ~clk;

  // behavioural ring: the table's frequency at the applied code
  always begin
    if ($isunknown(trim)) #10;
    else #(500.0 / table_mhz[trim]);
    ring_clk = ~ring_clk;
  end

  function automatic real error_mhz(input int code);
    return (table_mhz[code] > TARGET_MHZ) ? table_mhz[code] - TARGET_MHZ : TARGET_MHZ - table_mhz[code];
  endfunction

  // a listed case may miss the nearest code within the residual without failing; every other check still counts
  task automatic check(input string name, input bit listed = 1'b0);
    int nearest = 0;
    int cycles = 0;
    bit expected_pinned;
    bit injected_early = 1'b0;
    bit missed;
    string problems = "";

    for (int code = 1; code < 32; code++)
      if (error_mhz(code) < error_mhz(nearest)) nearest = code;
    expected_pinned = (nearest == 0 && table_mhz[0] - TARGET_MHZ > RESIDUAL_MHZ)
                   || (nearest == 31 && TARGET_MHZ - table_mhz[31] > RESIDUAL_MHZ);

    reset_n = 1'b0;
    #1000 reset_n = 1'b1;
    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk);
      if (inj_en !== 1'b0 && done !== 1'b1) injected_early = 1'b1;
      cycles++;
    end

    if (done !== 1'b1) problems = {problems, " no done"};
    missed = trim !== 5'(nearest);
    if (missed && (!listed || error_mhz(trim) > RESIDUAL_MHZ)) problems = {problems, $sformatf(" code %0d against nearest %0d", trim, nearest)};
    if (pinned !== expected_pinned) problems = {problems, $sformatf(" pinned %b", pinned)};
    if (inj_en !== 1'b1 || injected_early) problems = {problems, " inj_en wrong"};
    cases++;
    if (problems != "") begin
      failures++;
      problems = {" FAIL:", problems};
    end else if (missed) begin
      listed_misses++;
      problems = $sformatf(" listed miss, %.2f MHz from the target", error_mhz(trim));
    end else problems = " pass";
    $display("case %s: code %0d, nearest %0d, pinned %b, %0d clk cycles,%s", name, trim, nearest, pinned, cycles,
             problems);
  endtask

  task automatic linear(input string name, input real start_mhz, input real step_mhz);
    for (int code = 0; code < 32; code++) table_mhz[code] = start_mhz + step_mhz * code;
    check(name);
  endtask

  initial begin
    // every code as the nearest, 0.1 MHz above it
    for (int code = 0; code < 32; code++)
      linear($sformatf("nearest_%0d", code), TARGET_MHZ + 0.1 - 1.2 * code, 1.2);

    // nearer of the two codes around the target, either side
    linear("upper_nearer", 30.2, 1.25);
    linear("lower_nearer", 31.25, 1.25);
    linear("steep", 21.3, 1.9);
    linear("shallow", 38.5, 0.6);
    linear("coarse", 36.5, 3.0);
    linear("above_within_residual", 50.3, 1.0);
    linear("below_within_residual", 18.6, 1.0);
    linear("all_above", 55.0, 1.0);
    linear("all_below", 10.0, 1.0);
    linear("all_far_above", 90.0, 1.0);
    linear("all_far_below", 2.0, 0.01);
    linear("count_saturated", 170.0, 1.0);

    // not monotonic: bit 4 1.55 MHz weak, so code 16 runs 0.55 MHz slower than code 15, which is nearest
    for (int code = 0; code < 32; code++) table_mhz[code] = 35.1 + code - ((code >= 16) ? 1.55 : 0.0);
    check("msb_dip", 1'b1);

    $display("behavioural_cases = %0d", cases);
    $display("behavioural_listed_misses = %0d", listed_misses);
    $display("behavioural_failures = %0d", failures);
    $finish;
  end

endmodule
