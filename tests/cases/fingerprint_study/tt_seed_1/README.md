Recorded outputs of one chip of `make fingerprint` at tt, seed 1, three power-ups, from
`python3 studies/fingerprint_study.py --chips 3 --power-ups 3 --results /tmp/fpres --work /tmp/fpwork`:
the exported states `powerup_*.txt` and `imbalance.txt` as ngspice wrote them, and `figures.txt`, the
'name = value' lines of its `run.log` (the lines that `kutsel.spice.figures` reads), kept without the rest of the log.
