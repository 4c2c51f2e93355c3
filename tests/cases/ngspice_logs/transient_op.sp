transient_op: both steppings fail, the transient operating point is used
* ------------------------------------------------------------------------
* transient_op.sp: a node with no DC path, solved only by transient op
* ------------------------------------------------------------------------
V1   in  0  pulse(0 1 5p 1p 1p 10p 20p)
C1   in  a  1p
C2   a   0  1p
B1   b   0  V=v(a)
R1   b   0  1k

.control
tran 1p 10p
echo run_done
.endc
.end
