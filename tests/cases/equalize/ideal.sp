Ideal pairs for the equalize measure

* Load every line
.param line=25f
cpair2_high_bl pair2_high_bl 0 {line}
cpair2_high_blb pair2_high_blb 0 {line}
cpair2_low_bl pair2_low_bl 0 {line}
cpair2_low_blb pair2_low_blb 0 {line}
cpair3_high_bl pair3_high_bl 0 {line}
cpair3_high_blb pair3_high_blb 0 {line}
cpair3_low_bl pair3_low_bl 0 {line}
cpair3_low_blb pair3_low_blb 0 {line}

* Join each pair through a switch and a resistor
* The switch closes as its gate passes VCC/2, 25 ps into the equalize edge.
.model closing sw vt={vdd/2} vh=0 ron=1 roff=1e15
spair2_high pair2_high_bl pair2_high_join $gate 0 closing
rpair2_high pair2_high_join pair2_high_blb $pair2_ohms
spair2_low pair2_low_bl pair2_low_join $gate 0 closing
rpair2_low pair2_low_join pair2_low_blb $pair2_ohms
spair3_high pair3_high_bl pair3_high_join $gate 0 closing
rpair3_high pair3_high_join pair3_high_blb $pair3_ohms
spair3_low pair3_low_bl pair3_low_join $gate 0 closing
rpair3_low pair3_low_join pair3_low_blb $pair3_ohms
