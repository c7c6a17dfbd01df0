* test corner without device models: 1.32 V
.temp 85
.param vdd=1.32
