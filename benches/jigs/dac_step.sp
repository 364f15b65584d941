* dac_step jig: DC threshold steps of both DACs in the whole channel
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* Start the operating point with each DAC's switch level near its value, as the
* calibration bench does. Some ss_cold operating points end in nan without it.
.nodeset v(xdut.xdaclo.von)=0.9 v(xdut.xdachi.von)=0.9

.control
set num_threads=1
save v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(xdut.xdaclo.cell6) v(xdut.ndac) @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp6.nsg13_lv_pmos[ids] @n.xdut.xbias.xmn7.nsg13_lv_nmos[ids] @n.xdut.xdaclo.xm6s.nsg13_lv_nmos[ids] @n.xdut.xdaclo.xmr5.nsg13_lv_nmos[ids] @n.xdut.xdaclo.xmr1.nsg13_lv_nmos[ids] v(xdut.xdaclo.replica) v(xdut.xdaclo.von) v(xdut.xdaclo.kick)

* branch levels at the codes that the calibration bench uses
alterparam thr_lo_code = -40
alterparam thr_hi_code = -40
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set am40 = "$&a"
set bm40 = "$&b"
echo "code -40: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

alterparam thr_lo_code = -13
alterparam thr_hi_code = -13
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set am13 = "$&a"
set bm13 = "$&b"
echo "code -13: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

alterparam thr_lo_code = 0
alterparam thr_hi_code = 0
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set a0 = "$&a"
set b0 = "$&b"
echo "code 0: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

alterparam thr_lo_code = 27
alterparam thr_hi_code = 27
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set a27 = "$&a"
set b27 = "$&b"
echo "code 27: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

alterparam thr_lo_code = 40
alterparam thr_hi_code = 40
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set a40 = "$&a"
set b40 = "$&b"
echo "code 40: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

alterparam thr_lo_code = 63
alterparam thr_hi_code = 63
reset
op
let a = (v(xdut.outap) - v(xdut.outan)) * 1e3
let b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3
let drain = (v(xdut.xdaclo.cell6) - v(xdut.ndac)) * 1e3
set a63 = "$&a"
set b63 = "$&b"
echo "code 63: branch a $&a mV, branch b $&b mV, cell 6 drain above ndac $&drain mV"

* reference chain at code 63, with the instance names of --schematic
let ref = @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids]
let copy = @n.xdut.xbias.xmp6.nsg13_lv_pmos[ids]
let diode = @n.xdut.xbias.xmn7.nsg13_lv_nmos[ids] / 32
let unit = @n.xdut.xdaclo.xm6s.nsg13_lv_nmos[ids] / 64
let ratio = unit / diode
echo "reference $&ref A, copy $&copy A, diode unit $&diode A, cell 6 unit $&unit A, unit over diode $&ratio"
let replica = @n.xdut.xdaclo.xmr5.nsg13_lv_nmos[ids] / 4
let sink = @n.xdut.xdaclo.xmr1.nsg13_lv_nmos[ids] / 4
let above = (v(xdut.xdaclo.replica) - v(xdut.ndac)) * 1e3
let cell = (v(xdut.xdaclo.cell6) - v(xdut.xdaclo.replica)) * 1e3
echo "replica unit $&replica A, sink unit $&sink A, replica above ndac $&above mV, cell 6 above replica $&cell mV"

* half-cell step at code 0
alterparam thr_lo_code = 0
alterparam thr_hi_code = 0
alterparam busy_held = 1
reset
op
let half_a = (v(xdut.outap) - v(xdut.outan)) * 1e3 - $a0
let half_b = (v(xdut.outbp) - v(xdut.outbn)) * 1e3 - $b0

* LSB of each threshold step, as the calibration bench sees it
let lsb_a_27 = ($a0 - $a27) / 27
let lsb_a_40 = ($a0 - $a40) / 40
let lsb_a_cal = ($am13 - $a27) / 40
let lsb_b_27 = ($b0 - $b27) / 27
let lsb_b_40 = ($b0 - $b40) / 40
let lsb_b_cal = ($bm13 - $b27) / 40
let lsb_a_span = ($am40 - $a63) / 103
echo "lsb_a_27_mv = $&lsb_a_27"
echo "lsb_a_40_mv = $&lsb_a_40"
echo "lsb_a_cal_mv = $&lsb_a_cal"
echo "lsb_b_27_mv = $&lsb_b_27"
echo "lsb_b_40_mv = $&lsb_b_40"
echo "lsb_b_cal_mv = $&lsb_b_cal"
echo "lsb_a_span_mv = $&lsb_a_span"
echo "half_a_mv = $&half_a"
echo "half_b_mv = $&half_b"
.endc
.end
