* Ideal multiplexers and latches of both types for the transfer bench

* Each pass device is a switch of a given on resistance that turns as its
* select passes VDD/2. Each latch input is a capacitor to VSS, with another
* capacitor between the two inputs. The input short is a switch, and each
* output rests on its rail through a resistor.

.subckt mux4to2_pmos BL1 BLB1 BL2 BLB2 SELA_B SELB_B OUTP OUTN VSS VDD
.model pass sw vt={vdd/2} vh=0 ron=$ohms roff=1e12
sa1 BL1 OUTP VDD SELA_B pass
sb1 OUTN BLB1 VDD SELA_B pass
sa2 BL2 OUTP VDD SELB_B pass
sb2 OUTN BLB2 VDD SELB_B pass
.ends

.subckt mux4to2_nmos BL3 BLB3 BL4 BLB4 SELA SELB OUTP OUTN VSS VDD
.model pass sw vt={vdd/2} vh=0 ron=$ohms roff=1e12
sa3 BL3 OUTP SELB VSS pass
sb3 OUTN BLB3 SELB VSS pass
sa4 BL4 OUTP SELA VSS pass
sb4 OUTN BLB4 SELA VSS pass
.ends

.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
.model turn sw vt={vdd/2} vh=0 ron=1 roff=1e12
cinp INP VSS $ground_farads
cinn INN VSS $ground_farads
cinputs INP INN $coupling_farads
sshort INP INN VDD SHORTB turn
routp OUTP VDD 10k
routn OUTN VDD 10k
.ends

.subckt sense_amp_pmos INP INN SHORT SAEB OUTP OUTN VDD VSS
.model turn sw vt={vdd/2} vh=0 ron=1 roff=1e12
cinp INP VSS $ground_farads
cinn INN VSS $ground_farads
cinputs INP INN $coupling_farads
sshort INP INN SHORT VSS turn
routp OUTP VSS 10k
routn OUTN VSS 10k
.ends
