* port order of the pair
.subckt pair vss rfn rfp
+ g
.ends
