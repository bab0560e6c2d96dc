* header for the model bench's tests; no simulation reads it
.param vdd=1.8
.temp 27
