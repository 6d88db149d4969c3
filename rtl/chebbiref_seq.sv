// chebbiref_seq: start-up sequencer and re-decision of the chebbiref current reference.
//
// Modes (see the architecture's "Modes", "Code table" and "Temperature-triggered recalibration"):
//   1. Reset, rst_n low (asynchronous, active low): sel = 5'b00100 (typical tap T2), en_sense = 1,
//      ready = 0, code = 2, clkreq = 1, hold = 0, set by the level of rst_n. A part that never sees
//      a clock stays here and delivers the typical-code current, held in reset or with rst_n
//      released.
//   2. Sensing: after rst_n rises, SETTLE clock cycles with T2 applied and the sensor powered. The
//      comparator word cmp is asynchronous to clk and passes a two-flop synchroniser.
//   3. Latch: on one clock edge the synchronised word is decoded, new = number of ones in cmp[3:0]
//      (bit 0 the lowest threshold), so a broken thermometer word maps to the valid word with the
//      same count and any word one wrong comparator can make lies within one step of the true
//      code. After a reset the decision is full: the same edge sets code = new, sel = one-hot(new),
//      drops en_sense and raises ready.
//   4. Zone wait and load: the gate stays open for WAIT more cycles while the new SEL settles; the
//      WAIT-th edge after the latch edge loads the zone register (zone_q) from the zone's two-flop
//      synchroniser and ends the sequence (idle_q); the same edge clears TRIG's synchroniser, and
//      the gate closes after it.
//   5. Run: every flop behind the clock gate is still. Only TRIG's two-flop synchroniser runs on
//      the free clock (when the SoC gives one).
//   6. Re-decision: TRIG (asynchronous) is high while the zone input or either stage of its
//      synchroniser differs from zone_q, or the recal input or either stage of its synchroniser
//      differs from the recal register, or a recal request waits. TRIG passes a two-flop
//      synchroniser on the free clock and only opens the clock gate. The zone and recal_n
//      synchronisers sit behind the gate, so with the gate open they catch up, and the first gated
//      edge that finds the synchronised zone changed, or a new RECAL_N request (recal_n low,
//      synchronised, while the recal register holds "released"), starts a re-decision: ready falls
//      and hold rises on that edge, en_sense rises on the next edge, sel stays at the held code (the
//      sensor senses on the held tap), and on the latch edge, the SETTLE-th after the start edge,
//      new = ones(cmp_s) as in 3. The held code stays unless |new - held| >= 2 (one wrong comparator
//      moves one step; two mean an upset or a wrong first decision); then code and sel change at
//      that edge only, and hold falls on it. A RECAL_N request seen at the start edge, during
//      sensing or at the latch edge makes the decision full: code = new whatever its distance. The
//      latch edge raises ready and drops en_sense; then 4 as after a reset, and hold, if still high
//      (the code kept), falls on the load edge. A gated edge that finds only a RECAL_N release
//      (recal_n back high) loads the recal register and starts nothing. The zone register takes the synchronised zone at the load
//      edge, whatever it did during the sequence: a zone that moved because SEL moved (the watch
//      reads a node that the tap can touch), or during sensing, starts no second re-decision. A
//      RECAL_N request met during the zone wait is held (req_q) until a latch serves it, and starts
//      one full decision when the wait ends, however short the pulse once its synchroniser has
//      taken it. So each change of the zone after a load starts one re-decision (the watch holds
//      the zone as a level), and each fall of RECAL_N that the recal synchroniser takes starts one
//      full decision however long RECAL_N stays low. While a sequence runs the gate is open and
//      one gated edge takes recal_n. In run mode the gate is closed and the synchroniser takes
//      recal_n only on the third rising clk edge after the fall (see the timing below), so there
//      a fall asks for a full decision only if recal_n stays low over at least three rising clk
//      edges; a shorter pulse, or one that ends while clk is stopped, is lost: TRIG and clkreq
//      rise and fall again and nothing is stored.
//   A new rst_n pulse at any time repeats 1 to 4: rst_n overrides all.
//
// Timing from rst_n's rise to ready (exact, as before the re-decision was added): ready rises on
// the (SETTLE + 2)-th rising clock edge after rst_n rises: two edges release the reset
// synchroniser, then SETTLE edges of settling, the last of which latches. With SETTLE = 96 that is
// the 98th edge. In the benches rst_n is released at 12 us with rising clock edges at 0.5, 1.5, 2.5
// ... us (edge k at k - 0.5 us), so the first edge after the release is edge 13 and ready rises on
// edge 13 + 97 = 110 counted from the start of the supply ramp. The word latched is cmp as sampled
// two edges before the latch edge. The zone register loads on the (SETTLE + 2 + WAIT)-th edge (the
// 130th edge of the start-up benches).
//
// Timing of a re-decision (exact, with the free clock running and the gate closed): a zone change,
// or a fall of recal_n, raises TRIG at once; rising edge e1 takes it into t_m, e2 into t_s, and the
// gate opens in the low phase after e2; gated edges e3 and e4 pass the input through its
// synchroniser behind the gate, and e5 is the start edge (ready falls, hold rises). recal_n must
// still be low at e3, where rs_m takes it: if it rises before e3, TRIG clears and the fall is
// lost (a fall that races e1 may be taken one edge later, so four clk periods low always
// suffice); the zone is a level and stays until it is taken. e6 raises
// en_sense (moved one edge later than before the output hold, so that hold is high one edge before
// the sensor loads PG: the sensor is now powered SETTLE - 1 cycles before the latch edge, and the
// word latched was sampled SETTLE - 3 cycles after it was powered). The latch edge is the SETTLE-th
// gated edge after the start edge (unchanged), and the load edge the WAIT-th after the latch edge;
// the gate closes after it. A change that the load edge did not take (the zone, in the
// second stage of its synchroniser only after that edge) keeps TRIG high: t_m and t_s take it on
// the next two edges, and the third edge after the load edge starts a re-decision. A clock stopped
// at any point moves nothing: every flop waits for its next edge, and the sequence continues with
// the same count of edges when the clock returns (a recal_n pulse still counts only the edges it
// is low over).
//
// WAIT = 32: the zone that the load edge takes is the watch's output as sampled two edges before
// it, 30 us after SEL moved. After a code change the output settles with the follower gate RT as
// the body loop's dominant node (5 pF, about 5 us) and then a slow tail of the exponential share at
// -40 C. The held circuit at tt, -40 C, 1.5 V with SEL stepped from code 2 (the design notes,
// "Re-decision"): to code 4 (-4.3 %) the output lies 0.013 % from its final value 20 us after the
// step and 0.003 % after 30 us; to code 0 (+2.6 %) 0.012 % and 0.008 %. The watch's reference
// follows the same mirror, so 30 us leaves its input within 0.01 % of a current step, far inside
// its hysteresis; a shorter wait would sample the tail, a longer one only keeps the clock longer.
//
// HOLD (output, a flop through one gate like the others; 0 in reset and through a start-up): high
// while the analog top holds the output mirror's gate lines on their own capacitance
// (cells/gatehold.sch), so that the sensor and comparators, powered during a re-decision, cannot
// move the output: their PG-gated devices take about 1 pC from the core's gate line PG when they
// turn on, and hand it back when they turn off (the design notes, "Output hold during a
// re-decision"). hold rises on the start edge of a re-decision or a RECAL_N full decision, one edge
// before en_sense rises, so the switches are open before the sensor loads PG. It falls on the load
// edge when the latch kept the code (en_sense fell WAIT edges earlier and PG has settled), or on the
// latch edge itself when the latch moved the code (the new code's current must reach the output,
// which then settles with the body loop as after a start-up). A full decision that finds the held
// code moves nothing and falls on the load edge too.
//
// CLKREQ (asynchronous output, no clock edge needed to raise it):
//   clkreq = ~(idle_q & rst_n) | TRIG | t_m | t_s | ~recal_n,
// high while rst_n is low, while a sequence runs (from the reset, or from a start edge, up to its
// load edge), while TRIG is high (a zone change, a recal_n change, a request waiting), while TRIG's
// synchroniser holds a 1 (the gate open), and while recal_n is low. It falls on the first rising
// edge of clk after which idle_q is 1, TRIG is 0 and t_m and t_s are 0, one clock-to-Q after that
// edge: after a start-up or a re-decision the load edge itself, unless a change is pending then
// (recal_n low, or a change the load did not take: it falls after the sequence that change starts);
// after RECAL_N rises following a full decision, the seventh edge: two for t_m and t_s, two for the
// recal synchroniser behind the gate, one that updates the recal register, two for t_m and t_s to
// fall. The gate closes on the same edge. So clkreq low means that both inputs and every stage of
// both synchronisers agree with the registers and the gate is closed: a clock stopped while clkreq
// is low loses no zone change, which raises clkreq and stays until it is taken. A recal_n pulse
// raises clkreq too, but clkreq falls again when recal_n rises before the recal synchroniser has
// taken it (at once with clk stopped), and the pulse is lost. clkreq is the one output that is not
// a flop through one gate: it must follow asynchronous inputs without a clock. It can glitch while
// an input moves, which only asks for the clock early.
//
// Reset: rst_n is asserted asynchronously (every flop clears at once) and released synchronously
// through a two-flop reset synchroniser, so no flop behind the gate leaves reset on a clock edge
// that races the release. The input synchronisers (TRIG's on clk, the zone's and recal_n's behind
// the gate) clear on rst_n's level too and leave reset with it (their data is asynchronous anyway;
// the next stage resolves a release that races an edge). Every flop resets to 0: the outputs are
// each one flop through one gate with rst_n,
//   sel[2] = ~(sel_q[2] & rst_n), sel[k] = sel_q[k] & rst_n (k != 2),
//   en_sense = ~(en_q & rst_n), ready = ready_q & rst_n, hold = hold_q & rst_n,
//   code = code_q ^ 3'b010 gated the same way,
// so the stored state of mode 1 is all zeros and the outputs take their reset values from the level
// of rst_n alone, whatever the flops hold (no decoder between a flop and an output, so no glitch).
// (clkreq: see above; its term ~(idle_q & rst_n) makes it 1 from the level of rst_n.)
//
// No clock: a part held in reset and never clocked, or whose rst_n rises with no clock edge after
// it, sits in mode 1 (typical tap, sensor on) until its clock starts. The flops reset on the level
// of rst_n, as the kit's flops do: rst_n reaches them through an always_comb buffer (a wire after
// synthesis), which runs once at time zero after every always procedure has started (IEEE
// 1800-2017, section 9.2.2.2.2). So in simulation a rst_n that is low from time zero, with no edge
// on it, still clears the flops at time zero, and a rst_n high from time zero resets nothing (the
// flops stay unknown, as an unreset part's would).
//
// Clock gate: the gate's enable run = ~idle_q | t_s is latched while clk is low and ANDed with
// clk, so the gated clock gclk carries whole high phases of clk or none, and a change of run while
// clk is high (the load edge, t_s on the free clock, or rst_n clearing idle_q asynchronously) acts
// from the next low phase on. run comes from flops only (TRIG, which reads asynchronous inputs,
// reaches it through t_m and t_s), so the gate's latch never samples an asynchronous signal. idle_q
// rises on the load edge, which clears t_s, and the latch takes run = 0 in the low phase after it,
// so the next rising edge and every one after it stop at the gate. rst_n's fall clears idle_q at
// once (through rsync) and the gate opens in the next low phase of clk at the latest, which comes
// before the first rising edge after rst_n's rise however short the pulse: every flop sees the same
// edges after the release as without the gate. (rst_n is asynchronous: a fall just before a rising
// edge can leave the latch undecided for that one edge, which falls inside the reset and is
// resolved in the half period that follows.) The reset synchroniser sits behind the gate too. The
// reset itself opens the gate: rsync clears on the level of rst_n and clears idle_q, so the gate is
// open before rsync needs its first edge, and nothing on the way from rst_n to the open gate waits
// for a clock (the design notes, "Sequencer clock gate"). Synthesis (SYNTHESIS defined) places the
// kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1, whose Liberty view carries the gate's
// setup and hold check for the timer; simulation runs the same latch and AND written out.
//
// Power-up: RST_N must stay low until VDD has reached 1.5 V. The flops' state at a low supply is
// not defined and their asynchronous reset cannot be relied on there; holding RST_N low until the
// supply is within the specified range is what puts the part in mode 1.
//
// Synthesisable: plain flops with asynchronous reset, plain gates, and one integrated clock gate
// cell; no latch outside it.
`timescale 1ns / 1ps

module chebbiref_seq #(
    parameter int SETTLE = 96,  // clock cycles of settling on the applied tap before a latch
    parameter int WAIT   = 32   // clock cycles from a latch edge to the zone load (see the header)
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic [3:0] cmp,       // thermometer word from the comparators, asynchronous to clk
    input  logic [1:0] zone,      // the watch: zone[0] above the cold trip, zone[1] above the hot
    input  logic       recal_n,   // asynchronous, active low: a full decision on the held tap
                                  // (low over >= 3 rising clk edges; see the header, mode 6)
    output logic       en_sense,  // 1: sensor and comparators powered
    output logic [4:0] sel,       // one-hot body tap select, sel[k] joins tap Tk to the body
    output logic [2:0] code,      // latched code 0..4
    output logic       ready,     // 1: code latched, sensor off
    output logic       clkreq,    // 1: the sequencer needs clock edges (see the header)
    output logic       hold       // 1: the output mirror's gate lines held (see the header, "HOLD")
);

  localparam logic [2:0] CODE_TYP = 3'd2;
  localparam logic [4:0] SEL_TYP = 5'b00100;
  localparam int CW = $clog2(SETTLE + WAIT);  // counter width: holds 0 .. SETTLE + WAIT - 1

  // ones count of the comparator word: the code table (16 words -> 0..4)
  function automatic logic [2:0] ones(input logic [3:0] w);
    ones = {2'b00, w[0]} + {2'b00, w[1]} + {2'b00, w[2]} + {2'b00, w[3]};
  endfunction

  // one-hot of a code 0..4
  function automatic logic [4:0] onehot(input logic [2:0] c);
    onehot = 5'b00001 << c;
  endfunction

  // two or more steps between two codes 0..4
  function automatic logic far(input logic [2:0] a, input logic [2:0] b);
    far = (a > b) ? (a - b >= 3'd2) : (b - a >= 3'd2);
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
  logic       hold_q;  // hold

  // sequence state behind the gate, all zeros in mode 1
  logic       idle_q;  // 1: the sequence has ended (zone loaded), 0: a sequence runs
  logic       keep_q;  // 1: a code is held (0 only until the first latch after a reset)
  logic [1:0] zone_q;  // the zone register
  logic       rl_q;    // the recal register: the synchronised request as of the last gated edge
  logic       req_q;   // a recal request not yet served by a latch

  // TRIG (asynchronous): something differs from the registers, at the inputs or in any stage of
  // their synchronisers behind the gate; it only opens the gate, through two flops on the free
  // clock
  logic [1:0] zs_m, zs_s;  // the zone's synchroniser, behind the gate
  logic       rs_m, rs_s;  // the recal request's (recal_n low), behind the gate
  wire trig = (zone != zone_q) | (zs_m != zone_q) | (zs_s != zone_q)
              | (~recal_n != rl_q) | (rs_m != rl_q) | (rs_s != rl_q) | req_q;
  // TRIG's synchroniser on the free clock; the load edge clears it, so the gate closes right after
  // that edge (a TRIG still high after it, from a change the load did not take, is sampled again)
  logic t_m, t_s;
  wire load;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      t_m <= 1'b0;
      t_s <= 1'b0;
    end else begin
      t_m <= trig & ~load;
      t_s <= t_m & ~load;
    end

  // the clock gate (see the header, "Clock gate"): every flop below runs on gclk, which stops once
  // the zone is loaded, and starts again on TRIG or once rst_n has cleared idle_q
  wire run = ~idle_q | t_s;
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

  // two-flop synchronisers of the zone and of the recal request, on the gated clock
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      zs_m <= 2'b00;
      zs_s <= 2'b00;
      rs_m <= 1'b0;
      rs_s <= 1'b0;
    end else begin
      zs_m <= zone;
      zs_s <= zs_m;
      rs_m <= ~recal_n;
      rs_s <= rs_m;
    end

  wire zdiff = (zs_s != zone_q);   // the synchronised zone differs from the register
  wire rfall = rs_s & ~rl_q;       // a new recal request (recal_n has fallen)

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

  // phases of a sequence: sensing (ready_q low), then the zone wait (ready_q high) up to the load
  logic [CW-1:0] cnt;
  wire sensing = ~idle_q & ~ready_q;
  wire last = sensing & (cnt == CW'(SETTLE - 1));                  // the latch edge
  assign load = ~idle_q & ready_q & (cnt == CW'(SETTLE + WAIT - 1)); // the zone load edge
  wire start = idle_q & (zdiff | rfall | req_q);                   // a re-decision's first edge

  // sequence counter: counts the edges of a sequence from 0, back to 0 on the load edge
  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) cnt <= '0;
    else if (load) cnt <= '0;
    else if (!idle_q) cnt <= cnt + 1'b1;

  // the held code and the decision at the latch edge
  wire [2:0] held = code_q ^ CODE_TYP;
  wire [2:0] new_code = ones(cmp_s);
  wire take = ~keep_q | req_q | rfall | far(new_code, held);

  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) begin
      code_q  <= 3'b000;
      sel_q   <= 5'b00000;
      en_q    <= 1'b0;
      ready_q <= 1'b0;
      hold_q  <= 1'b0;
      idle_q  <= 1'b0;
      keep_q  <= 1'b0;
      zone_q  <= 2'b00;
      rl_q    <= 1'b0;
      req_q   <= 1'b0;
    end else begin
      if (start) begin  // ready falls, the output's gate lines are held, sel stays
        ready_q <= 1'b0;
        hold_q  <= 1'b1;
        idle_q  <= 1'b0;
      end else if (last) begin  // the latch
        if (take) begin
          code_q <= new_code ^ CODE_TYP;
          sel_q  <= onehot(new_code) ^ SEL_TYP;
        end
        if (take && new_code != held) hold_q <= 1'b0;  // a new code: the output follows it now
        ready_q <= 1'b1;
        en_q    <= 1'b1;
        keep_q  <= 1'b1;
      end else if (load) begin  // the zone register, after the wait
        zone_q <= zs_s;
        idle_q <= 1'b1;
        hold_q <= 1'b0;
      end
      // the sensor is powered on the first edge of sensing, one edge after the start edge of a
      // re-decision (hold is high by then); after a reset en_q is 0 already
      if (sensing && cnt == '0) en_q <= 1'b0;
      rl_q <= rs_s;  // the recal register follows the synchroniser on every gated edge
      // a request is held until a latch serves it: one met at the latch edge or before is served
      // by that latch, one met in the zone wait or while idle by the next decision
      if (last) req_q <= 1'b0;
      else if (rfall) req_q <= 1'b1;
    end

  // outputs: each one flop through one gate with rst_n, AND for a reset value of 0, NAND for 1
  // (the XOR with a constant is an inverter on the bits whose reset value is 1)
  assign sel = (sel_q & {5{arst_n}}) ^ SEL_TYP;
  assign code = (code_q & {3{arst_n}}) ^ CODE_TYP;
  assign en_sense = ~(en_q & arst_n);
  assign ready = ready_q & arst_n;
  assign hold = hold_q & arst_n;
  // the clock request (see the header, "CLKREQ")
  assign clkreq = ~(idle_q & arst_n) | trig | t_m | t_s | ~recal_n;

endmodule
