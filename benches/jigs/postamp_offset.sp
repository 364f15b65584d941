* postamp_offset jig: offset at branch A per standard deviation of each device's mismatch
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* Start the operating point with each DAC's switch level near its value, as the
* calibration bench does. Some ss_cold operating points end in nan without it.
.nodeset v(xdut.xdaclo.von)=0.9 v(xdut.xdachi.von)=0.9

* Run with --schematic, so that the instance names hold. Each device is moved by one standard
* deviation of the kit's mismatch terms in turn (threshold 3.9 mV um for NMOS and 2.2 mV um for
* PMOS over the root of the area, 2 nm of length, mobility 0.5 and 0.33 % um over the root of
* the area; rppd 1.7 % um over the root of the area, a fit to a 60-resistor draw of the kit).
* The change of the branch A output at zero input, and of the TIA output, is printed per device.

.control
set num_threads=1
save v(tiap) v(tian) v(xdut.outap) v(xdut.outan)
op
let base_a = v(xdut.outap) - v(xdut.outan)
let base_t = v(tiap) - v(tian)
set base_a = "$&base_a"
set base_t = "$&base_t"

* NMOS
foreach dev xtia.xm1p xtia.xm1n xtia.xm1t xtia.xm2p xtia.xm2n xtia.xm2t xtia.xmfp xtia.xmfn xtia.xmft xtia.xmrn xtia.xm3a xtia.xm3b xtia.xm3t xpost.xm1 xpost.xm2 xpost.xm3 xpost.xm4 xpost.xma1 xpost.xma2 xpost.xma3 xpost.xma4 xpost.xma5 xpost.xma6
  let w = @n.xdut.{$dev}.nsg13_lv_nmos[w]
  let l = @n.xdut.{$dev}.nsg13_lv_nmos[l]
  let area = w * l * 1e12
  let svt = 3.9e-3 / sqrt(area)
  let su = 1 + 5e-3 / sqrt(area)
  let longer = l + 2e-9
  set svt = "$&svt"
  set su = "$&su"
  set l = "$&l"
  set longer = "$&longer"
  alter @n.xdut.{$dev}.nsg13_lv_nmos[delvto] = $svt
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set dvt = "$&change"
  set tvt = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_nmos[delvto] = 0
  alter @n.xdut.{$dev}.nsg13_lv_nmos[factuo] = $su
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set du = "$&change"
  set tu = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_nmos[factuo] = 1
  alter @n.xdut.{$dev}.nsg13_lv_nmos[l] = $longer
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set dl = "$&change"
  set tl = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_nmos[l] = $l
  let total = sqrt(($dvt)^2 + ($du)^2 + ($dl)^2) * 1e3
  let tia = sqrt(($tvt)^2 + ($tu)^2 + ($tl)^2) * 1e3
  echo "device $dev: branch a $&total mV (threshold $dvt, mobility $du, length $dl V), tia output $&tia mV"
end

* PMOS
foreach dev xtia.xp1p xtia.xp1n xtia.xmrp xtia.xm4a xtia.xm4b xtia.xm5p xtia.xm5n
  let w = @n.xdut.{$dev}.nsg13_lv_pmos[w]
  let l = @n.xdut.{$dev}.nsg13_lv_pmos[l]
  let area = w * l * 1e12
  let svt = 2.2e-3 / sqrt(area)
  let su = 1 + 3.3e-3 / sqrt(area)
  let longer = l + 2e-9
  set svt = "$&svt"
  set su = "$&su"
  set l = "$&l"
  set longer = "$&longer"
  alter @n.xdut.{$dev}.nsg13_lv_pmos[delvto] = $svt
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set dvt = "$&change"
  set tvt = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_pmos[delvto] = 0
  alter @n.xdut.{$dev}.nsg13_lv_pmos[factuo] = $su
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set du = "$&change"
  set tu = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_pmos[factuo] = 1
  alter @n.xdut.{$dev}.nsg13_lv_pmos[l] = $longer
  op
  let change = v(xdut.outap) - v(xdut.outan) - $base_a
  let tia = v(tiap) - v(tian) - $base_t
  set dl = "$&change"
  set tl = "$&tia"
  alter @n.xdut.{$dev}.nsg13_lv_pmos[l] = $l
  let total = sqrt(($dvt)^2 + ($du)^2 + ($dl)^2) * 1e3
  let tia = sqrt(($tvt)^2 + ($tu)^2 + ($tl)^2) * 1e3
  echo "device $dev: branch a $&total mV (threshold $dvt, mobility $du, length $dl V), tia output $&tia mV"
end

* rppd
foreach dev xtia.xr1p xtia.xr1n xtia.xr2p xtia.xr2n xtia.xrsp xtia.xrsn xtia.xrr xpost.xr1 xpost.xr2 xpost.xra1 xpost.xra2
  let w = @n.xdut.{$dev}.nr1[w]
  let l = @n.xdut.{$dev}.nr1[l]
  let longer = l * (1 + 1.7e-2 / sqrt(w * l * 1e12))
  set l = "$&l"
  set longer = "$&longer"
  alter @n.xdut.{$dev}.nr1[l] = $longer
  op
  let change = (v(xdut.outap) - v(xdut.outan) - $base_a) * 1e3
  let tia = (v(tiap) - v(tian) - $base_t) * 1e3
  alter @n.xdut.{$dev}.nr1[l] = $l
  echo "device $dev: branch a $&change mV, tia output $&tia mV"
end
.endc
.end
