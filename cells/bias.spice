.subckt bias IREF ENRX ENCAL IBRFI IBRFQ IBIF IBDI IBDQ IBAUX IBDET VDD VSS
.ends bias
