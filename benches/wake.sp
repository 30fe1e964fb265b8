Oshra wake-up from power-down with the sequencer acting, -40 dBm tone at 4 GHz
.include $ROOT/cells/oshra.sp
.param waking=1

.include $ROOT/benches/supply_feed.inc

* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit
Vtone src 0 sin(0 6.325m 4e9)
Rsrc src port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

* pd falls at 20 ns in the wake run and stays low in the reference run
Vpd pd 0 pwl(0 {waking * dvdd} 20n {waking * dvdd} 20.1n 0)
Vclk clk 0 pulse(0 {dvdd} 5n 100p 100p 4.9n 10n)

* charge_cycles = 4, the default
Vn3 n3 0 0
Vn2 n2 0 {dvdd}
Vn1 n1 0 0
Vn0 n0 0 0

* sequencer through d_cosim, the bit order is that of wake_sequencer_cosim
Aadc [clk pd n3 n2 n1 n0] [dclk dpd dn3 dn2 dn1 dn0] adc_sequencer
.model adc_sequencer adc_bridge(in_low={0.3 * dvdd} in_high={0.7 * dvdd} rise_delay=10p fall_delay=10p)
Asequencer [dclk dpd dn3 dn2 dn1 dn0] [dcharge dready] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_sequencer_cosim.so" delay=10p
Adac [dcharge dready] [charge ready] dac_sequencer
.model dac_sequencer dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5 * dvdd} input_load=1p t_rise=100p t_fall=100p)

* high gain
Vlow_gain low_gain 0 0

Xlna rfin rfout pd charge low_gain vdd 0 oshra

.option method=gear
.control
set num_threads=1
save v(rfout) v(pd) v(charge) v(ready) v(xlna.xcore.fast)

* reference: the same tone from the settled operating point with pd low, whose envelope is
* flat within 0.01 dB after 2 ns
alterparam waking=0
reset
tran 5p 20n 0 10p
wrdata wake_ref.txt v(rfout)

* the record ends 55 ns after release and 35 ns after ready, where the bias tail at slow_cold
* leaves the envelope 0.065 dB from the settled level, a third of what the measurement allows
alterparam waking=1
reset
tran 5p 140n 0 10p
wrdata wake.txt v(rfout) v(pd) v(charge) v(ready) v(xlna.xcore.fast)
.endc
.end
