// Self-checking Icarus bench of chebbiref_seq.
//
// Checks, each counted as one passed or failed item:
//   - reset values (sel 00100, en_sense 1, ready 0, code 2, hold 0) with rst_n low, before any clock edge,
//     with the clock running, and at once when rst_n falls between clock edges (asynchronous);
//   - for each of the 16 comparator words: outputs hold the reset values through sensing, ready
//     rises exactly on the (SETTLE + 2)-th rising edge after rst_n rises, code equals the code
//     table's entry (typed out below, not computed the way the RTL computes it), sel is one-hot of
//     it, en_sense is low, and no output moves for 20 more cycles while cmp changes;
//   - in run mode no inner flop toggles either, and the gated clock has no rising edge in those 20
//     cycles (at gate level: the output of the clock gate cell, instance cg, ahead of its tree);
//   - the gated clock is glitch-free: each of its high pulses, over the whole run, lasts exactly one
//     high phase of clk (a gate that let the enable cut a pulse short or start one mid-phase, as a
//     plain AND with the asynchronously cleared ready would, fails);
//   - the synchroniser: the word latched is the one sampled two edges before the latch edge;
//   - a second instance with SETTLE = 3 latches on its 5th edge;
//   - no clock: a third instance whose rst_n is low from time zero with no edge on it (the value
//     of its declaration, as the ports of the ngspice co-simulation start) and whose clock never
//     toggles holds the reset values; after its rst_n rises with still no clock edge it holds
//     them too (the flops reset on the level, not on an edge); when its clock then starts, ready
//     rises on the (SETTLE + 2)-th edge with the code of its comparator word;
//   - no X or Z on any output at any clock edge from the first reset on;
//   - the zone wait: after every latch the gated clock runs exactly WAIT more edges, clkreq stays
//     high through them and falls right after the WAIT-th, and the zone register takes the
//     synchronised zone on that edge only (RTL: zone_q by name); a zone change in the wait is
//     absorbed by the load, one that has passed only the first synchroniser stage by the load edge
//     is not loaded and starts a re-decision on the third edge after the load;
//   - re-decision on a zone change, for all 25 pairs of held and new code: clkreq rises at once
//     with no clock edge, nothing moves for four edges, ready falls and hold rises on the fifth
//     (en_sense still low), en_sense rises on the sixth, sel and code stay at the held code and
//     hold stays high through SETTLE edges of sensing, the latch edge keeps the held code unless
//     the new one lies two or more steps away (then code and sel change and hold falls on that
//     edge), en_sense falls and ready rises; then the zone wait as above, with hold high through it
//     and falling on the load edge where the code was kept, low through it where the code moved;
//     over two more sequence lengths with cmp moving, ready rose exactly once, fell exactly once,
//     hold stayed low, and no gated edge came (no second re-decision);
//   - hold is low through every start-up (reset, sensing, latch, zone wait) and in run mode;
//   - RECAL_N: a pulse forces a full decision on the held tap (one step away, and no step); its
//     release starts nothing; RECAL_N held low gives one full decision, clkreq stays high while it
//     is low and falls on the seventh edge after it rises; a request during the sensing of a zone
//     re-decision makes that decision full; a request during the zone wait gives one full decision
//     after the load;
//   - the clock stopped for 1 ms in run mode with a zone change, in mid sensing and in the zone
//     wait: no output moves, hold included (any change counted, not sampled), clkreq stays high, and the sequence
//     goes on with the same count of edges when the clock returns.
// It prints "failures = N", "codes_checked = N" and a closing "N passed, M failed" line, and exits
// non-zero on any failure.
//
// Activity window (benches/flow.py, for the power of the routed netlist): with +power=run or
// +power=sense and +vcd=FILE, after every check the bench puts dut in that mode (run: the code
// latched by the last check, clock running; sense: a new rst_n pulse, then 10 edges after its
// release), holds cmp still, and dumps every signal under dut for 50 clock periods, from a falling
// clock edge to the falling edge 50 periods later, where the run stops. Without them nothing is
// dumped and the run is the same.
//
// Run: iverilog -g2012 -Wall -o build/rtl/tb_chebbiref_seq.vvp rtl/chebbiref_seq.sv tests/rtl/tb_chebbiref_seq.sv
//      vvp -n build/rtl/tb_chebbiref_seq.vvp
//
// Gate level (GATE_LEVEL defined; benches/flow.py runs it on the flow's routed netlist with the
// kit's cell models): the same checks on dut and dut_c, less those that need the RTL: the SETTLE = 3
// instance (a netlist has the one SETTLE it was synthesised with, 96) and the inner flops by name
// (run-mode stillness, no unknown flop in the no-clock instance). Every output check stays.
`timescale 1ns / 1ps

module tb_chebbiref_seq;

  localparam int SETTLE = 96;
  localparam int WAIT = 32;  // the RTL's zone wait: edges from a latch edge to the zone load
  localparam int LATCH_EDGE = SETTLE + 2;  // rising edges from rst_n's rise to ready
  localparam int START = 5;  // edges from a zone or recal_n change to the start edge (the RTL's header)
  localparam int SEQ = START + SETTLE + WAIT;  // edges of a re-decision, change to closed gate
  localparam int SHORT = 3;  // SETTLE of the second instance
  localparam real T = 1000.0;  // clock period, ns (1 MHz)

  // The code table: code = number of ones in the word, written out for each of the 16 words.
  function automatic logic [2:0] table_code(input logic [3:0] w);
    case (w)
      4'b0000: return 3'd0;
      4'b0001, 4'b0010, 4'b0100, 4'b1000: return 3'd1;
      4'b0011, 4'b0101, 4'b0110, 4'b1001, 4'b1010, 4'b1100: return 3'd2;
      4'b0111, 4'b1011, 4'b1101, 4'b1110: return 3'd3;
      4'b1111: return 3'd4;
      default: return 3'bxxx;
    endcase
  endfunction

  logic clk = 1'b0, run_clk = 1'b0;
  logic rst_n;  // unknown until driven, as at power-up
  logic [3:0] cmp = 4'b0000;
  logic [1:0] zone = 2'b00;
  logic recal_n = 1'b1;
  // the no-clock instance: rst_n low from time zero (no edge), clock held low until nc_clk_on
  logic rst_nc = 1'b0, nc_clk_on = 1'b0;
  wire clk_nc = clk & nc_clk_on;
  wire en_c, ready_c;
  wire [4:0] sel_c;
  wire [2:0] code_c;
  wire en, ready, en_b, ready_b, clkreq, clkreq_b, clkreq_c, hold, hold_b, hold_c;
  wire [4:0] sel, sel_b;
  wire [2:0] code, code_b;

  chebbiref_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .zone(zone),
      .recal_n(recal_n),
      .en_sense(en),
      .sel(sel),
      .code(code),
      .ready(ready),
      .clkreq(clkreq),
      .hold(hold)
  );

`ifndef GATE_LEVEL
  chebbiref_seq #(
      .SETTLE(SHORT)
  ) dut_b (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .zone(zone),
      .recal_n(recal_n),
      .en_sense(en_b),
      .sel(sel_b),
      .code(code_b),
      .ready(ready_b),
      .clkreq(clkreq_b),
      .hold(hold_b)
  );
`else
  assign {en_b, ready_b, sel_b, code_b, clkreq_b, hold_b} = '0;  // no short instance at gate level
`endif

  chebbiref_seq dut_c (
      .clk(clk_nc),
      .rst_n(rst_nc),
      .cmp(4'b1111),
      .zone(2'b01),
      .recal_n(1'b1),
      .en_sense(en_c),
      .sel(sel_c),
      .code(code_c),
      .ready(ready_c),
      .clkreq(clkreq_c),
      .hold(hold_c)
  );

  // clock: rising edges at 500, 1500, 2500 ... ns once started
  always begin
    #(T / 2);
    if (run_clk) clk = ~clk;
  end

  int passed = 0, failed = 0, codes_checked = 0, x_seen = 0, edges_b = 0, gclk_edges = 0;
  bit x_armed = 0;
  string power_mode, vcd_file;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s (sel=%b en=%b ready=%b code=%0d)", $time, what, sel, en, ready,
               code);
    end
  endtask

  // 1 when any bit is X or Z. (Icarus 13's $isunknown returns 1 for any concatenation of nets,
  // known or not, so the reduction XOR stands in for it.)
  function automatic bit has_x(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic bit is_reset_state();
    return sel === 5'b00100 && en === 1'b1 && ready === 1'b0 && code === 3'd2 && clkreq === 1'b1
           && hold === 1'b0;
  endfunction

  function automatic bit nc_reset_state();
    return sel_c === 5'b00100 && en_c === 1'b1 && ready_c === 1'b0 && code_c === 3'd2 && clkreq_c === 1'b1
           && hold_c === 1'b0;
  endfunction

  // dut's gated clock (the RTL's gclk, or the clock gate cell's output): its rising edges, and its
  // high pulses that are not one whole high phase of clk (T / 2; the bench's clock has no delay)
  wire gclk_probe;
`ifndef GATE_LEVEL
  assign gclk_probe = dut.gclk;
`else
  assign gclk_probe = dut.cg.GCLK;
`endif
  realtime gclk_rise = -1.0;
  int gclk_pulses = 0, gclk_bad = 0;
  always @(posedge gclk_probe) begin
    gclk_edges++;
    gclk_rise = $realtime;
  end
  always @(negedge gclk_probe)
    if (gclk_rise >= 0.0) begin
      gclk_pulses++;
      if ($realtime - gclk_rise != T / 2) begin
        gclk_bad++;
        $display("FAIL at %t: gated clock pulse of %.3f ns", $time, $realtime - gclk_rise);
      end
    end

  // no X or Z on any output at any clock edge once the first reset has been applied
  always @(posedge clk)
    if (x_armed && has_x({sel, en, ready, code, clkreq, hold, sel_b, en_b, ready_b, code_b, clkreq_b,
                          hold_b, sel_c, en_c, ready_c, code_c, clkreq_c, hold_c})) begin
      x_seen++;
      $display("FAIL at %t: unknown output sel=%b en=%b ready=%b code=%b / %b %b %b %b", $time,
               sel, en, ready, code, sel_b, en_b, ready_b, code_b);
    end

  // rst_n low for a while, released half a period after a rising edge (as the benches do)
  task automatic reset_pulse();
    @(posedge clk);
    #(T / 4) rst_n = 1'b0;
    #(T / 4);
    check(is_reset_state(), "reset values at once after rst_n falls between edges");
    repeat (3) @(posedge clk);
    check(is_reset_state(), "reset values with rst_n low and the clock running");
    #(T / 2) rst_n = 1'b1;
  endtask

  // count rising edges after rst_n's rise until ready; check the outputs through sensing
  task automatic run_word(input logic [3:0] w, input logic [1:0] z);
    int edges;
    bit held, still;
    logic [31:0] state;
    cmp = w;
    zone = z;
    reset_pulse();
    edges = 0;
    held = 1;
    while (ready !== 1'b1 && edges < LATCH_EDGE + 5) begin
      @(posedge clk);
      edges++;
      #1;
      if (ready !== 1'b1 && !is_reset_state()) held = 0;
    end
    check(held, $sformatf("word %b: reset values held through sensing", w));
    check(edges == LATCH_EDGE, $sformatf("word %b: ready on edge %0d after rst_n rose, want %0d", w,
                                         edges, LATCH_EDGE));
    check(code === table_code(w), $sformatf("word %b: code %0d, table %0d", w, code, table_code(w)));
    check(sel === (5'b00001 << table_code(w)), $sformatf("word %b: sel %b not one-hot of %0d", w, sel,
                                                    table_code(w)));
    check(en === 1'b0, $sformatf("word %b: en_sense still high after ready", w));
    check(hold === 1'b0, $sformatf("word %b: hold high after a start-up's latch", w));
    if (code === table_code(w) && sel === (5'b00001 << table_code(w))) codes_checked++;
    zone_wait(z, 1'b0, $sformatf("word %b", w));
    // run mode: no output and no inner flop moves while cmp changes and the clock runs
`ifndef GATE_LEVEL
    state = {dut.rsync, dut.cmp_m, dut.cmp_s, dut.cnt, dut.zone_q, dut.idle_q};
`else
    state = '0;
`endif
    still = 1;
    gclk_edges = 0;
    repeat (20) begin
      cmp = ~cmp;
      @(posedge clk);
      #1;
      if (!(ready === 1'b1 && en === 1'b0 && code === table_code(w) && sel === (5'b00001 << table_code(w))
            && clkreq === 1'b0 && hold === 1'b0))
        held = 0;
`ifndef GATE_LEVEL
      if ({dut.rsync, dut.cmp_m, dut.cmp_s, dut.cnt, dut.zone_q, dut.idle_q} !== state) still = 0;
`endif
    end
    check(held, $sformatf("word %b: outputs held in run mode", w));
    check(gclk_edges == 0, $sformatf("word %b: %0d gated clock edges in 20 cycles of run mode", w,
                                     gclk_edges));
`ifndef GATE_LEVEL
    check(still, $sformatf("word %b: a flop toggled in run mode", w));
`endif
    cmp = w;
  endtask


  // ---- the zone wait, the re-decision, RECAL_N and a stopped clock -----------------------------

  // thermometer word and one-hot of a code 0..4
  function automatic logic [3:0] th(input int c);
    return 4'((1 << c) - 1);
  endfunction
  function automatic logic [4:0] oh(input int c);
    return 5'(1 << c);
  endfunction
  // the bench's own rule: the held code stays unless the new one lies two or more steps away
  function automatic int expect_code(input int held, input int nw, input bit full);
    if (full) return nw;
    return (nw - held >= 2 || held - nw >= 2) ? nw : held;
  endfunction
  function automatic bit holds(input int c, input bit r);  // outputs at code c, ready r
    return sel === oh(c) && code === 3'(c) && ready === r && en === ~r;
  endfunction

  // every change of an output of dut, counted as it happens (not sampled at clock edges)
  int out_events = 0, ready_rises = 0, ready_falls = 0;
  always @(sel or code or en or ready or hold) out_events++;
  always @(posedge ready) ready_rises++;
  always @(negedge ready) ready_falls++;

  // stop the free clock (held low) for n periods, then start it again
  task automatic stop_clock(input int n);
    @(negedge clk);
    run_clk = 1'b0;
    #(T * n);
    run_clk = 1'b1;
  endtask

  // right after a latch edge (#1 after it): the gated clock runs exactly WAIT more edges, clkreq is
  // high through them and falls after the WAIT-th, on which zone_q takes z (RTL); hold stays at h
  // (1: a re-decision that kept the code) through them and is low after the WAIT-th
  task automatic zone_wait(input logic [1:0] z, input bit h, input string tag);
    int edges;
    bit req, ok_h;
    edges = 0;
    req = 1;
    ok_h = (hold === h);
    gclk_edges = 0;
    while (clkreq === 1'b1 && edges < WAIT + 8) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges < WAIT && clkreq !== 1'b1) req = 0;
      if (edges < WAIT && hold !== h) ok_h = 0;
`ifndef GATE_LEVEL
      if (edges < WAIT && dut.idle_q !== 1'b0) req = 0;
`endif
    end
    check(edges == WAIT && req, $sformatf("%s: clkreq falls on edge %0d after the latch, want %0d", tag,
                                          edges, WAIT));
    check(gclk_edges == WAIT, $sformatf("%s: %0d gated edges after the latch, want %0d", tag,
                                        gclk_edges, WAIT));
    check(ok_h && hold === 1'b0, $sformatf("%s: hold %0d through the zone wait, low after its load edge",
                                           tag, h));
`ifndef GATE_LEVEL
    check(dut.zone_q === z, $sformatf("%s: zone register %b after the load, want %b", tag, dut.zone_q, z));
`endif
  endtask

  // a start-up from a reset pulse with the word of code c and zone z, to the end of its zone load
  task automatic start_at(input int c, input logic [1:0] z);
    int edges;
    cmp = th(c);
    zone = z;
    recal_n = 1'b1;
    reset_pulse();
    edges = 0;
    while (ready !== 1'b1 && edges < LATCH_EDGE + 5) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == LATCH_EDGE && holds(c, 1), $sformatf("start-up at code %0d", c));
    zone_wait(z, 1'b0, $sformatf("start-up at code %0d", c));
  endtask

  // From run mode at held code h (zone register zq): a quarter period after a rising edge cmp
  // takes the word of code nw and either the zone becomes znew (by_recal = 0) or recal_n falls for
  // three periods (by_recal = 1); a recal request during sensing when mid_recal. Checks the whole
  // sequence, then two more sequence lengths with cmp moving and the clock running.
  task automatic redecide(input int h, input int nw, input logic [1:0] znew, input bit by_recal,
                          input bit mid_recal, input string tag);
    int edges, want;
    bit ok_hold, ok_sense;
    want = expect_code(h, nw, by_recal || mid_recal);
    ready_rises = 0;
    ready_falls = 0;
    @(posedge clk);
    #(T / 4);
    cmp = th(nw);
    if (by_recal) recal_n = 1'b0;
    else zone = znew;
    #1;
    check(clkreq === 1'b1, $sformatf("%s: clkreq up with no clock edge", tag));
    ok_hold = 1;
    repeat (START - 1) begin
      @(posedge clk);
      #1;
      if (!holds(h, 1) || clkreq !== 1'b1 || hold !== 1'b0) ok_hold = 0;
    end
    check(ok_hold, $sformatf("%s: outputs held for the four synchroniser edges", tag));
    @(posedge clk);
    #1;
    check(ready === 1'b0 && hold === 1'b1 && en === 1'b0 && sel === oh(h) && code === 3'(h) && clkreq === 1'b1,
          $sformatf("%s: the fifth edge starts: ready low, hold high, en_sense still low, sel and code held", tag));
    edges = 1;  // the start edge is the first edge of the sequence's count
    ok_sense = 1;
    while (ready !== 1'b1 && edges < SETTLE + 5) begin
      if (by_recal && edges == 3) #(T / 4) recal_n = 1'b1;
      if (mid_recal && edges == 40) #(T / 4) recal_n = 1'b0;
      if (mid_recal && edges == 44) #(T / 4) recal_n = 1'b1;
      @(posedge clk);
      edges++;
      #1;
      if (ready !== 1'b1 && !(en === 1'b1 && sel === oh(h) && code === 3'(h) && clkreq === 1'b1
                              && hold === 1'b1))
        ok_sense = 0;
    end
    check(ok_sense, $sformatf("%s: sel, code, clkreq and hold held, en_sense high from the sixth edge, through sensing", tag));
    check(hold === (want == h ? 1'b1 : 1'b0),
          $sformatf("%s: hold %b after the latch edge, want %0d (low only when the code moved)", tag, hold,
                    want == h));
    check(edges == SETTLE + 1, $sformatf("%s: latch on edge %0d after the start edge, want %0d", tag,
                                         edges - 1, SETTLE));
    check(holds(want, 1), $sformatf("%s: held %0d, new %0d: code %0d sel %b, want %0d", tag, h, nw,
                                    code, sel, want));
    zone_wait(by_recal ? zone : znew, want == h, tag);
    gclk_edges = 0;
    ok_hold = 1;
    repeat (2 * SEQ) begin
      cmp = ~cmp;
      @(posedge clk);
      #1;
      if (!holds(want, 1) || clkreq !== 1'b0 || hold !== 1'b0) ok_hold = 0;
    end
    cmp = th(nw);
    check(ok_hold && gclk_edges == 0, $sformatf("%s: still for two sequence lengths (%0d gated edges)",
                                                tag, gclk_edges));
    check(ready_rises == 1 && ready_falls == 1,
          $sformatf("%s: ready rose %0d and fell %0d times, want once each", tag, ready_rises,
                    ready_falls));
  endtask

  // the checks of the zone wait, the re-decision, RECAL_N and the stopped clock (see the header)
  task automatic redecision_checks();
    int edges, ev, h, nw;
    bit ok;
    logic [1:0] z0, z1;
    // keep-unless-two-steps over all 25 pairs, each from a fresh start-up, the zone moving up or
    // down by one zone
    for (h = 0; h < 5; h++)
      for (nw = 0; nw < 5; nw++) begin
        z0 = 2'b01;
        z1 = ((h + nw) % 2) ? 2'b11 : 2'b00;
        start_at(h, z0);
        redecide(h, nw, z1, 1'b0, 1'b0, $sformatf("zone %b -> %b, held %0d new %0d", z0, z1, h, nw));
      end

    // RECAL_N pulse: a full decision one step away, and at the same code
    start_at(2, 2'b01);
    redecide(2, 3, 2'b01, 1'b1, 1'b0, "RECAL_N, held 2 new 3");
    redecide(3, 3, 2'b01, 1'b1, 1'b0, "RECAL_N, held 3 new 3");
    // a request during the sensing of a zone re-decision makes it full (one step: taken)
    redecide(3, 2, 2'b11, 1'b0, 1'b1, "zone 01 -> 11 with RECAL_N while sensing, held 3 new 2");

    // RECAL_N held low: one full decision; clkreq high while low; its release starts nothing and
    // clkreq falls on the seventh edge after it (the RTL's header), five of them gated
    ready_rises = 0;
    ready_falls = 0;
    @(posedge clk);
    #(T / 4);
    cmp = th(1);  // one step from 2
    recal_n = 1'b0;
    edges = 0;
    while (ready !== 1'b0 && edges < 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == START, $sformatf("RECAL_N held low: start on edge %0d, want %0d", edges, START));
    repeat (SETTLE + WAIT + 2 * SEQ) @(posedge clk);
    #1;
    check(holds(1, 1) && clkreq === 1'b1 && ready_rises == 1 && ready_falls == 1,
          $sformatf("RECAL_N held low: one full decision (code %0d, %0d rises, %0d falls), clkreq high",
                    code, ready_rises, ready_falls));
    #(T / 4) recal_n = 1'b1;
    gclk_edges = 0;
    edges = 0;
    while (clkreq !== 1'b0 && edges < 12) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == 7 && gclk_edges == 5 && holds(1, 1) && ready_falls == 1,
          $sformatf("RECAL_N released: clkreq falls on edge %0d (want 7), %0d gated edges (want 5)",
                    edges, gclk_edges));

    // a request during the zone wait: held until the load, then one full decision
    ready_rises = 0;
    ready_falls = 0;
    @(posedge clk);
    #(T / 4);
    zone = 2'b01;  // from 11
    cmp = th(2);  // one step from 1: kept by the zone re-decision
    repeat (START + SETTLE) @(posedge clk);
    #1;
    check(holds(1, 1), "RECAL_N in the zone wait: the zone re-decision kept code 1");
    repeat (WAIT / 2) @(posedge clk);
    #(T / 4) recal_n = 1'b0;
    #(T * 3) recal_n = 1'b1;
    edges = 0;
    while (clkreq !== 1'b0 && edges < 2 * SEQ) begin
      @(posedge clk);
      edges++;
      #1;
    end
    repeat (SEQ) @(posedge clk);
    #1;
    check(holds(2, 1) && ready_rises == 2 && ready_falls == 2 && clkreq === 1'b0,
          $sformatf("RECAL_N in the zone wait: kept, then one full decision (code %0d, %0d rises)",
                    code, ready_rises));

    // the zone wait: a change in the middle of it is absorbed by the load
    start_at(2, 2'b01);
    ready_falls = 0;
    cmp = th(4);  // two steps away: a re-decision would move the code
    @(posedge clk);
    #(T / 4);
    zone = 2'b00;  // the start-up above ended its wait: redo one with a change inside it
    repeat (START) @(posedge clk);
    #1;
    check(ready === 1'b0, "zone change: a re-decision starts");
    repeat (SETTLE) @(posedge clk);
    #1;
    check(holds(4, 1), "zone change: latched code 4 (two steps)");
    repeat (WAIT / 2) @(posedge clk);
    #(T / 4) zone = 2'b11;
`ifndef GATE_LEVEL
    check(dut.zone_q === 2'b01, "zone register not loaded before the end of the wait");
`endif
    repeat (WAIT / 2) @(posedge clk);
    #1;
`ifndef GATE_LEVEL
    check(dut.zone_q === 2'b11, "zone register loaded on the load edge with the zone met in the wait");
`endif
    repeat (2 * SEQ) @(posedge clk);
    #1;
    check(ready_falls == 1 && holds(4, 1) && clkreq === 1'b0,
          "a zone change inside the wait starts no re-decision");
    // one too late for the load: the load takes the old zone, the next two edges start again
    @(posedge clk);
    #(T / 4);
    zone = 2'b01;
    cmp = th(4);
    repeat (START + SETTLE) @(posedge clk);
    #1;
    check(holds(4, 1), "zone change: latched, code kept");
    repeat (WAIT - 2) @(posedge clk);
    #(T / 4) zone = 2'b00;  // sampled first by the edge before the load edge: one stage short
    @(posedge clk);
    #1;
    check(ready === 1'b1 && clkreq === 1'b1, "a change one edge before the load: ready high, clkreq held");
    ready_falls = 0;
    edges = 0;
    while (ready !== 1'b0 && edges < 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == 4 && ready_falls == 1,
          $sformatf("a change too late for the load: re-decision on edge %0d from the one before the load, want 4 (the third after the load)",
                    edges));
    repeat (SETTLE + WAIT) @(posedge clk);
    #1;
    check(clkreq === 1'b0 && holds(4, 1), "after the late change: run mode at code 4");

    // the clock stopped for 1 ms: in run mode with a zone change, mid sensing, and in the zone wait
    start_at(1, 2'b01);
    ready_rises = 0;
    ready_falls = 0;
    cmp = th(3);  // two steps from 1
    @(negedge clk);
    run_clk = 1'b0;
    #(T / 4);
    ev = out_events;
    zone = 2'b11;
    #1;
    check(clkreq === 1'b1, "clock stopped: clkreq rises with no clock edge");
    #(T * 1000);
    check(out_events == ev && holds(1, 1) && clkreq === 1'b1,
          "clock stopped in run mode with a zone change: nothing moves in 1 ms");
    run_clk = 1'b1;
    edges = 0;
    while (ready !== 1'b0 && edges < 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == START, $sformatf("clock back: the re-decision starts on edge %0d, want %0d", edges, START));
    repeat (40) @(posedge clk);
    ev = out_events;
    stop_clock(1000);
    check(out_events == ev && ready === 1'b0 && en === 1'b1 && sel === oh(1) && clkreq === 1'b1,
          "clock stopped mid sensing: nothing moves in 1 ms");
    edges = 41;
    while (ready !== 1'b1 && edges < SETTLE + 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == SETTLE + 1 && holds(3, 1),
          $sformatf("clock back mid sensing: latch on edge %0d of the sequence, want %0d, code %0d",
                    edges - 1, SETTLE, code));
    repeat (WAIT / 2) @(posedge clk);
    ev = out_events;
    stop_clock(1000);
    check(out_events == ev && clkreq === 1'b1 && holds(3, 1), "clock stopped in the zone wait: nothing moves");
    edges = WAIT / 2;  // the edges of the wait so far
    while (clkreq === 1'b1 && edges < WAIT + 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == WAIT && ready_rises == 1 && ready_falls == 1,
          $sformatf("clock back in the zone wait: clkreq falls on edge %0d after the latch, want %0d",
                    edges, WAIT));
  endtask

  initial begin
    // mode 1 before any clock: rst_n driven low from 1 ns, no clock for 5 us
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 1'b0;
    #(T * 5);
    x_armed = 1;
    check(is_reset_state(), "reset values before any clock edge");
    check(!has_x({sel, en, ready, code}), "no unknown output in reset before any clock edge");
    // no clock: rst_n low from time zero with no edge, clock never toggled
    check(nc_reset_state(), "no clock: reset values with rst_n low from time zero and no edge");
`ifndef GATE_LEVEL
    check(!has_x({sel_c, en_c, ready_c, code_c, dut_c.rsync, dut_c.cnt, dut_c.sel_q}),
          "no clock: no unknown output or flop with rst_n low from time zero");
`else
    check(!has_x({sel_c, en_c, ready_c, code_c}),
          "no clock: no unknown output with rst_n low from time zero");
`endif
    rst_nc = 1'b1;  // released, still no clock edge
    #(T * 5);
    check(nc_reset_state(), "no clock: reset values after rst_n rises with no clock edge");
`ifndef GATE_LEVEL
    check(!has_x({sel_c, en_c, ready_c, code_c, dut_c.rsync, dut_c.cnt, dut_c.sel_q}),
          "no clock: no unknown output or flop after rst_n rises with no clock edge");
`else
    check(!has_x({sel_c, en_c, ready_c, code_c}),
          "no clock: no unknown output after rst_n rises with no clock edge");
`endif
    run_clk = 1'b1;
    repeat (4) @(posedge clk);
    check(is_reset_state(), "reset values with the clock running");

    // the second instance latches on its (SHORT + 2)-th edge
`ifndef GATE_LEVEL
    begin
      cmp = 4'b0111;
      edges_b = 0;
      #(T / 4) rst_n = 1'b1;
      while (ready_b !== 1'b1 && edges_b < SHORT + 10) begin
        @(posedge clk);
        edges_b++;
        #1;
      end
      check(edges_b == SHORT + 2, $sformatf("SETTLE=%0d: ready on edge %0d, want %0d", SHORT, edges_b,
                                          SHORT + 2));
      check(code_b === 3'd3 && sel_b === 5'b01000 && en_b === 1'b0, "SETTLE=3: code, sel, en");
    end
`else
    cmp = 4'b0111;
    #(T / 4) rst_n = 1'b1;
`endif

    // every comparator word
    for (int w = 0; w < 16; w++) run_word(4'(w), (w % 3 == 0) ? 2'b00 : (w % 3 == 1) ? 2'b01 : 2'b11);

    // synchroniser latency: the word latched is cmp as sampled two edges before the latch edge
    cmp = 4'b0001;
    reset_pulse();
    repeat (LATCH_EDGE - 3) @(posedge clk);
    #(T / 4) cmp = 4'b0111;  // sampled on edge LATCH_EDGE-2: latched
    repeat (3) @(posedge clk);
    #1;
    check(ready === 1'b1 && code === 3'd3 && sel === 5'b01000,
          "a word present from two edges before the latch is latched");
    cmp = 4'b0001;
    reset_pulse();
    repeat (LATCH_EDGE - 2) @(posedge clk);
    #(T / 4) cmp = 4'b1111;  // first sampled on edge LATCH_EDGE-1: too late
    repeat (2) @(posedge clk);
    #1;
    check(ready === 1'b1 && code === 3'd1 && sel === 5'b00010,
          "a word that changes after the edge two before the latch is not latched");

    // a new rst_n pulse after run mode repeats modes 1 to 3 and latches a new word (code 1 -> 3)
    cmp = 4'b1110;
    reset_pulse();
    repeat (LATCH_EDGE - 1) @(posedge clk);
    #1;
    check(ready === 1'b0 && is_reset_state(), "repeat: still sensing one edge before the latch");
    @(posedge clk);
    #1;
    check(ready === 1'b1 && code === 3'd3 && sel === 5'b01000, "repeat after a new rst_n pulse");

    // the no-clock instance's clock starts (while clk is low): it latches its word 1111 (code 4)
    // on the (SETTLE + 2)-th edge, so its flops held the reset state through the release
    @(negedge clk);
    check(nc_reset_state(), "no clock: reset values held until the clock starts");
    nc_clk_on = 1'b1;
    edges_b = 0;
    while (ready_c !== 1'b1 && edges_b < LATCH_EDGE + 5) begin
      @(posedge clk_nc);
      edges_b++;
      #1;
    end
    check(edges_b == LATCH_EDGE, $sformatf("no clock, then a clock: ready on edge %0d, want %0d",
                                          edges_b, LATCH_EDGE));
    check(code_c === 3'd4 && sel_c === 5'b10000 && en_c === 1'b0,
          "no clock, then a clock: code 4, sel 10000, en low");

    // the zone wait, re-decisions, RECAL_N and the stopped clock (on dut)
    redecision_checks();

    check(x_seen == 0, $sformatf("%0d clock edges with an unknown output", x_seen));
    check(gclk_pulses > 1000 && gclk_bad == 0,
          $sformatf("gated clock: %0d of %0d pulses not a whole high phase of clk", gclk_bad,
                    gclk_pulses));

    // activity window for the power of the routed netlist (see the header)
    if ($value$plusargs("power=%s", power_mode)) begin
      if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "tb_chebbiref_seq: +power without +vcd");
      if (power_mode == "sense") begin
        cmp = 4'b0011;
        reset_pulse();
        repeat (10) @(posedge clk);
        check(ready === 1'b0 && is_reset_state(), "power window: dut sensing");
      end else if (power_mode == "run") begin
        check(ready === 1'b1 && en === 1'b0, "power window: dut in run mode");
      end else $fatal(1, "tb_chebbiref_seq: +power=%s, want run or sense", power_mode);
      @(negedge clk);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      repeat (50) @(negedge clk);
      $dumpflush;
    end

    $display("failures = %0d", failed);
    $display("codes_checked = %0d", codes_checked);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || codes_checked != 16) $fatal(1, "tb_chebbiref_seq: %0d failures", failed);
    $finish(0);  // 0: no closing message after the summary line
  end

  // a bench that hangs fails
  initial begin
    #(T * 60000);
    $fatal(1, "tb_chebbiref_seq: timed out");
  end

endmodule
