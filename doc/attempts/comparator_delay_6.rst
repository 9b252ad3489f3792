==================================================
Comparator delay, attempt 6 (not kept, scratch run)
==================================================

Attempt 5 with every comparator current doubled, 0.2 mW more. benches/cmpdelay.sp on the schematic read 5.0 ns at tt and 5.5 ns at ss_hot and 3.0 V, against the 3 ns line, with the offset of attempt 5. Doubling the current bought 0.5 ns. The sizes were a scratch edit of design/channel.toml and are not kept.
