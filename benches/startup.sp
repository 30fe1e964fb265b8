Oshra reference start-up after a supply ramp and after power-down
.include $ROOT/cells/oshra.sp

Vsupply supply 0 pwl(0 0 10n 0 110n {vdd})
Rfeed supply feed 1
Lfeed feed vdd 0.5n

Vpd pd 0 pwl(0 0 600n 0 600.1n {dvdd} 800n {dvdd} 800.1n 0)
Vcharge charge 0 0

Vsrc src 0 0
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xlna rfin rfout pd charge vdd 0 oshra

.option method=gear
.control
set num_threads=1
save v(supply) v(pd) @n.xlna.xcore.xbias.xmref_n2.nsg13_lv_nmos[ids]
tran 0.1n 1.2u
wrdata startup.txt @n.xlna.xcore.xbias.xmref_n2.nsg13_lv_nmos[ids] v(pd) v(supply)
.endc
.end
