* ser16to8 from the RTL on ASAP7 cells, driven by kit latches on the word clock
.include $ROOT/build/rtl/asap7_cells.sp
.include $ROOT/build/rtl/ser16to8.sp
.include $ROOT/spice/word_launch.sp

* Supply and clock
* The supply ramps up from zero because the operating point of the kit flops
* does not converge with vdd on.
Vdd vdd 0 PWL(0 0 200p {vdd})
Vck2 ck2s 0 PULSE(0 {vdd} 600p 15p 15p 235p 500p)
Rck2 ck2s ck2 100
Vrst rsts 0 PWL(0 0 2.2n 0 2.22n {vdd})
Rrst rsts rst_n 1k

* Words 0xE41B, 0x6C35, 0x9A53, then 0x0000. din changes while wclk is low, 950 ps
* after the ck2 edge that raised it.
Vdin0 dins0 0 PWL(0 {vdd} 5.55n {vdd} 5.57n 0)
Rdin0 dins0 din0 500
Vdin1 dins1 0 PWL(0 {vdd} 3.55n {vdd} 3.57n 0 4.55n 0 4.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin1 dins1 din1 500
Vdin2 dins2 0 PWL(0 0 3.55n 0 3.57n {vdd} 4.55n {vdd} 4.57n 0)
Rdin2 dins2 din2 500
Vdin3 dins3 0 PWL(0 {vdd} 3.55n {vdd} 3.57n 0)
Rdin3 dins3 din3 500
Vdin4 dins4 0 PWL(0 {vdd} 5.55n {vdd} 5.57n 0)
Rdin4 dins4 din4 500
Vdin5 dins5 0 PWL(0 0 3.55n 0 3.57n {vdd} 4.55n {vdd} 4.57n 0)
Rdin5 dins5 din5 500
Vdin6 dins6 0 PWL(0 0 4.55n 0 4.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin6 dins6 din6 500
Vdin7 dins7 0 0
Rdin7 dins7 din7 500
Vdin8 dins8 0 0
Rdin8 dins8 din8 500
Vdin9 dins9 0 PWL(0 0 4.55n 0 4.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin9 dins9 din9 500
Vdin10 dins10 0 PWL(0 {vdd} 4.55n {vdd} 4.57n 0)
Rdin10 dins10 din10 500
Vdin11 dins11 0 PWL(0 0 3.55n 0 3.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin11 dins11 din11 500
Vdin12 dins12 0 PWL(0 0 4.55n 0 4.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin12 dins12 din12 500
Vdin13 dins13 0 PWL(0 {vdd} 4.55n {vdd} 4.57n 0)
Rdin13 dins13 din13 500
Vdin14 dins14 0 PWL(0 {vdd} 4.55n {vdd} 4.57n 0)
Rdin14 dins14 din14 500
Vdin15 dins15 0 PWL(0 {vdd} 3.55n {vdd} 3.57n 0 4.55n 0 4.57n {vdd} 5.55n {vdd} 5.57n 0)
Rdin15 dins15 din15 500

Xcore vdd 0 wclk
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 word_launch
Xser vdd 0 ck2 rst_n
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ d0 d1 d2 d3 d4 d5 d6 d7 wclk ser16to8

* Next stage
Cd0 d0 0 1f
Cd1 d1 0 1f
Cd2 d2 0 1f
Cd3 d3 0 1f
Cd4 d4 0 1f
Cd5 d5 0 1f
Cd6 d6 0 1f
Cd7 d7 0 1f

* d read as one number, bit k weighing 2^k
Bcode code 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/{vdd}

.tran 1p 7n

* Delay from the falling ck2 edge at 3.86 ns, where every d bit toggles
.meas tran delay0 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d0) val={vdd/2} cross=1 td=3.7n
.meas tran delay1 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d1) val={vdd/2} cross=1 td=3.7n
.meas tran delay2 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d2) val={vdd/2} cross=1 td=3.7n
.meas tran delay3 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d3) val={vdd/2} cross=1 td=3.7n
.meas tran delay4 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d4) val={vdd/2} cross=1 td=3.7n
.meas tran delay5 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d5) val={vdd/2} cross=1 td=3.7n
.meas tran delay6 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d6) val={vdd/2} cross=1 td=3.7n
.meas tran delay7 trig v(ck2) val={vdd/2} fall=1 td=3.7n targ v(d7) val={vdd/2} cross=1 td=3.7n
.meas tran delay_min_ps param='1e12*min(min(min(delay0, delay1), min(delay2, delay3)), min(min(delay4, delay5), min(delay6, delay7)))'
.meas tran delay_max_ps param='1e12*max(max(max(delay0, delay1), max(delay2, delay3)), max(max(delay4, delay5), max(delay6, delay7)))'

* Latency from the word clock edge that launched 0xE41B to its low half on d
.meas tran latency0 trig v(wclk) val={vdd/2} rise=1 td=2.4n targ v(d0) val={vdd/2} rise=1 td=3.0n
.meas tran latency1 trig v(wclk) val={vdd/2} rise=1 td=2.4n targ v(d1) val={vdd/2} rise=1 td=3.0n
.meas tran latency3 trig v(wclk) val={vdd/2} rise=1 td=2.4n targ v(d3) val={vdd/2} rise=1 td=3.0n
.meas tran latency4 trig v(wclk) val={vdd/2} rise=1 td=2.4n targ v(d4) val={vdd/2} rise=1 td=3.0n
.meas tran latency_ps param='1e12*max(max(latency0, latency1), max(latency3, latency4))'

* Half-words late in each window: reset, then low and high half of each word
.meas tran code_reset find v(code) at=3.30n
.meas tran code1_low find v(code) at=3.56n
.meas tran code1_high find v(code) at=4.06n
.meas tran code2_low find v(code) at=4.56n
.meas tran code2_high find v(code) at=5.06n
.meas tran code3_low find v(code) at=5.56n
.meas tran code3_high find v(code) at=6.06n
.meas tran code4_low find v(code) at=6.56n
.meas tran order_errors param='min(1, floor(abs(code_reset - 0) + 0.5)) + min(1, floor(abs(code1_low - 27) + 0.5)) + min(1, floor(abs(code1_high - 228) + 0.5)) + min(1, floor(abs(code2_low - 53) + 0.5)) + min(1, floor(abs(code2_high - 108) + 0.5)) + min(1, floor(abs(code3_low - 83) + 0.5)) + min(1, floor(abs(code3_high - 154) + 0.5)) + min(1, floor(abs(code4_low - 0) + 0.5))'

.end
