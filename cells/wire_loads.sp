* wire loads of the core estimated from its floorplan, removed once the core is extracted
* each rf node: drain or gate straps inside its block, a Metal2 run of 20 to 60 um between blocks
* at about 0.1 fF/um, and for the inductor ports a via stack and a TopMetal2 pad
.subckt wire_loads rfin rfout cg_drain reuse_in reuse_out cs_out peak vss
Crfin rfin vss 30f
Crfout rfout vss 30f
Ccg_drain cg_drain vss 30f
Creuse_in reuse_in vss 30f
Creuse_out reuse_out vss 25f
Ccs_out cs_out vss 25f
Cpeak peak vss 25f
.ends wire_loads
