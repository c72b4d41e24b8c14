* placeholder until the block is designed
.subckt inductor a b
.ends inductor
