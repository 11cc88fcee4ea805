RC lowpass for the measure.py wrdata fixtures
* R1 and C1 place the pole at 1 kHz
vin in 0 dc 0 ac 1 pulse(0 1 0 1u 1u 5u 10u)
r1 in out 1k
c1 out 0 159.155n

.control
set num_threads=1
ac dec 10 1 1meg
wrdata ac.txt v(out) v(in)
tran 1u 20u
wrdata tran.txt v(out) v(in)
.endc
.end
