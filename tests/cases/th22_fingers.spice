* Schematic C-element with two-finger stacks whose inputs are in opposite order (test case of the cycle bench)
* Finger 1 of each stack has B next to the inner output node z and A next to the supply, finger 2 the reverse.
* So n1 and p1 (finger 1) connect to z and change when B leads, n2 and p2 (finger 2) when A leads.
* Keepers and output stage as in th22_x1's start sizing.
.subckt th22_fingers A B Y VDD VSS
* set stack, NMOS
XMN1B z B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1A n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2A z A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2B n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* reset stack, PMOS
XMP1B z B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1A p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2A z A p2 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2B p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* hold branches: keep z while the inputs differ
XMNHY z Y h VSS sg13_lv_nmos w=0.3u l=0.26u
XMNHA h A VSS VSS sg13_lv_nmos w=0.3u l=0.26u
XMNHB h B VSS VSS sg13_lv_nmos w=0.3u l=0.26u
XMPHY z Y hp VDD sg13_lv_pmos w=0.3u l=0.26u
XMPHA hp A VDD VDD sg13_lv_pmos w=0.3u l=0.26u
XMPHB hp B VDD VDD sg13_lv_pmos w=0.3u l=0.26u
* output inverter
XMNO Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPO Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends th22_fingers
