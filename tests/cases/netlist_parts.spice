* Case for the netlist reader: the bipolar and the poly resistor in xschem's LVS form
.subckt netlist_parts OUT REF VSS
*.PININFO OUT:B REF:B VSS:B
XQ1 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XR1 OUT REF VSS sky130_fd_pr__res_xhigh_po W=0.35 L=0.5 mult=1 m=1
.ends
