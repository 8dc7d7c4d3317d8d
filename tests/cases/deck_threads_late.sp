* deck that sets its thread count after its first analysis
V1 a 0 1
R1 a 0 1k

.control
set noaskquit
let ready = 1
  op
set num_threads=1
ac lin 1 1k 1k
print v(a)
.endc

.end
