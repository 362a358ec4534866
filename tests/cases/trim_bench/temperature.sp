* temperature case: the temp option of a control script
* ===========================================================================
* R1 has a first-order coefficient of 1 %/K about 27 C, so its current shows
* the temperature that each op ran at, and CL's temp reads it back. The
* deck starts at 60 C.

.temp 60

VDD vdd 0 3.3
R1  vdd 0 1k tc1=0.01
CL  vdd 0 1p

.control
op
let start_ma = -i(vdd) * 1e3
let start_c = @cl[temp]
print start_ma start_c

option temp = -40
op
let cold_ma = -i(vdd) * 1e3
let cold_c = @cl[temp]
print cold_ma cold_c

option temp = 125
alter vdd dc = 3.6
op
let hot_ma = -i(vdd) * 1e3
let hot_c = @cl[temp]
let hot_v = @vdd[dc]
print hot_ma hot_c hot_v
.endc

.end
