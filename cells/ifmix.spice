.subckt ifmix INIP ININ INQP INQN LOIP LOIN LOQP LOQN IFP IFN IB EN VDD VSS
.ends ifmix
