* jitter: noise and pulse slope at branch A, fast range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.options sparse method=gear

Iapd 0 inp dc 0 ac 1
xapd inp apd_pulse peak=2u tpk=5n fwhm=300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No save line: with one, ngspice 45 keeps no data for .noise and aborts it.
ac dec 20 1e4 1e9
let zt = v(xdut.outap) - v(xdut.outan)
wrdata jitter_ac.txt zt
noise v(xdut.outap,xdut.outan) Iapd dec 20 1e4 1e9
setplot noise1
wrdata jitter_noise.txt onoise_spectrum
tran 2p 12n
let branch_a = v(xdut.outap) - v(xdut.outan)
wrdata jitter_pulse.txt branch_a
.endc
.end
