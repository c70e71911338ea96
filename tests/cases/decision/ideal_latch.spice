* Ideal latches of both types for the decision measure

* Each output rests on its rail through a resistor while the latch is off.
* Once enabled, one output moves through a resistor towards a target a
* given share of VDD away from its rail, and the other output stays. The
* switches picked by the inputs set which output moves. Every switch turns
* as its control passes VDD/2, or as its two inputs cross.

.subckt sense_amp_nmos INP INN SHORTB SAE OUTP OUTN VDD VSS
.model turn sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model side sw vt=0 vh=0 ron=1 roff=1e12
eoff off VSS VDD SAE 1
vtarget target VSS {(1-$split)*vdd}
coutp OUTP VSS $farads
coutn OUTN VSS $farads
sresetp OUTP resetp off VSS turn
rresetp resetp VDD $ohms
sresetn OUTN resetn off VSS turn
rresetn resetn VDD $ohms
sfallp OUTP fallp SAE VSS turn
spickp fallp pickp $outp_falls side
rfallp pickp target $ohms
sfalln OUTN falln SAE VSS turn
spickn falln pickn $outn_falls side
rfalln pickn target $ohms
.ends

.subckt sense_amp_pmos INP INN SHORT SAEB OUTP OUTN VDD VSS
.model turn sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model side sw vt=0 vh=0 ron=1 roff=1e12
eon on VSS VDD SAEB 1
vtarget target VSS {$split*vdd}
coutp OUTP VSS $farads
coutn OUTN VSS $farads
sresetp OUTP resetp SAEB VSS turn
rresetp resetp VSS $ohms
sresetn OUTN resetn SAEB VSS turn
rresetn resetn VSS $ohms
srisep OUTP risep on VSS turn
spickp risep pickp $outp_rises side
rrisep pickp target $ohms
srisen OUTN risen on VSS turn
spickn risen pickn $outn_rises side
rrisen pickn target $ohms
.ends
