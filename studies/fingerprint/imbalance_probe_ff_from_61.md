# Which static imbalance predicts a cell's power-up at ff

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner ff --chips 60 --jobs 2 --first 61`, 0.25 CPU-h. It reads the kept bits of chips 61 to 120 of `studies/fingerprint/ff.txt` (74 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3540 of 3840 (92.2 %) | 0.877 | 996 cells (25.9 %), up to 9.11 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3571 of 3840 (93.0 %) | 0.888 | 870 cells (22.7 %), up to 12.9 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3628 of 3840 (94.5 %) | 0.911 | 759 cells (19.8 %), up to 8.73 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3709 of 3840 (96.6 %) | 0.930 | 558 cells (14.5 %), up to 6.11 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3351 of 3840 (87.3 %) | 0.759 | 2955 cells (77.0 %), up to 61.4 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 2785 of 3840 (72.5 %) | 0.548 | 3742 cells (97.4 %), up to 100 | 0 |
