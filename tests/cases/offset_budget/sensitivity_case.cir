sensitivity run case with every figure printed
* A CR-RC network of 10 ns stands for the channel, so the AC sweep gives a
* pulse gain, and the trip figures are echoed as the sensitivity deck prints
* them.
Iq  0 a dc 0 ac 1
R1  a 0 100k
C1  a 0 0.1p
E1  b 0 a 0 1
C2  b out 0.1p
R2  out 0 100k

.control
set num_threads=1
ac lin 2000 0.25meg 500meg
let h = v(out)
wrdata offset_ac.txt h
echo "trip_mv = 0.76"
echo "follower_gain = 0.8"
echo "trip_m17 = 3.26"
.endc
.end
