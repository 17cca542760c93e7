# Ramp check logs

`tt.log`, `ss.log`, `ff.log` and `pulse_tt.log` are ngspice logs of a full run of `checks/ramp.py` on `build/rampgate.spice` and `build/extracted/puf8x8.spice`. They are cut down to the `name = number` lines that `kutsel.spice.figures` reads, because the node voltages and notes around them are not used.

Every other file is a copy of `tt.log` or `pulse_tt.log` with one change, named after the case. A file with `_at_` in its name holds one figure set exactly to its limit, which passes because the limits are inclusive. A file with `_under_` or `_over_` in its name holds the figure just past the limit, so it must fail. The copies `tt_missing_release_step_v.log`, `tt_ramp_us_twice.log`, `tt_truncated.log` and `tt_binary_junk.log` cannot be judged.
