* Tri-state phase-frequency detector
.subckt pfd ref ckdiv up upb dn dnb vdd vss
xtie one vdd vss sg13g2_tiehi

xfup qup qupb ref one rstb vdd vss sg13g2_dfrbp_1
xfdn qdn qdnb ckdiv one rstb vdd vss sg13g2_dfrbp_1

* reset when both are high, through the kit delay cell (151 ps at tt), so up and dn
* overlap by about 450 ps and the pump has no dead zone
xand resetb_early qup qdn vdd vss sg13g2_nand2_1
xdly rstb resetb_early vdd vss sg13g2_dlygate4sd1_1

* pump switch drivers from Q and Q_N; upb falls about 40 ps before up rises
xbup up qup vdd vss sg13g2_buf_2
xbupb upb qupb vdd vss sg13g2_buf_2
xbdn dn qdn vdd vss sg13g2_buf_2
xbdnb dnb qdnb vdd vss sg13g2_buf_2
.ends pfd
