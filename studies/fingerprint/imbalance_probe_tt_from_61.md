# Which static imbalance predicts a cell's power-up at tt

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner tt --chips 60 --jobs 2 --first 61`, 0.18 CPU-h. It reads the kept bits of chips 61 to 120 of `studies/fingerprint/tt.txt` (83 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3612 of 3840 (94.1 %) | 0.888 | 859 cells (22.4 %), up to 6.52 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3651 of 3840 (95.1 %) | 0.907 | 775 cells (20.2 %), up to 8.24 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3696 of 3840 (96.2 %) | 0.933 | 571 cells (14.9 %), up to 5.01 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3733 of 3840 (97.2 %) | 0.948 | 576 cells (15.0 %), up to 4.92 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3494 of 3840 (91.0 %) | 0.761 | 2372 cells (61.8 %), up to 26.3 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 2986 of 3840 (77.8 %) | 0.567 | 3767 cells (98.1 %), up to 100 | 0 |
