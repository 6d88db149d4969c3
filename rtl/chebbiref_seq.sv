// chebbiref_seq: start-up sequencer of the chebbiref current reference.
//
// Modes (see the architecture's "Modes" and "Code table"):
//   1. Reset, rst_n low (asynchronous, active low): sel = 5'b00100 (typical tap T2), en_sense = 1,
//      ready = 0, code = 2, set by the level of rst_n. A part that never sees a clock stays here
//      and delivers the typical-code current, held in reset or with rst_n released.
//   2. Sensing: after rst_n rises, SETTLE clock cycles with T2 applied and the sensor powered. The
//      comparator word cmp is asynchronous to clk and passes a two-flop synchroniser.
//   3. Latch: on one clock edge the synchronised word is decoded, code = number of ones in cmp[3:0]
//      (bit 0 the lowest threshold), so a broken thermometer word maps to the valid word with the
//      same count and any word one wrong comparator can make lies within one step of the true
//      code. The same edge sets sel = one-hot(code), drops en_sense and raises ready.
//   4. Run: the sequencer gates its own clock. A latch-based clock gate closed by ready stops the
//      clock of every flop, so no flop sees a clock edge after the latch edge. A new rst_n pulse
//      opens the gate again and repeats 1 to 3.
//
// Timing from rst_n's rise to ready (exact): ready rises on the (SETTLE + 2)-th rising clock edge
// after rst_n rises: two edges release the reset synchroniser, then SETTLE edges of settling, the
// last of which latches. With SETTLE = 96 that is the 98th edge. In the benches rst_n is released
// at 12 us with rising clock edges at 0.5, 1.5, 2.5 ... us (edge k at k - 0.5 us), so the first
// edge after the release is edge 13 and ready rises on edge 13 + 97 = 110 counted from the start
// of the supply ramp (within the 115 the whole-circuit start-up needs). The word latched is cmp as
// sampled two edges before the latch edge.
//
// Reset: rst_n is asserted asynchronously (every flop clears at once) and released synchronously
// through a two-flop reset synchroniser, so no flop leaves reset on a clock edge that races the
// release. Every flop resets to 0: the outputs are each one flop through one gate with rst_n,
//   sel[2] = ~(sel_q[2] & rst_n), sel[k] = sel_q[k] & rst_n (k != 2),
//   en_sense = ~(en_q & rst_n), ready = ready_q & rst_n, code = code_q ^ 3'b010 gated the same way,
// so the stored state of mode 1 is all zeros and the outputs take their reset values from the level
// of rst_n alone, whatever the flops hold (no decoder between a flop and an output, so no glitch).
//
// No clock: a part held in reset and never clocked, or whose rst_n rises with no clock edge after
// it, sits in mode 1 (typical tap, sensor on) until its clock starts. The flops reset on the level
// of rst_n, as the kit's flops do: rst_n reaches them through an always_comb buffer (a wire after
// synthesis), which runs once at time zero after every always procedure has started (IEEE
// 1800-2017, section 9.2.2.2.2). So in simulation a rst_n that is low from time zero, with no edge
// on it, still clears the flops at time zero, and a rst_n high from time zero resets nothing (the
// flops stay unknown, as an unreset part's would).
//
// Clock gate: the gate's enable run = ~ready_q is latched while clk is low and ANDed with clk, so
// the gated clock gclk carries whole high phases of clk or none, and a change of run while clk is
// high (the latch edge, or rst_n clearing ready_q asynchronously) acts from the next low phase on.
// ready_q rises on the latch edge; the latch takes run = 0 in the low phase after it, so the next
// rising edge and every one after it stop at the gate. rst_n's fall clears ready_q at once
// (through rsync) and the gate opens in the next low phase of clk at the latest, which comes before
// the first rising edge after rst_n's rise however short the pulse: every flop sees the same edges
// after the release as without the gate. (rst_n is asynchronous: a fall just before a rising edge
// can leave the latch undecided for that one edge, which falls inside the reset and is resolved in
// the half period that follows.)
// The reset synchroniser sits behind the gate too. The reset itself opens the gate: rsync clears on
// the level of rst_n and clears ready_q, so the gate is open before rsync needs its first edge, and
// nothing on the way from rst_n to the open gate waits for a clock. On the ungated clock its two
// flops made the flow balance their clock against the gate's delay with a chain of clock buffers
// that never stops (the design notes, "Sequencer clock gate").
// Synthesis (SYNTHESIS defined) places the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1,
// whose Liberty view carries the gate's setup and hold check for the timer; simulation runs the
// same latch and AND written out.
//
// Power-up: RST_N must stay low until VDD has reached 1.5 V. The flops' state at a low supply is
// not defined and their asynchronous reset cannot be relied on there; holding RST_N low until the
// supply is within the specified range is what puts the part in mode 1.
//
// Synthesisable: plain flops with asynchronous reset, plain gates at the outputs, and one
// integrated clock gate cell; no latch outside it.
`timescale 1ns / 1ps

module chebbiref_seq #(
    parameter int SETTLE = 96  // clock cycles of settling with the typical tap before the latch
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic [3:0] cmp,       // thermometer word from the comparators, asynchronous to clk
    output logic       en_sense,  // 1: sensor and comparators powered
    output logic [4:0] sel,       // one-hot body tap select, sel[k] joins tap Tk to the body
    output logic [2:0] code,      // latched code 0..4
    output logic       ready      // 1: code latched, sensor off
);

  localparam logic [2:0] CODE_TYP = 3'd2;
  localparam logic [4:0] SEL_TYP = 5'b00100;
  localparam int CW = $clog2(SETTLE + 1);  // counter width: holds 0 .. SETTLE

  // ones count of the comparator word: the code table (16 words -> 0..4)
  function automatic logic [2:0] ones(input logic [3:0] w);
    ones = {2'b00, w[0]} + {2'b00, w[1]} + {2'b00, w[2]} + {2'b00, w[3]};
  endfunction

  // one-hot of a code 0..4
  function automatic logic [4:0] onehot(input logic [2:0] c);
    onehot = 5'b00001 << c;
  endfunction

  // rst_n as the flops and the output gates see it: a buffer (see the header, "No clock")
  logic arst_n;
  always_comb arst_n = rst_n;

  // stored state of the outputs, all zeros in mode 1 (see the header): the output is the stored
  // bit through one gate with rst_n, inverted for the bits whose reset value is 1
  logic [4:0] sel_q;   // sel ^ SEL_TYP
  logic [2:0] code_q;  // code ^ CODE_TYP
  logic       en_q;    // ~en_sense
  logic       ready_q; // ready

  // the clock gate (see the header, "Clock gate"): every flop runs on gclk, which stops once the
  // code is latched and starts again once rst_n has cleared ready_q
  wire run = ~ready_q;
  logic gclk;
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cg (
      .CLK (clk),
      .GATE(run),
      .GCLK(gclk)
  );
`else
  logic run_l;  // run, latched while clk is low
  always_latch if (!clk) run_l <= run;
  assign gclk = clk & run_l;
`endif

  // reset synchroniser: asserts with rst_n, releases two clock edges after rst_n rises
  logic [1:0] rsync;
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) rsync <= 2'b00;
    else rsync <= {rsync[0], 1'b1};
  wire rst_i_n = rsync[1];

  // two-flop synchroniser of the asynchronous comparator word
  logic [3:0] cmp_m, cmp_s;
  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) begin
      cmp_m <= 4'b0000;
      cmp_s <= 4'b0000;
    end else begin
      cmp_m <= cmp;
      cmp_s <= cmp_m;
    end

  // settling counter: counts edges after the reset release; the edge that finds SETTLE - 1 latches
  // (and counts on to SETTLE, where the closed gate holds it)
  logic [CW-1:0] cnt;
  wire last = (cnt == CW'(SETTLE - 1));
  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) cnt <= '0;
    else cnt <= cnt + 1'b1;

  // the latch: one edge sets the code, one-hot sel, en_sense low and ready
  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) begin
      code_q  <= 3'b000;
      sel_q   <= 5'b00000;
      en_q    <= 1'b0;
      ready_q <= 1'b0;
    end else if (last) begin
      code_q  <= ones(cmp_s) ^ CODE_TYP;
      sel_q   <= onehot(ones(cmp_s)) ^ SEL_TYP;
      en_q    <= 1'b1;
      ready_q <= 1'b1;
    end

  // outputs: each one flop through one gate with rst_n, AND for a reset value of 0, NAND for 1
  // (the XOR with a constant is an inverter on the bits whose reset value is 1)
  assign sel = (sel_q & {5{arst_n}}) ^ SEL_TYP;
  assign code = (code_q & {3{arst_n}}) ^ CODE_TYP;
  assign en_sense = ~(en_q & arst_n);
  assign ready = ready_q & arst_n;

endmodule
