* the front end and the host's loads on the output pins, for a deck that adds its xlogic
xafe en clk length0 length1 afe_en int_rst cmp_en bs chop rot0 rot1 done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ en_late cmp_out length0_l length1_l done_pin pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 pin9 pin10 pin11 pin12 vddl vdda 0 fervane_afe
* host loads on the output pins
cdone done_pin 0 50f
cpin0 pin0 0 50f
cpin1 pin1 0 50f
cpin2 pin2 0 50f
cpin3 pin3 0 50f
cpin4 pin4 0 50f
cpin5 pin5 0 50f
cpin6 pin6 0 50f
cpin7 pin7 0 50f
cpin8 pin8 0 50f
cpin9 pin9 0 50f
cpin10 pin10 0 50f
cpin11 pin11 0 50f
cpin12 pin12 0 50f
