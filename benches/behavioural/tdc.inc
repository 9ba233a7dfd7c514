* Behavioural TDC: 16 taps, lead/lag latch and retiming on REF's falling edge
* It keeps the ports of the transistor tdc so that a deck can swap one for the other.

.subckt tdc_behavioural vdd vss ref div q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead params: delta=6.5p

* inputs
aref_in [ref div] [d_ref d_div] tdc_in
.model tdc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
afall d_ref d_fall tdc_inverter
.model tdc_inverter d_inverter rise_delay=1p fall_delay=1p

* delay line, tap i passed at DIV + (i+1) delta
atap0 d_div tap0 tdc_tap
atap1 tap0 tap1 tdc_tap
atap2 tap1 tap2 tdc_tap
atap3 tap2 tap3 tdc_tap
atap4 tap3 tap4 tdc_tap
atap5 tap4 tap5 tdc_tap
atap6 tap5 tap6 tdc_tap
atap7 tap6 tap7 tdc_tap
atap8 tap7 tap8 tdc_tap
atap9 tap8 tap9 tdc_tap
atap10 tap9 tap10 tdc_tap
atap11 tap10 tap11 tdc_tap
atap12 tap11 tap12 tdc_tap
atap13 tap12 tap13 tdc_tap
atap14 tap13 tap14 tdc_tap
atap15 tap14 tap15 tdc_tap
.model tdc_tap d_buffer rise_delay={delta} fall_delay={delta}

* REF sampling at 8.5 taps, so zero error reads 8 ones
arefdelay d_ref ref_late tdc_ref_delay
.model tdc_ref_delay d_buffer rise_delay={8.5*delta} fall_delay={8.5*delta}
asample0 tap0 ref_late NULL NULL sample0 NULL tdc_flop
asample1 tap1 ref_late NULL NULL sample1 NULL tdc_flop
asample2 tap2 ref_late NULL NULL sample2 NULL tdc_flop
asample3 tap3 ref_late NULL NULL sample3 NULL tdc_flop
asample4 tap4 ref_late NULL NULL sample4 NULL tdc_flop
asample5 tap5 ref_late NULL NULL sample5 NULL tdc_flop
asample6 tap6 ref_late NULL NULL sample6 NULL tdc_flop
asample7 tap7 ref_late NULL NULL sample7 NULL tdc_flop
asample8 tap8 ref_late NULL NULL sample8 NULL tdc_flop
asample9 tap9 ref_late NULL NULL sample9 NULL tdc_flop
asample10 tap10 ref_late NULL NULL sample10 NULL tdc_flop
asample11 tap11 ref_late NULL NULL sample11 NULL tdc_flop
asample12 tap12 ref_late NULL NULL sample12 NULL tdc_flop
asample13 tap13 ref_late NULL NULL sample13 NULL tdc_flop
asample14 tap14 ref_late NULL NULL sample14 NULL tdc_flop
asample15 tap15 ref_late NULL NULL sample15 NULL tdc_flop
.model tdc_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* lead/lag latch, set by whichever edge arrives first and cleared after both
ahigh high tdc_high
.model tdc_high d_pullup
adivseen high d_div NULL clear div_seen NULL tdc_flop
arefseen high d_ref NULL clear ref_seen NULL tdc_flop
aclear [div_seen ref_seen] clear tdc_clear
.model tdc_clear d_and rise_delay=100p fall_delay=1p
aleadsample div_seen d_ref NULL NULL lead_sample NULL tdc_flop

* retiming on REF's falling edge; the transistor TDC's word is at its outputs about 70 ps after the
* fall at tt under the logic's load, 52 at ff_cold and 89 at ss_hot (tdc_word bench in the sign-off run of
* cead76f, SPICE tree 42dd21c)
aretime0 sample0 d_fall NULL NULL d_q0 NULL tdc_retime
aretime1 sample1 d_fall NULL NULL d_q1 NULL tdc_retime
aretime2 sample2 d_fall NULL NULL d_q2 NULL tdc_retime
aretime3 sample3 d_fall NULL NULL d_q3 NULL tdc_retime
aretime4 sample4 d_fall NULL NULL d_q4 NULL tdc_retime
aretime5 sample5 d_fall NULL NULL d_q5 NULL tdc_retime
aretime6 sample6 d_fall NULL NULL d_q6 NULL tdc_retime
aretime7 sample7 d_fall NULL NULL d_q7 NULL tdc_retime
aretime8 sample8 d_fall NULL NULL d_q8 NULL tdc_retime
aretime9 sample9 d_fall NULL NULL d_q9 NULL tdc_retime
aretime10 sample10 d_fall NULL NULL d_q10 NULL tdc_retime
aretime11 sample11 d_fall NULL NULL d_q11 NULL tdc_retime
aretime12 sample12 d_fall NULL NULL d_q12 NULL tdc_retime
aretime13 sample13 d_fall NULL NULL d_q13 NULL tdc_retime
aretime14 sample14 d_fall NULL NULL d_q14 NULL tdc_retime
aretime15 sample15 d_fall NULL NULL d_q15 NULL tdc_retime
aretimelead lead_sample d_fall NULL NULL d_lead NULL tdc_retime

.model tdc_retime d_dff clk_delay=70p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* outputs at logic levels, 20 ps edges
aout [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_lead] [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead] tdc_out
.model tdc_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.ends tdc_behavioural
