* test case: a corner header with no kit models
.option seed=1
.temp 27
.param vdd=1.2
.param vddio=3.3
