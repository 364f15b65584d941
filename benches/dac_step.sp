* dac_step: every threshold code through the logic, clock stopped
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.options method=gear

* The low threshold code counts up from -64 to +63, one code every 40 ns,
* and the high one counts down from +63, so the two DACs always differ.
* Bit k is a square wave of 2^(k+1) codes; bit 6 is the sign.
.param hold=40n
Vtlo0 tlo0 0 pulse(0 {vddd} {1*hold} 100p 100p {1*hold-100p} {2*hold})
Vtlo1 tlo1 0 pulse(0 {vddd} {2*hold} 100p 100p {2*hold-100p} {4*hold})
Vtlo2 tlo2 0 pulse(0 {vddd} {4*hold} 100p 100p {4*hold-100p} {8*hold})
Vtlo3 tlo3 0 pulse(0 {vddd} {8*hold} 100p 100p {8*hold-100p} {16*hold})
Vtlo4 tlo4 0 pulse(0 {vddd} {16*hold} 100p 100p {16*hold-100p} {32*hold})
Vtlo5 tlo5 0 pulse(0 {vddd} {32*hold} 100p 100p {32*hold-100p} {64*hold})
Vtlo6 tlo6 0 pwl(0 {vddd} {64*hold} {vddd} {64*hold+100p} 0)
Vthi0 thi0 0 pulse({vddd} 0 {1*hold} 100p 100p {1*hold-100p} {2*hold})
Vthi1 thi1 0 pulse({vddd} 0 {2*hold} 100p 100p {2*hold-100p} {4*hold})
Vthi2 thi2 0 pulse({vddd} 0 {4*hold} 100p 100p {4*hold-100p} {8*hold})
Vthi3 thi3 0 pulse({vddd} 0 {8*hold} 100p 100p {8*hold-100p} {16*hold})
Vthi4 thi4 0 pulse({vddd} 0 {16*hold} 100p 100p {16*hold-100p} {32*hold})
Vthi5 thi5 0 pulse({vddd} 0 {32*hold} 100p 100p {32*hold-100p} {64*hold})
Vthi6 thi6 0 pwl(0 0 {64*hold} 0 {64*hold+100p} {vddd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5.12u
let branch_a = v(xdut.outap) - v(xdut.outan)
let branch_b = v(xdut.outbp) - v(xdut.outbn)
wrdata dac_step.txt branch_a branch_b v(cal_sat)
.endc
.end
