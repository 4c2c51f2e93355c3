plain: a divider that needs no stepping
* ------------------------------------------------------------------------
* plain.sp: operating point found at once
* ------------------------------------------------------------------------
V1   in  0  1
R1   in  a  1k
R2   a   0  1k
C1   a   0  1p

.control
tran 1p 10p
echo run_done
.endc
.end
