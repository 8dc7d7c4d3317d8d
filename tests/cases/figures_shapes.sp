* figures of each shape that ngspice prints
V1 a 0 pulse(0 1 1u 1u 1u 5u 20u)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
let offset = 0.5
op
print v(a) i(v1)
let gain = 2
print gain
echo "level = 1.25"
tran 0.1u 20u
meas tran settled avg v(b) from=2u to=10u
meas tran rise trig v(b) val=0.2 rise=1 targ v(b) val=0.8 rise=1
meas tran middle find v(b) at=5u
meas tran cross when v(b)=0.5 rise=1
meas tran peak max v(b)
print const.offset
quit
.endc
.end
