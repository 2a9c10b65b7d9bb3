.subckt vdelay INP INN OUTP OUTN VCP VCN IB EN VDD VSS
.ends vdelay
