* Made-up extraction of a latch with one capacitor value missing
.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
Cw0 x VSS 1.2e-14
Cw1 y VSS
Cw2 OUTP VSS 8.1e-15
Cw3 OUTN VSS 8.1e-15
.ends sense_amp_nmos
