* params.sp: a tiny deck for the bench-parameter checks of flow/run_bench.tcl (tests/suite_bench.sh)
* PARAM CODE int 0 127 64 a trim code
* PARAM GAIN real -1 1 0.5 a real value
* PARAM SEGS ints 0 3 1,2 a list of integers
* PARAM VALS reals -1 1 0.5,-0.5 a list of reals
.param code=@CODE@ gain=@GAIN@
V1 a 0 {code*gain}
R1 a 0 1k
.control
set num_threads=1
op
compose sv values @SEGS@ (0)
compose vv values @VALS@ (0)
let n = length(sv) - 1
let m = length(vv) - 1
let va = v(a)
echo RESULT va $&va
echo RESULT nseg $&n
echo RESULT nval $&m
let s0 = sv[0]
let v0 = vv[0]
echo RESULT seg0 $&s0
echo RESULT val0 $&v0
.endc
.end
