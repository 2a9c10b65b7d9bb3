.subckt auxmix INAP INAN INBP INBN LOAP LOAN LOBP LOBN AUXP AUXN IB EN VDD VSS
.ends auxmix
