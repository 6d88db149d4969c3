# chebbiref: design notes

Each design failure met while building chebbiref, with its cause and fix. Tool traps that cost a
run are here too, since the next bench would meet them again.

## Sequencer and co-simulation

- **The compiled RTL was not found, and nothing said so.** Cause: ngspice lower-cases d_cosim's
  sim_args and does not expand a variable in it; a wrong path gives only the warning "mismatched
  XSPICE/co-simulator input counts" and every output stays 0. Fix: the harness names the file as
  `$ROOT/build/rtl/chebbiref_seq.vvp`; signoff (and benches/wholecircuit.py for the command
  benches) replaces `$ROOT` and links the file into the run folder under a lower-case name; every
  bench fails a log that says "mismatched".
- **Icarus took the wrong top module.** Cause: the plug-in takes the first top module it finds.
  Fix: `iverilog -s chebbiref_seq` (Makefile target rtl).
- **The reset test passed outputs that were unknown.** Cause: Icarus 13's `$isunknown` returns 1
  for any concatenation of wires, so the first form of the check could not tell known from
  unknown. Fix: the bench tests `(^v) === 1'bx` on each output.
- **Icarus 13 rejected parts of the first RTL.** Cause: no unpacked-array parameters and no
  `automatic` declarations inside an unnamed block. Fix: the code table is a `case` function and
  the settle counter a module variable.
- **A code read back from the CODE lines compared unequal to 3.** Cause: a sum of conditional
  terms in ngspice's `.meas` came out 4.4e-16 off the integer. Fix: round with `floor(x + 0.5)`
  before comparing.
- **The check deck could not tell a latch from no latch.** Cause: its first comparator word
  (0011) decodes to code 2, the reset code, so SEL never moved. Fix: the word is 0111 (code 3).
