* A broken C-element for the cycle bench's failure test: its inputs load the drivers, but Y is tied to VSS,
* so no output edge comes and the delay measures can't trigger.
.subckt stuck_output A B Y VDD VSS
XMNA d1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB d2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNY Y VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends stuck_output
