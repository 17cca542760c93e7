# Fingerprint bench run

`tt_sample_1` holds `command.log`, `powerup_1.txt`, `powerup_2.txt`, `form.txt` and the ngspice log `run.log` of sample 1 at tt, written by `benches/fingerprint.py` under `signoff sim signoff/puf.toml fingerprint --corner tt --samples 2`, with the tt table at NT 128 ns and tmax 32 ns. The tests recompute the figures from the states, read the time points from the log and the bench form from `form.txt`, and damage copies of the files.
