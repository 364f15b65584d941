* TIA device currents, transconductances and saturation margins
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param range_start=1 range_end=1

* A teraohm from every node to ground helps Newton at the cold slow corners and moves nothing.
.options rshunt=1e12

.control
set num_threads=1
op

* node voltages
let common_mode = v(tiap)
let first = v(firstp)
let tail1 = v(xdut.xtia.tail1)
let tail2 = v(xdut.xtia.tail2)
let cm_gate = v(cmgate)
print common_mode first tail1 tail2 cm_gate

* saturation margin Vds - Vdsat of the stacked devices, in mV
let m1_margin = (v(firstp) - v(xdut.xtia.tail1) - @n.xdut.xtia.xm1n.nsg13_lv_nmos[vdss]) * 1e3
let m1t_margin = (v(xdut.xtia.tail1) - @n.xdut.xtia.xm1t.nsg13_lv_nmos[vdss]) * 1e3
let p1_margin = (v(vdda) - v(firstp) - abs(@n.xdut.xtia.xp1p.nsg13_lv_pmos[vdss])) * 1e3
let m2_margin = (v(tian) - v(xdut.xtia.tail2) - @n.xdut.xtia.xm2p.nsg13_lv_nmos[vdss]) * 1e3
let m2t_margin = (v(xdut.xtia.tail2) - @n.xdut.xtia.xm2t.nsg13_lv_nmos[vdss]) * 1e3
let m5_margin = (v(vdda) - v(tiap) - abs(@n.xdut.xtia.xm5p.nsg13_lv_pmos[vdss])) * 1e3
let m3b_margin = (v(cmgate) - v(xdut.xtia.tail3) - @n.xdut.xtia.xm3b.nsg13_lv_nmos[vdss]) * 1e3
let m3t_margin = (v(xdut.xtia.tail3) - @n.xdut.xtia.xm3t.nsg13_lv_nmos[vdss]) * 1e3
print m1_margin m1t_margin p1_margin m2_margin m2t_margin m5_margin m3b_margin m3t_margin

* small-signal figures
let id_m1 = @n.xdut.xtia.xm1p.nsg13_lv_nmos[ids]
let gm_m1 = @n.xdut.xtia.xm1p.nsg13_lv_nmos[gm]
let gds_m1 = @n.xdut.xtia.xm1p.nsg13_lv_nmos[gds]
let id_p1 = @n.xdut.xtia.xp1p.nsg13_lv_pmos[ids]
let gm_p1 = @n.xdut.xtia.xp1p.nsg13_lv_pmos[gm]
let gds_p1 = @n.xdut.xtia.xp1p.nsg13_lv_pmos[gds]
let id_m2 = @n.xdut.xtia.xm2p.nsg13_lv_nmos[ids]
let gm_m2 = @n.xdut.xtia.xm2p.nsg13_lv_nmos[gm]
let gds_m2 = @n.xdut.xtia.xm2p.nsg13_lv_nmos[gds]
let id_mf = @n.xdut.xtia.xmfp.nsg13_lv_nmos[ids]
let gm_mf = @n.xdut.xtia.xmfp.nsg13_lv_nmos[gm]
let id_m5 = @n.xdut.xtia.xm5p.nsg13_lv_pmos[ids]
let gds_m5 = @n.xdut.xtia.xm5p.nsg13_lv_pmos[gds]
print id_m1 gm_m1 gds_m1 id_p1 gm_p1 gds_p1 id_m2 gm_m2 gds_m2 id_mf gm_mf id_m5 gds_m5
let channel_supply_ma = -i(vsupa) * 1e3
print channel_supply_ma
.endc
.end
