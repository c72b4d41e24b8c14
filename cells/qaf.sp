* placeholder until the block is designed
.subckt qaf inp inn ip in qp qn vbuf vss
.ends qaf
