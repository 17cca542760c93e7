# Which static imbalance predicts a cell's power-up at ss

Written by studies/imbalance_probe.py; the command was `python3 studies/imbalance_probe.py --corner ss --chips 60 --jobs 1`, 0.19 CPU-h. It reads the kept bits of chips 1 to 60 of `studies/fingerprint/ss.txt` (164 unstable cells of 3840) and runs a DC deck of its own for each chip with the same mismatch seed. The kept charging imbalance of every cell came out again within 0.50 units of its third significant digit, so the decks drew the same mismatch. The charging imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.

| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | cells without a value |
|---|---|---|---|---|
| nodes at 0 V, VDDA 0.3 V (the kept measure) | 3310 of 3840 (86.2 %) | 0.753 | 2021 cells (52.6 %), up to 12.7 | 0 |
| nodes at VDDA / 2, VDDA 0.3 V | 3360 of 3840 (87.5 %) | 0.777 | 1862 cells (48.5 %), up to 14.7 | 0 |
| nodes at VDDA / 2, VDDA 0.45 V | 3408 of 3840 (88.8 %) | 0.803 | 1734 cells (45.2 %), up to 12.4 | 0 |
| nodes at VDDA / 2, VDDA 0.6 V | 3518 of 3840 (91.6 %) | 0.864 | 1472 cells (38.3 %), up to 10 | 0 |
| nodes at VDDA / 2, VDDA 0.75 V | 3635 of 3840 (94.7 %) | 0.910 | 943 cells (24.6 %), up to 7.04 | 0 |
| nodes at VDDA / 2, VDDA 0.9 V | 3570 of 3840 (93.0 %) | 0.840 | 1875 cells (48.8 %), up to 19.7 | 0 |
