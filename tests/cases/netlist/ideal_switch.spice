* an ideal switch standing in for a transistor
.subckt ideal_switch a y on vss
sw a y on vss switch_model
.model switch_model sw vt=0.9 ron=10 roff=1g
.ends
