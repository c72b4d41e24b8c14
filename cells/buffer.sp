* placeholder until the block is designed
.subckt buffer gp gn dp dn vss
.ends buffer
