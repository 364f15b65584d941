* Input pad capacitance by AC admittance
.global sub!
Vsub sub! 0 0
Viovdd iovdd 0 3.3
Vvdd vdd 0 {vdd}
.param vpad=0.65
Vpad pad 0 dc {vpad} ac 1
xpad 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog
Rload padres 0 1g

.control
set num_threads=1
save i(vpad)

* sweep the pad voltage over the input common-mode range
ac lin 1 100e6 100e6
let cap = -imag(i(vpad)) / (2 * pi * 100e6) * 1e15
echo "pad_cap_650mv_ff = $&cap"
alterparam vpad = 0.72
reset
ac lin 1 100e6 100e6
let cap = -imag(i(vpad)) / (2 * pi * 100e6) * 1e15
echo "pad_cap_720mv_ff = $&cap"
alterparam vpad = 0.8
reset
ac lin 1 100e6 100e6
let cap = -imag(i(vpad)) / (2 * pi * 100e6) * 1e15
echo "pad_cap_800mv_ff = $&cap"
alterparam vpad = 0.9
reset
ac lin 1 100e6 100e6
let cap = -imag(i(vpad)) / (2 * pi * 100e6) * 1e15
echo "pad_cap_900mv_ff = $&cap"
.endc
.end
