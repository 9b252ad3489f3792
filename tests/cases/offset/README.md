Inputs of tests/test_offset_bench.py, written for this project.

- channel_ac.txt: the AC sweep of benches/offset.sp (ten points a decade, 0.25 MHz to 500 MHz, from IN to the comparator input) on the RC-extracted channel at fs, 3.0 V and mismatch seed 3, written by `wrdata` on 2026-12-24 from the bench of this change before its pulse arithmetic moved into the control block. Columns: frequency, real and imaginary part.
