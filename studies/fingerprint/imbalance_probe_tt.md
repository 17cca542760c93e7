# Which static imbalance predicts a cell's power-up at tt

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner tt --chips 60 --jobs 2 --trip`, 0.98 CPU-h. It reads the kept bits of chips 1 to 60 of `studies/fingerprint/tt.txt` (65 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3646 of 3840 (94.9 %) | 0.894 | 1042 cells (27.1 %), up to 8.28 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3674 of 3840 (95.7 %) | 0.915 | 743 cells (19.3 %), up to 8.45 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3722 of 3840 (96.9 %) | 0.944 | 485 cells (12.6 %), up to 4.5 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3745 of 3840 (97.5 %) | 0.948 | 411 cells (10.7 %), up to 3.5 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3459 of 3840 (90.1 %) | 0.783 | 2420 cells (63.0 %), up to 27.7 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 3012 of 3840 (78.4 %) | 0.590 | 3771 cells (98.2 %), up to 100 | 0 |
| trip offset, VDDA 0.45 V (sign reversed) | 2719 of 3836 (70.9 %) | 0.561 | 3131 cells (81.6 %), up to 42.5 | 4 |
| trip offset, VDDA 0.67 V (sign reversed) | 2576 of 3831 (67.2 %) | 0.536 | 3255 cells (85.0 %), up to 48.3 | 9 |
