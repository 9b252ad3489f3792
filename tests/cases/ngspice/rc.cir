rc step response
* ---------------------------------------------------------------------------
*  rc.cir : RC pulse response for the runner tests
* ---------------------------------------------------------------------------

v1 in  0 pulse(0 1 1n 1n 1n 10n 40n)
r1 in  out 1k
c1 out 0   1p

.control
tran 10p 30n
meas tran peak max v(out)
meas tran t50 when v(out)=0.5 rise=1
let gain = 55.2
echo "gain_mv_fc = $&gain"
.endc

.end
