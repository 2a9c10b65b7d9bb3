.subckt rfmix RFP RFN LOP LON OUTP OUTN IB EN VDD VSS gain_trim=0
.ends rfmix
