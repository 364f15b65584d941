* Overload: core nodes around the 20 mA pulse in the fast range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* the overload bench's fast-range pulses
xalone inp apd_pulse peak=20u tpk=8n fwhm=300p
xlarge inp apd_pulse peak=20m tpk=18n fwhm=300p
xafter inp apd_pulse peak=20u tpk=28n fwhm=300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo vddd inp inn tiap tian xdut.outap xdut.outan firstp firstn xdut.xtia.tail1 xdut.xtia.tail2 cmgate xdut.xtia.clampp

* fast range only, to 6 ns after the last peak
tran 5p 34n 0 20p
wrdata overload_nodes.txt v(tdc_lo) v(inp) v(inn) v(tiap) v(tian) v(xdut.outap) v(xdut.outan) v(firstp) v(firstn) v(xdut.xtia.tail1) v(xdut.xtia.tail2) v(cmgate) v(xdut.xtia.clampp)
.endc
.end
