* Core stand-in that launches each word from kit flip-flops on the word clock
.subckt word_launch vdd vss wclk
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15

* Inverted ahead of D because the kit flop drives QN
Xinv0 vss vdd din0 dinb0 INVx1_ASAP7_75t_R
Xflop0 vss vdd wclk dinb0 word0 DFFHQNx1_ASAP7_75t_R
Xinv1 vss vdd din1 dinb1 INVx1_ASAP7_75t_R
Xflop1 vss vdd wclk dinb1 word1 DFFHQNx1_ASAP7_75t_R
Xinv2 vss vdd din2 dinb2 INVx1_ASAP7_75t_R
Xflop2 vss vdd wclk dinb2 word2 DFFHQNx1_ASAP7_75t_R
Xinv3 vss vdd din3 dinb3 INVx1_ASAP7_75t_R
Xflop3 vss vdd wclk dinb3 word3 DFFHQNx1_ASAP7_75t_R
Xinv4 vss vdd din4 dinb4 INVx1_ASAP7_75t_R
Xflop4 vss vdd wclk dinb4 word4 DFFHQNx1_ASAP7_75t_R
Xinv5 vss vdd din5 dinb5 INVx1_ASAP7_75t_R
Xflop5 vss vdd wclk dinb5 word5 DFFHQNx1_ASAP7_75t_R
Xinv6 vss vdd din6 dinb6 INVx1_ASAP7_75t_R
Xflop6 vss vdd wclk dinb6 word6 DFFHQNx1_ASAP7_75t_R
Xinv7 vss vdd din7 dinb7 INVx1_ASAP7_75t_R
Xflop7 vss vdd wclk dinb7 word7 DFFHQNx1_ASAP7_75t_R
Xinv8 vss vdd din8 dinb8 INVx1_ASAP7_75t_R
Xflop8 vss vdd wclk dinb8 word8 DFFHQNx1_ASAP7_75t_R
Xinv9 vss vdd din9 dinb9 INVx1_ASAP7_75t_R
Xflop9 vss vdd wclk dinb9 word9 DFFHQNx1_ASAP7_75t_R
Xinv10 vss vdd din10 dinb10 INVx1_ASAP7_75t_R
Xflop10 vss vdd wclk dinb10 word10 DFFHQNx1_ASAP7_75t_R
Xinv11 vss vdd din11 dinb11 INVx1_ASAP7_75t_R
Xflop11 vss vdd wclk dinb11 word11 DFFHQNx1_ASAP7_75t_R
Xinv12 vss vdd din12 dinb12 INVx1_ASAP7_75t_R
Xflop12 vss vdd wclk dinb12 word12 DFFHQNx1_ASAP7_75t_R
Xinv13 vss vdd din13 dinb13 INVx1_ASAP7_75t_R
Xflop13 vss vdd wclk dinb13 word13 DFFHQNx1_ASAP7_75t_R
Xinv14 vss vdd din14 dinb14 INVx1_ASAP7_75t_R
Xflop14 vss vdd wclk dinb14 word14 DFFHQNx1_ASAP7_75t_R
Xinv15 vss vdd din15 dinb15 INVx1_ASAP7_75t_R
Xflop15 vss vdd wclk dinb15 word15 DFFHQNx1_ASAP7_75t_R

* Wire loads
Cw_dinb0 dinb0 vss {cwire*wirescale*cscale}
Cw_dinb1 dinb1 vss {cwire*wirescale*cscale}
Cw_dinb2 dinb2 vss {cwire*wirescale*cscale}
Cw_dinb3 dinb3 vss {cwire*wirescale*cscale}
Cw_dinb4 dinb4 vss {cwire*wirescale*cscale}
Cw_dinb5 dinb5 vss {cwire*wirescale*cscale}
Cw_dinb6 dinb6 vss {cwire*wirescale*cscale}
Cw_dinb7 dinb7 vss {cwire*wirescale*cscale}
Cw_dinb8 dinb8 vss {cwire*wirescale*cscale}
Cw_dinb9 dinb9 vss {cwire*wirescale*cscale}
Cw_dinb10 dinb10 vss {cwire*wirescale*cscale}
Cw_dinb11 dinb11 vss {cwire*wirescale*cscale}
Cw_dinb12 dinb12 vss {cwire*wirescale*cscale}
Cw_dinb13 dinb13 vss {cwire*wirescale*cscale}
Cw_dinb14 dinb14 vss {cwire*wirescale*cscale}
Cw_dinb15 dinb15 vss {cwire*wirescale*cscale}
Cw_word0 word0 vss {cwire*wirescale*cscale}
Cw_word1 word1 vss {cwire*wirescale*cscale}
Cw_word2 word2 vss {cwire*wirescale*cscale}
Cw_word3 word3 vss {cwire*wirescale*cscale}
Cw_word4 word4 vss {cwire*wirescale*cscale}
Cw_word5 word5 vss {cwire*wirescale*cscale}
Cw_word6 word6 vss {cwire*wirescale*cscale}
Cw_word7 word7 vss {cwire*wirescale*cscale}
Cw_word8 word8 vss {cwire*wirescale*cscale}
Cw_word9 word9 vss {cwire*wirescale*cscale}
Cw_word10 word10 vss {cwire*wirescale*cscale}
Cw_word11 word11 vss {cwire*wirescale*cscale}
Cw_word12 word12 vss {cwire*wirescale*cscale}
Cw_word13 word13 vss {cwire*wirescale*cscale}
Cw_word14 word14 vss {cwire*wirescale*cscale}
Cw_word15 word15 vss {cwire*wirescale*cscale}
.ends
