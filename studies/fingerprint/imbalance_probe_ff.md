# Which static imbalance predicts a cell's power-up at ff

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner ff --chips 60 --jobs 2`, 0.30 CPU-h. It reads the kept bits of chips 1 to 60 of `studies/fingerprint/ff.txt` (76 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3587 of 3840 (93.4 %) | 0.834 | 1323 cells (34.5 %), up to 12.7 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3612 of 3840 (94.1 %) | 0.859 | 1133 cells (29.5 %), up to 17.5 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3667 of 3840 (95.5 %) | 0.880 | 861 cells (22.4 %), up to 10.3 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3697 of 3840 (96.3 %) | 0.874 | 1287 cells (33.5 %), up to 14.2 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3342 of 3840 (87.0 %) | 0.670 | 3804 cells (99.1 %), up to 100 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 2800 of 3840 (72.9 %) | 0.514 | 3742 cells (97.4 %), up to 100 | 0 |
