a transistor run that ends before its window, as a stopped transient does
v1 a 0 {vdd}
r1 a 0 1k
.op
.control
run
echo "error: the record ends before the step window"
.endc
.end
