# seq: an .if branch inside a subcircuit broke every instance

**What failed.** lc_seq_live and lc_seq_gates turn their parameters mode and win into constant
inputs with `.if` blocks inside the subcircuit, and guard against out-of-range values. The
first guard, `.if (mode < 0 | ...)` holding an instance of a subcircuit that does not exist,
stopped every run: first `Syntax error: letter [|]`, and with `||` `unknown subckt: xseq.xbad`
although the condition was false.

**Cause.** ngspice's expression parser takes `||`, not `|`. And it expands subcircuit
instances before it drops the branches of `.if` that are false, so an unknown subcircuit is
an error in any branch; element values in a false branch are dropped correctly (tested: a
resistor chosen by `.if (p == 1)` per instance).

**Fix.** The guard is now a resistor that names a model that does not exist
(`rbad VDDL VSS 1g lc_seq_live_parameter_out_of_range`): models are looked up after the
branches are chosen, so it fails only when the parameters are out of range (tested with
mode = 5: `unknown parameter (lc_seq_live_parameter_out_of_range)`, run stopped).
