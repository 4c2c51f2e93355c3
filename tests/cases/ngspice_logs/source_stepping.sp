source_stepping: gmin stepping fails, source stepping finds the point
* ------------------------------------------------------------------------
* source_stepping.sp: a steep junction that only source stepping solves
* ------------------------------------------------------------------------
V1   in  0  5
R1   in  a  1
B1   a   0  I=1e-14*(exp(v(a)*1000)-1)
C1   a   0  1p

.control
tran 1p 10p
echo run_done
.endc
.end
