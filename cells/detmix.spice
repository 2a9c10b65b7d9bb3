.subckt detmix INP INN LOP LON VCP VCN IB EN OC TRK RSTH VDD VSS
.ends detmix
