=============================================
Comparator delay, attempt 7 (as committed)
=============================================

Stage A on rppd loads to MK, and the stage-B and stage-C devices sized for the offset budget. benches/cmpdelay.sp read 10.1 ns at ss_hot and 3.0 V on the schematic (commit 9c0f980). On the RC-extracted channel (commit 164281c, `signoff sim signoff/channel.toml cmpdelay --corner tt --at vdd=3.3`, and the ss_hot run of the sign-off run) a 1 fC pulse that peaks 8 mV over the static trip level does not fire the comparator at all, so the bench prints no figure. The time-walk bench on the same netlist finds that a 1 fC pulse fires only about 12 mV over that level, because the comparator's gain falls short of a logic swing within the pulse. The devices that keep the offset under its row cost about 4 ns against attempt 6, and the walk row, which the delay serves, holds at every corner and supply.
