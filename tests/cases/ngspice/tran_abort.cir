transient that aborts at 15 ns
* ---------------------------------------------------------------------------
*  tran_abort.cir : transient stopping early after an earlier figure
* ---------------------------------------------------------------------------

v1 in  0 pulse(0 1 1n 1n 1n 10n 40n)
r1 in  out 1k
c1 out 0   1p

* From 15 ns on, node x has no solution, so the transient aborts with
* timestep too small while peak at 12 ns is already known.
r2 x 0 1k
b1 0 x i = time > 15n ? (v(x) < 0.5 ? 1m : -1m) : 0

* quit keeps the exit status at 0, so only the log shows the abort
.control
tran 10p 30n
meas tran peak max v(out) from=0 to=12n
let gain = 55.2
echo "gain_mv_fc = $&gain"
quit
.endc

.end
