* deck without a thread count
V1 a 0 1
R1 a 0 1k

.control
set noaskquit
op
print v(a)
.endc

.end
