* estimated wire loads of the undrawn core, removed once the core is extracted
* rf nets run to the top-metal ports, internal nets are short
.subckt wire_loads rfin rfout cg_drain reuse_in reuse_out cs_out peak vss
Crfin rfin vss 40f
Crfout rfout vss 40f
Ccg_drain cg_drain vss 25f
Creuse_in reuse_in vss 25f
Creuse_out reuse_out vss 15f
Ccs_out cs_out vss 15f
Cpeak peak vss 25f
.ends wire_loads
