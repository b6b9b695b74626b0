* corner header
.lib /no/such/models.lib mos_tt
.param vdd=1.2
.include "netlist_hierarchy.spice"
