* Made-up extraction whose capacitors stand outside any subcircuit
Cw0 x VSS 1.2e-14
Cw1 y VSS 1.2e-14
Cw2 OUTP VSS 8.1e-15
Cw3 OUTN VSS 8.1e-15
.end
