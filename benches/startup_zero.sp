* startup_zero: self-biased loops from their zero-current state
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* The initial conditions hold each loop in its state with no current while the
* transient's operating point is solved, and the transient releases them. With
* uic, ngspice starts the kit's OSDI transistors from zero charge whatever the
* node's initial condition, so pbias fell from 1.2 V to 0.26 V within the first
* femtoseconds at tt and the reference ran with no kick.

* Hold the constant-gm reference in its state with no current. The kick node
* starts low, so the start-up circuit must first charge it.
.ic v(xdut.nbias)=0 v(xdut.pbias)={vdd} v(xdut.xbias.degen)=0 v(xdut.xbias.kick)=0

* Hold each DAC's replica loop in its state with no current
.ic v(xdut.xdaclo.von)=0 v(xdut.xdaclo.mirror)={vddd} v(xdut.xdaclo.sink)=0 v(xdut.xdaclo.replica)=0
.ic v(xdut.xdachi.von)=0 v(xdut.xdachi.mirror)={vddd} v(xdut.xdachi.sink)=0 v(xdut.xdachi.replica)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) v(xdut.xdaclo.von) v(xdut.xdachi.von)

* operating point to reach
op
print v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) v(xdut.xdaclo.von) v(xdut.xdachi.von) > startup_zero_op.txt

* start from the zero state
tran 1n 2u 0 10n
wrdata startup_zero.txt v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) v(xdut.xdaclo.von) v(xdut.xdachi.von)
.endc
.end
