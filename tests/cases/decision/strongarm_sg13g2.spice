* StrongARM latches of both types on SG13G2 devices, standing in for the sense amplifiers

* NMOS input pair, outputs resting at VDD while SAE is low
.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
xtail tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xinp left INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xinn right INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlatchn OUTN OUTP left VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlatchp OUTP OUTN right VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xloadn OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadp OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xresetn OUTN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xresetp OUTP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xresetleft left SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xresetright right SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xshort INP SHORTB INN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

* PMOS input pair, outputs resting at VSS while SAEB is high
.subckt sense_amp_pmos INP INN SHORT SAEB OUTP OUTN VDD VSS
xtail tail SAEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xinp left INP tail VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xinn right INN tail VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlatchn OUTN OUTP left VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlatchp OUTP OUTN right VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xloadn OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xloadp OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xresetn OUTN SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xresetp OUTP SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xresetleft left SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xresetright right SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xshort INP SHORT INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
