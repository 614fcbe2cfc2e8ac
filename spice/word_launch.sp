* Core stand-in that launches each word from kit latches on the word clock
.subckt word_launch vdd vss wclk
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15

* The latches are transparent while wclk is high. The bench changes din only
* while wclk is low, so each word leaves on the rising edge of wclk as from a
* flop, with 16 devices a bit instead of 26 for an inverter and a flop.
Xlatch0 vss vdd wclk din0 word0 DHLx1_ASAP7_75t_R
Xlatch1 vss vdd wclk din1 word1 DHLx1_ASAP7_75t_R
Xlatch2 vss vdd wclk din2 word2 DHLx1_ASAP7_75t_R
Xlatch3 vss vdd wclk din3 word3 DHLx1_ASAP7_75t_R
Xlatch4 vss vdd wclk din4 word4 DHLx1_ASAP7_75t_R
Xlatch5 vss vdd wclk din5 word5 DHLx1_ASAP7_75t_R
Xlatch6 vss vdd wclk din6 word6 DHLx1_ASAP7_75t_R
Xlatch7 vss vdd wclk din7 word7 DHLx1_ASAP7_75t_R
Xlatch8 vss vdd wclk din8 word8 DHLx1_ASAP7_75t_R
Xlatch9 vss vdd wclk din9 word9 DHLx1_ASAP7_75t_R
Xlatch10 vss vdd wclk din10 word10 DHLx1_ASAP7_75t_R
Xlatch11 vss vdd wclk din11 word11 DHLx1_ASAP7_75t_R
Xlatch12 vss vdd wclk din12 word12 DHLx1_ASAP7_75t_R
Xlatch13 vss vdd wclk din13 word13 DHLx1_ASAP7_75t_R
Xlatch14 vss vdd wclk din14 word14 DHLx1_ASAP7_75t_R
Xlatch15 vss vdd wclk din15 word15 DHLx1_ASAP7_75t_R

* Wire loads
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
