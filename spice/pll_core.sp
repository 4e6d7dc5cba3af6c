* synthesiser core: every analog block as transistors, the coil as its pi model

.subckt pll_core vcc vddl gnd ref ip in qp qn clk125 cntclk band3 band2 band1 band0
+ dac5 dac4 dac3 dac2 dac1 dac0 mute hold en lockclr late vlow vhigh

* reference buffer
xrefbuf1 refn ref vddl gnd sg13g2_inv_2
xrefbuf2 refb refn vddl gnd sg13g2_inv_4
cw_refb refb gnd 8f

* logic clock, ref / 4
xrefdiv1 vddl gnd refb ref2 tspc2
xrefdiv2 vddl gnd ref2 clk125 tspc2

* control levels to 3.3 V
xlsen vddl vcc gnd en en_h en_hb lvlshift
xlsmute vddl vcc gnd mute mute_h mute_hb lvlshift
xlshold vddl vcc gnd hold hold_h hold_hb lvlshift
xlsb0 vddl vcc gnd band0 b0_h b0_hb lvlshift
xlsb1 vddl vcc gnd band1 b1_h b1_hb lvlshift
xlsb2 vddl vcc gnd band2 b2_h b2_hb lvlshift
xlsb3 vddl vcc gnd band3 b3_h b3_hb lvlshift
xlsd0 vddl vcc gnd dac0 d0_h d0_hb lvlshift
xlsd1 vddl vcc gnd dac1 d1_h d1_hb lvlshift
xlsd2 vddl vcc gnd dac2 d2_h d2_hb lvlshift
xlsd3 vddl vcc gnd dac3 d3_h d3_hb lvlshift
xlsd4 vddl vcc gnd dac4 d4_h d4_hb lvlshift
xlsd5 vddl vcc gnd dac5 d5_h d5_hb lvlshift

* bias
xbias vcc gnd en_h vbn iref vmid bias

* phase detector and pump
xpfd vddl gnd refb fb up dn pfd
xlsup vddl vcc gnd up up_h up_hb lvlshift_fast
xlsdn vddl vcc gnd dn dn_h dn_hb lvlshift_fast
xcp vcc gnd up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp
xlpf vtune gnd lpf

* lock window on the pump pulses, tuning window on vtune
xlockwin vddl gnd refb up dn lockclr late lockwin
xvtwin vcc vddl gnd vtune vmid vlow vhigh vtwin

* oscillator and coil
xvco vcc gnd vtune vmid b0_h b1_h b2_h b3_h mute_h vbn tp tn vcop vcon vco
xcoil tp tn vcc gnd coil

* first divider, its load DAC and the I/Q buffers
xdac vcc gnd d0_h d1_h d2_h d3_h d4_h d5_h vg loaddac
xdiv1 vcc gnd vcop vcon vg vbn di_p di_n dq_p dq_n div2iq
xbufi vcc gnd di_p di_n vbn ip in iqbuf
xbufq vcc gnd dq_p dq_n vbn qp qn iqbuf

* feedback chain; the Q side carries an unloaded twin of DIV2
xdiv2 vcc gnd di_p di_n vbn d2_p d2_n cmldiv2
xdummy vcc gnd dq_p dq_n vbn dummy_p dummy_n cmldiv2
xdiv3 vcc gnd d2_p d2_n vbn d3_p d3_n cmldiv2_low
xdiv4 vcc gnd d3_p d3_n vbn d4_p d4_n cmldiv2_low
xc2c vcc vddl gnd d4_p d4_n c1g c2c
xfbdiv vddl gnd c1g fb tspc2

* counter clock, fb / 4
xcntdiv1 vddl gnd fb fb2 tspc2
xcntdiv2 vddl gnd fb2 cntclk tspc2
.ends pll_core
