Oshra supply power and headroom margins in operation
.include $ROOT/cells/oshra.sp

.include $ROOT/benches/supply_feed.inc

Vpd pd 0 0
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

.option method=gear
.control
set num_threads=1
save i(Vsupply) v(supply) v(vdd) v(xlna.xcore.well) v(xlna.xcore.reuse_out)
+ @n.xlna.xcore.xreuse.xm2n.nsg13_lv_nmos[vdss] @n.xlna.xcore.xfollower.xm5.nsg13_lv_nmos[vdss]
+ v(xlna.xcore.xfollower.source) v(xlna.xcore.cg_bias) @n.xlna.xcore.xbias.xmcg_p.nsg13_lv_pmos[vdss]
tran 0.1n 200n
meas tran supply_current avg i(Vsupply) from=150n to=200n
meas tran supply_voltage avg v(supply) from=150n to=200n
meas tran vdd_core avg v(vdd) from=150n to=200n
meas tran well avg v(xlna.xcore.well) from=150n to=200n
meas tran reuse_out avg v(xlna.xcore.reuse_out) from=150n to=200n
meas tran m2n_vdsat avg @n.xlna.xcore.xreuse.xm2n.nsg13_lv_nmos[vdss] from=150n to=200n
meas tran m5_vds avg v(xlna.xcore.xfollower.source) from=150n to=200n
meas tran m5_vdsat avg @n.xlna.xcore.xfollower.xm5.nsg13_lv_nmos[vdss] from=150n to=200n
meas tran cg_line avg v(xlna.xcore.cg_bias) from=150n to=200n
meas tran cg_copy_vdsat avg @n.xlna.xcore.xbias.xmcg_p.nsg13_lv_pmos[vdss] from=150n to=200n
let supply_mw = -supply_current * supply_voltage * 1e3
let fwd_bias_v = vdd_core - well
let well_minus_out_v = well - reuse_out
let m2n_margin_v = reuse_out - m2n_vdsat
let m5_margin_v = m5_vds - m5_vdsat
let cg_copy_margin_v = vdd_core - cg_line - cg_copy_vdsat
echo "supply_mw = $&supply_mw"
echo "fwd_bias_v = $&fwd_bias_v"
echo "well_minus_out_v = $&well_minus_out_v"
echo "m2n_margin_v = $&m2n_margin_v"
echo "m5_margin_v = $&m5_margin_v"
echo "cg_copy_margin_v = $&cg_copy_margin_v"
.endc
.end
