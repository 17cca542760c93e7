# Noise step and solver step of the fingerprint bench

Written by studies/bench_steps.py from the bench runs under build/steps. The tests are those of the architecture (Power-up and noise model); kutsel/fingerprint/steps.py holds them. A run is one call of benches/fingerprint.py with --mismatch and seed 1 to 20, two chips of puf8x8, from a copy of the corner's table that differs only in NT and tmax.

## tt

Step test, two power-ups of 20 seeds (2560 bits each):

| NT | tmax | against | bits that differ, power-up 1 / 2 | holds |
|---|---|---|---|---|
| 128 ns | 128 ns | 64 ns | 16 / 14 of 1536 (12 seeds, which already exceed the limit) | no: power-up 1: 16 of 1536 bits differ, more than 2; power-up 2: 14 of 1536 bits differ, more than 2 |
| 128 ns | 64 ns | 32 ns | 7 / 8 of 1536 (12 seeds, which already exceed the limit) | no: power-up 1: 7 of 1536 bits differ, more than 2; power-up 2: 8 of 1536 bits differ, more than 2 |
| 128 ns | 32 ns | 16 ns | 0 / 1 of 2560 | yes |
| 64 ns | 64 ns | 32 ns | 0 / 2 of 2560 | yes |

Flip test, six power-ups of the same 20 seeds against the reference (paired bootstrap, seed 20261225, 10000 draws):

| pair | flips | ratio | 95 % interval | mean hw % | mean hd_inter % | time points a power-up | CPU-s a run of six power-ups (least to most) | holds |
|---|---|---|---|---|---|---|---|---|
| reference, NT 4 ns, ngspice's own step | 120 | | | 51.133 | 50.391 | 6558 | 655 (603 to 711) | |
| NT 128 ns, tmax 32 ns | 134 | 1.117 | 0.867 to 1.434 | 50.977 | 50.547 | 331 | 57 (49 to 68) | yes |
| NT 64 ns, tmax 64 ns | 132 | 1.100 | 0.829 to 1.402 | 50.977 | 51.016 | 414 | 54 (46 to 60) | yes |

The first two power-ups of the six-power-up runs at NT 128 ns, tmax 32 ns differ from its two-power-up runs of the same 20 seeds in 0 and 0 of 2560 bits.
The first two power-ups of the six-power-up runs at NT 64 ns, tmax 64 ns differ from its two-power-up runs of the same 20 seeds in 0 and 0 of 2560 bits.

Chosen at tt: NT 128 ns, tmax 32 ns, 331 time points a power-up against the reference's 6558.

## ss

Step test, two power-ups of 20 seeds (2560 bits each):

| NT | tmax | against | bits that differ, power-up 1 / 2 | holds |
|---|---|---|---|---|
| 128 ns | 128 ns | 64 ns | 0 / 0 of 2560 | yes |
| 64 ns | 64 ns | 32 ns | 0 / 0 of 2560 | yes |

Flip test, six power-ups of the same 20 seeds against the reference (paired bootstrap, seed 20261225, 10000 draws):

| pair | flips | ratio | 95 % interval | mean hw % | mean hd_inter % | time points a power-up | CPU-s a run of six power-ups (least to most) | holds |
|---|---|---|---|---|---|---|---|---|
| reference, NT 4 ns, ngspice's own step | 286 | | | 50.430 | 51.953 | 5161 | 518 (462 to 627) | |
| NT 128 ns, tmax 128 ns | 263 | 0.920 | 0.767 to 1.119 | 50.625 | 51.562 | 168 | 26 (21 to 34) | yes |
| NT 64 ns, tmax 64 ns | 291 | 1.017 | 0.839 to 1.222 | 50.586 | 51.797 | 325 | 38 (34 to 41) | yes |

The first two power-ups of the six-power-up runs at NT 128 ns, tmax 128 ns differ from its two-power-up runs of the same 20 seeds in 0 and 0 of 2560 bits.
The first two power-ups of the six-power-up runs at NT 64 ns, tmax 64 ns differ from its two-power-up runs of the same 20 seeds in 0 and 0 of 2560 bits.

Chosen at ss: NT 128 ns, tmax 128 ns, 168 time points a power-up against the reference's 5161.

## ff

Step test, two power-ups of 20 seeds (2560 bits each):

| NT | tmax | against | bits that differ, power-up 1 / 2 | holds |
|---|---|---|---|---|
| 32 ns | 32 ns | 16 ns | 21 / 18 of 512 (4 seeds, which already exceed the limit) | no: power-up 1: 21 of 512 bits differ, more than 2; power-up 2: 18 of 512 bits differ, more than 2 |
| 32 ns | 16 ns | 8 ns | 8 / 12 of 512 (4 seeds, which already exceed the limit) | no: power-up 1: 8 of 512 bits differ, more than 2; power-up 2: 12 of 512 bits differ, more than 2 |
| 32 ns | 8 ns | 4 ns | 3 / 4 of 512 (4 seeds, which already exceed the limit) | no: power-up 1: 3 of 512 bits differ, more than 2; power-up 2: 4 of 512 bits differ, more than 2 |
| 32 ns | 4 ns | 2 ns | 0 / 1 of 2560 | yes |
| 64 ns | 64 ns | 32 ns | 60 / 66 of 512 (4 seeds, which already exceed the limit) | no: power-up 1: 60 of 512 bits differ, more than 2; power-up 2: 66 of 512 bits differ, more than 2 |
| 64 ns | 32 ns | 16 ns | 43 / 43 of 512 (4 seeds, which already exceed the limit) | no: power-up 1: 43 of 512 bits differ, more than 2; power-up 2: 43 of 512 bits differ, more than 2 |
| 64 ns | 16 ns | 8 ns | 16 / 10 of 384 (3 seeds, which already exceed the limit) | no: power-up 1: 16 of 384 bits differ, more than 2; power-up 2: 10 of 384 bits differ, more than 2 |
| 64 ns | 8 ns | 4 ns | 2 / 3 of 384 (3 seeds, which already exceed the limit) | no: power-up 2: 3 of 384 bits differ, more than 2 |
| 64 ns | 4 ns | 2 ns | 1 / 2 of 2560 | yes |
| 16 ns | 16 ns | 8 ns | 10 / 5 of 1536 (12 seeds, which already exceed the limit) | no: power-up 1: 10 of 1536 bits differ, more than 2; power-up 2: 5 of 1536 bits differ, more than 2 |
| 16 ns | 8 ns | 4 ns | 7 / 8 of 2560 | no: power-up 1: 7 of 2560 bits differ, more than 2; power-up 2: 8 of 2560 bits differ, more than 2 |
| 16 ns | none | | | no tmax of the chain holds |
| 4 ns (reference) | ngspice's own | 2 ns | 0 / 0 of 2560 | yes |

Flip test, six power-ups of the same 20 seeds against the reference (paired bootstrap, seed 20261225, 10000 draws):

| pair | flips | ratio | 95 % interval | mean hw % | mean hd_inter % | time points a power-up | CPU-s a run of six power-ups (least to most) | holds |
|---|---|---|---|---|---|---|---|---|
| reference, NT 4 ns, ngspice's own step | 163 | | | 50.938 | 51.406 | 7012 | 711 (657 to 822) | |
| NT 32 ns, tmax 4 ns | 155 | 0.951 | 0.777 to 1.138 | 51.133 | 50.859 | 2175 | 334 (291 to 374) | yes |
| NT 64 ns, tmax 4 ns | 162 | 0.994 | 0.774 to 1.237 | 51.016 | 50.781 | 1878 | 196 (178 to 221) | yes |

The first two power-ups of the six-power-up runs at NT 32 ns, tmax 4 ns differ from its two-power-up runs of the same 20 seeds in 0 and 0 of 2560 bits.
The first two power-ups of the six-power-up runs at NT 64 ns, tmax 4 ns differ from its two-power-up runs of the same 3 seeds in 0 and 0 of 384 bits.

Chosen at ff: NT 64 ns, tmax 4 ns, 1878 time points a power-up against the reference's 7012.

## Cost

One sample (seed 1, two chips, two power-ups) of each corner's table beside the reference of the same seed, the 6 runs side by side:

| corner | pair | time points a power-up | ngspice_cpu_s | reference time points | reference CPU-s | CPU ratio |
|---|---|---|---|---|---|---|
| tt | NT 128 ns, tmax 32 ns | 332 | 20.9 | 6558 | 167.7 | 0.125 |
| ss | NT 128 ns, tmax 128 ns | 168 | 11.1 | 5161 | 133.8 | 0.083 |
| ff | NT 64 ns, tmax 4 ns | 1878 | 69.3 | 7012 | 178.2 | 0.389 |

Mean over the corners: 33.8 CPU-s against the reference's 159.9, a ratio of 0.211.
