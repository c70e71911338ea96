Equalize of the inner pairs

* Feed the cells
vsupply supply 0 {vdd}

* Hold every row off
vwl wloff 0 0
vwlb wlboff 0 {vdd}

* Assert equalize at zero
veq eq 0 pwl(0 0 50p {vdd})
veqb eqb 0 pwl(0 {vdd} 50p 0)

* Hold row link nodes between pair levels
* Each row's UP node sits halfway to the pair above and its DN node halfway
* to the pair below, so the off rows leak as they do in the group.
vpair2_up pair2_up 0 {0.75*vdd}
vpair2_down pair2_down 0 {0.5*vdd}
vpair3_up pair3_up 0 {0.5*vdd}
vpair3_down pair3_down 0 {0.25*vdd}

* Load pair 2 with BL high
xpair2_high_row0 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row1 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row2 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row3 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row4 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row5 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row6 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row7 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row8 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row9 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row10 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row11 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row12 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row13 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row14 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_row15 pair2_high_bl pair2_high_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_high_equalizer pair2_high_bl pair2_high_blb eq eqb 0 supply equalizer_pair2

* Load pair 2 with BL low
xpair2_low_row0 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row1 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row2 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row3 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row4 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row5 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row6 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row7 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row8 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row9 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row10 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row11 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row12 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row13 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row14 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_row15 pair2_low_bl pair2_low_blb pair2_up pair2_down wloff wlboff 0 supply cell_pair_link_data1
xpair2_low_equalizer pair2_low_bl pair2_low_blb eq eqb 0 supply equalizer_pair2

* Load pair 3 with BL high
xpair3_high_row0 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row1 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row2 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row3 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row4 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row5 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row6 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row7 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row8 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row9 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row10 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row11 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row12 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row13 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row14 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_row15 pair3_high_bl pair3_high_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_high_equalizer pair3_high_bl pair3_high_blb eq eqb 0 supply equalizer_pair3

* Load pair 3 with BL low
xpair3_low_row0 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row1 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row2 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row3 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row4 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row5 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row6 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row7 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row8 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row9 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row10 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row11 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row12 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row13 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row14 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_row15 pair3_low_bl pair3_low_blb pair3_up pair3_down wloff wlboff 0 supply cell_pair_link_data1
xpair3_low_equalizer pair3_low_bl pair3_low_blb eq eqb 0 supply equalizer_pair3

* Preset each pair a quarter of VCC apart about its level
.ic v(pair2_high_bl)={(0.625+0.125)*vdd} v(pair2_high_blb)={(0.625-0.125)*vdd}
.ic v(pair2_low_bl)={(0.625-0.125)*vdd} v(pair2_low_blb)={(0.625+0.125)*vdd}
.ic v(pair3_high_bl)={(0.375+0.125)*vdd} v(pair3_high_blb)={(0.375-0.125)*vdd}
.ic v(pair3_low_bl)={(0.375-0.125)*vdd} v(pair3_low_blb)={(0.375+0.125)*vdd}

* Run 20 ns
* The residue is taken at 10 ns and the time constant from the tail, which
* needs the run to go on until the split is under 2.5 mV. A step of at most
* 10 ps gives the figures of a 1 ps run within 0.1%. The run ends half a
* step off the 10 ps grid, as ngspice may refuse a last step of 1e-23 s.
.tran 10p 20.005n 0 10p

* Write the eight lines
.control
save v(pair2_high_bl) v(pair2_high_blb) v(pair2_low_bl) v(pair2_low_blb) v(pair3_high_bl) v(pair3_high_blb) v(pair3_low_bl) v(pair3_low_blb)
run
write equalize.raw v(pair2_high_bl) v(pair2_high_blb) v(pair2_low_bl) v(pair2_low_blb) v(pair3_high_bl) v(pair3_high_blb) v(pair3_low_bl) v(pair3_low_blb)
.endc

.end
