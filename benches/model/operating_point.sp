* model bench: operating point of the channel with no input, as noise_fast sees it, in the
* configuration's solver (KLU), written out so that the noise run can start from it
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

Iapd 0 inp dc 0

.control
set num_threads=1
set width=400
op
print all > operating_point.txt
.endc
.end
