* test corner without device models: 1.2 V
.temp 27
.param vdd=1.2
