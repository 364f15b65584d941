* noise_fast: fast-range output noise at branch A
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.options sparse

Iapd 0 inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No save line: with one, ngspice 45 keeps no data for .noise and aborts it.
ac dec 20 1e4 1e9
let zt = v(xdut.outap) - v(xdut.outan)
wrdata noise_ac.txt zt
noise v(xdut.outap,xdut.outan) Iapd dec 20 1e4 1e9
setplot noise1
wrdata noise_fast.txt onoise_spectrum
.endc
.end
