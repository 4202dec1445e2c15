# seq: the live sequencer ran with no Verilog behind it

**What failed.** The first plain ngspice run of benches/seq_smoke.sp gave seq_errors = 69:
no control moved at all. The log held only a warning, `Warning: mismatched XSPICE/co-simulator
input counts: 20/0`, and the run went on to the end with every d_cosim output at 0.

**Cause.** lc_seq_live names the compiled model as `sim_args=["$ROOT/build/lc_seq_cosim.vvp"]`.
`signoff sim` replaces `$ROOT` and links the file into the run folder; plain ngspice expands
environment variables in `.include` paths but not inside a model's string parameter, and it
lowers the case of that string. Icarus found no file `$root/build/...`, and d_cosim carried on
with zero ports instead of stopping.

**Fix.** `make seq-smoke` / `make seq-smoke-gates` prepare the run folder as signoff does: the
decks' `$ROOT` is replaced by the project folder and the .vvp is linked in as `./cosim.vvp`.
The make targets fail on `mismatched`, `Unable to open` or any `Error` line in the log, and
the smoke bench itself counts every missing edge, so a missing model can no longer pass.
