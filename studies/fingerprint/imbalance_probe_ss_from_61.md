# Which static imbalance predicts a cell's power-up at ss

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner ss --chips 60 --jobs 2 --first 61`, 0.16 CPU-h. It reads the kept bits of chips 61 to 120 of `studies/fingerprint/ss.txt` (146 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3277 of 3840 (85.3 %) | 0.751 | 2076 cells (54.1 %), up to 13.5 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3339 of 3840 (87.0 %) | 0.774 | 1937 cells (50.4 %), up to 15.4 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3402 of 3840 (88.6 %) | 0.800 | 1728 cells (45.0 %), up to 12.2 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3530 of 3840 (91.9 %) | 0.855 | 1324 cells (34.5 %), up to 8.74 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3634 of 3840 (94.6 %) | 0.912 | 887 cells (23.1 %), up to 6.28 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 3554 of 3840 (92.6 %) | 0.846 | 1808 cells (47.1 %), up to 17.9 | 0 |
