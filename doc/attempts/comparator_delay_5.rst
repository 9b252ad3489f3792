=============================================
Comparator delay, attempt 5 (commit f4a62da)
=============================================

Stage A was given larger loads, and the input pair and its swing limiter were placed in the SA well. benches/cmpdelay.sp on the schematic read 5.6 ns at tt and 6.1 ns at ss_hot and 3.0 V, against the 3 ns line of the first design review (R8). The comparator then spread 11 mV rms at its input, 0.17 fC referred to the input, over the offset row, so the sizes were not kept. The comparator notes (section 4, table 3) hold the whole series of attempts.
