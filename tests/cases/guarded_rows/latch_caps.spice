* Made-up extraction of a latch, with the ground values of x, y, OUTP and OUTN left open
.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
X0 x INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57
+ as=0.4275 ps=3.57 w=1.5 l=0.4
X1 y INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.4
Cw0 x VSS ${x}
Cw1 y VSS ${y}
Cw2 x y 3.1e-16
Cw3 OUTP VSS ${outp}
Cw4 OUTN VSS ${outn}
Cw5 OUTN OUTP 1.0e-15
Cw6 OUTP x 0.2f
Cw7 OUTN y
+ 0.2f
Cw8 INP VSS 4.0e-15
.ends sense_amp_nmos

* Another cell whose capacitors do not count
.subckt guard_ring D G S VSS
Cw0 x VSS 5.0e-15
Cw1 OUTP VSS 5.0e-15
.ends guard_ring
