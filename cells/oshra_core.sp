* drawn core: the five leaf blocks and on-chip supply decoupling
.include bias.sp
.include cg_stage.sp
.include reuse_stage.sp
.include cs_stage.sp
.include follower.sp

.subckt oshra_core rfin rfout cg_drain reuse_in peak pd charge low_gain vdd vss
Xbias pd charge cg_bias reuse_bias cs_bias tail_bias well fast fast_b vdd vss bias
Xcg rfin cg_drain cg_bias fast fast_b vdd vss cg_stage
Xreuse reuse_in reuse_out reuse_bias well fast fast_b low_gain vdd vss reuse_stage
Xcs reuse_out cs_out peak cs_bias vss cs_stage
Xfollower cs_out rfout tail_bias pd fast_b vdd vss follower

* cg drain tank
* 80 fF across Ld fixes the share of the drain capacitance that the layout sets, so a catalogue
* part's own capacitance and pad move the low interstage mode by less
XCd cg_drain vdd cap_cmim w=7.3u l=7.3u

* supply decoupling, 12 x 5.0 pF
* 60 pF moves the resonance with the supply feed below 1 GHz, where the chain has little gain.
* At 20 pF the supply closed a loop through Ld and Lpk and |S22| passed 1 near 3 GHz at fast_hot.
Xdecap1 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap2 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap3 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap4 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap5 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap6 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap7 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap8 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap9 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap10 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap11 vdd vss cap_cmim w=57.7u l=57.7u
Xdecap12 vdd vss cap_cmim w=57.7u l=57.7u

.ends oshra_core
