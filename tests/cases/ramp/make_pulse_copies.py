#!/usr/bin/env python3
# Writes the pulse_tt_*.log copies of pulse_tt.log, each with one figure changed; run it from any folder
# after pulse_tt.log is recorded again.

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

# name of the copy: the figure and the value that it gets
COPIES = {
    "pulse_tt_erase_delay_ns_at_100": ("erase_delay_ns", 100.0),
    "pulse_tt_erase_delay_ns_over_100": ("erase_delay_ns", 100.1),
    "pulse_tt_enable_low_us_at_10": ("enable_low_us", 10.0),
    "pulse_tt_enable_low_us_under_10": ("enable_low_us", 9.999),
    "pulse_tt_erase_high_us_at_10": ("erase_high_us", 10.0),
    "pulse_tt_erase_high_us_under_10": ("erase_high_us", 9.999),
    "pulse_tt_ready_before_pulse_us_at_0": ("ready_before_pulse_us", 0.0),
    "pulse_tt_ready_before_pulse_us_under_0": ("ready_before_pulse_us", -0.001),
    "pulse_tt_enable_rises_under_1": ("enable_rises", 0.0),
    "pulse_tt_enable_rises_over_1": ("enable_rises", 2.0),
    "pulse_tt_erase_falls_under_1": ("erase_falls", 0.0),
    "pulse_tt_erase_falls_over_1": ("erase_falls", 2.0),
    "pulse_tt_resets_under_1": ("resets", 0.0),
    "pulse_tt_resets_over_1": ("resets", 2.0),
    "pulse_tt_releases_under_1": ("releases", 0.0),
    "pulse_tt_releases_over_1": ("releases", 2.0),
    "pulse_tt_largest_step_ns_at_limit": ("largest_step_ns", 0.5),
    "pulse_tt_largest_step_ns_over_limit": ("largest_step_ns", 0.5001),
}


def main():
    base = (HERE / "pulse_tt.log").read_text()
    for name, (figure, value) in COPIES.items():
        text, count = re.subn(rf"^{figure} = \S+$", f"{figure} = {value:.10e}", base, flags=re.M)
        if count != 1:
            raise SystemExit(f"pulse_tt.log has {count} lines of {figure}, needs 1")
        (HERE / f"{name}.log").write_text(text)
        print(f"wrote {name}.log")


if __name__ == "__main__":
    main()
