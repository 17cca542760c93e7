# Fingerprint bench run

`tt_sample_1` holds `command.log`, `powerup_1.txt` and `powerup_2.txt` of sample 1 at tt, written by `benches/fingerprint.py` under `signoff sim signoff/puf.toml fingerprint --corner tt,ss,ff --samples 2`. The power-up states are byte-identical to those of the same sample in `signoff run signoff/puf.toml`. The tests recompute the figures from the states and damage copies of the files.
