* Made-up extraction of a latch cut off before its end
.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
Cw0 x VSS 1.2e-14
Cw1 y VSS 1.2e-14
Cw2 OUTP VSS 8.1e-15
