# Ramp check logs

`tt.log`, `ss.log`, `ff.log` and `pulse_tt.log` are ngspice logs of a full run of `checks/ramp.py` on `build/rampgate.spice`, with `build/extracted/puf8x8.spice` on VDDA in the ramp cases. They are cut down to the `name = number` lines that `kutsel.spice.figures` reads, because the node voltages and notes around them are not used.

`pulse_ff_hot_highv.log` is cut down in the same way from the case `pulse_ff_hot_highv` of that run. `pulse_ff_hot_highv_half_set.log` is cut down from a run of the same case on a copy of the netlist whose timer has a plain inverter on `t` and its charger and discharge on ERASE, as `test_planted_plain_timer_inverter_fails` patches it. There the enable stalled half set, rose through VDD/2 22 times and set only after the fine steps had ended, so the log fails on `enable_rises`, `erase_falls` and `largest_step_ns`.

The `pulse_tt_*.log` files are written by `make_pulse_copies.py` from `pulse_tt.log`, each with one figure changed. Every other file is a copy of `tt.log` with one change.

Each copy is named after its case. A file with `_at_` in its name holds one figure set exactly to its limit, which passes because the limits are inclusive. A file with `_under_` or `_over_` in its name holds the figure just past the limit, so it must fail. The copies `tt_missing_release_step_v.log`, `tt_ramp_us_twice.log`, `tt_truncated.log` and `tt_binary_junk.log` cannot be judged.
