* ideal stand-ins
.param vdd=1.2
.param vddhv=3.3
