* idac: integral DAC of switched resistor cells into the ring supply
.subckt idac vdd vss pbias i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16 i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0 i_b4 i_b3 i_b2 i_b1 i_b0 vring

* cascode gate
Npr nd pbias vdd vdd pmos_lvt l=20n nfin=16         $ 16 fins: a 160 uA copy of the bias current. At 2 fins the noise of this gate's devices, on pc and so on every cell's current, set 5 of the 5.8 ps of the loop's jitter at tt; eight times the current and fins cut its density eightfold
Nnd nd nd vss vss nmos_lvt l=20n nfin=32            $ 32 fins: 5 uA a fin
Nnc pc nd vss vss nmos_lvt l=20n nfin=72            $ 72 fins: 288 uA at the density of Nnd
Npc pc pc vdd vdd pmos_lvt l=20n nfin=24            $ 24 fins at 288 uA, denser than the cascode, so pc sits near 0.23 V. With 0.1 pF it recovers from the vring steps that Npk couples onto it in well under a reference cycle. Four fins at 48 uA took 19 Newton iterations a time point at ss_hot through the supply network
Cc pc vdd {0.1p*cap_scale}                          $ 0.1 pF: still shunts the ring's ripple at 6 GHz. The first 1 pF on one fin took 8 ns to settle and dragged the ring
Cd nd vss {0.5p*cap_scale}                          $ 0.5 pF: quiets the shared NMOS gate

* shared cascode and base leg
Npk vring pc vsum vdd pmos_lvt l=20n nfin=2048        $ 2048 fins: about 1 uA a fin, near weak inversion, so vdd - vsum is about 0.2 V at tt and falls 10% from code 0 to 1023. With 512 fins it was about 0.13 V and fell 16% at ff_cold
Npb vsum pbias vdd vdd pmos_lvt l=20n nfin=152       $ 152 fins: the base current, about 1.2 mA, so code 1023 is about 1.7 times code 0

* unary cells
* Every cell is a resistor from vsum through a PMOS switch to vdd, whose gate is pulled to 0 V
* when its bit is 1. Each cell scales its switch's fins with its weight and its resistor with the
* inverse, so the switch is the same share of every cell at every corner, and a switch's own
* threshold offset moves its cell by that share of a few percent. The switch sits at vdd so that
* its gate sees the whole supply.
Ru30 vsum xu30 {6.4k*res_scale}                      $ 6.4 kohm: 32 LSBs, about 27 uA at tt
Nsu30 xu30 gu30 vdd vdd pmos_lvt l=20n nfin=32       $ 32 fins: a few percent of the cell in deep triode, so its offset moves the cell by 0.1 to 0.2%
Nnu30 gu30 i_u30 vss vss nmos_lvt l=20n nfin=1       $ 1 fin: the inverter only swings the switch's gate rail to rail
Npw30 gu30 i_u30 vdd vdd pmos_lvt l=20n nfin=1       $ as Nnu30
Ru29 vsum xu29 {6.4k*res_scale}                      $ as Ru30
Nsu29 xu29 gu29 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu29 gu29 i_u29 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw29 gu29 i_u29 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru28 vsum xu28 {6.4k*res_scale}                      $ as Ru30
Nsu28 xu28 gu28 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu28 gu28 i_u28 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw28 gu28 i_u28 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru27 vsum xu27 {6.4k*res_scale}                      $ as Ru30
Nsu27 xu27 gu27 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu27 gu27 i_u27 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw27 gu27 i_u27 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru26 vsum xu26 {6.4k*res_scale}                      $ as Ru30
Nsu26 xu26 gu26 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu26 gu26 i_u26 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw26 gu26 i_u26 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru25 vsum xu25 {6.4k*res_scale}                      $ as Ru30
Nsu25 xu25 gu25 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu25 gu25 i_u25 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw25 gu25 i_u25 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru24 vsum xu24 {6.4k*res_scale}                      $ as Ru30
Nsu24 xu24 gu24 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu24 gu24 i_u24 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw24 gu24 i_u24 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru23 vsum xu23 {6.4k*res_scale}                      $ as Ru30
Nsu23 xu23 gu23 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu23 gu23 i_u23 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw23 gu23 i_u23 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru22 vsum xu22 {6.4k*res_scale}                      $ as Ru30
Nsu22 xu22 gu22 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu22 gu22 i_u22 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw22 gu22 i_u22 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru21 vsum xu21 {6.4k*res_scale}                      $ as Ru30
Nsu21 xu21 gu21 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu21 gu21 i_u21 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw21 gu21 i_u21 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru20 vsum xu20 {6.4k*res_scale}                      $ as Ru30
Nsu20 xu20 gu20 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu20 gu20 i_u20 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw20 gu20 i_u20 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru19 vsum xu19 {6.4k*res_scale}                      $ as Ru30
Nsu19 xu19 gu19 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu19 gu19 i_u19 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw19 gu19 i_u19 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru18 vsum xu18 {6.4k*res_scale}                      $ as Ru30
Nsu18 xu18 gu18 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu18 gu18 i_u18 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw18 gu18 i_u18 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru17 vsum xu17 {6.4k*res_scale}                      $ as Ru30
Nsu17 xu17 gu17 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu17 gu17 i_u17 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw17 gu17 i_u17 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru16 vsum xu16 {6.4k*res_scale}                      $ as Ru30
Nsu16 xu16 gu16 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu16 gu16 i_u16 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw16 gu16 i_u16 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru15 vsum xu15 {6.4k*res_scale}                      $ as Ru30
Nsu15 xu15 gu15 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu15 gu15 i_u15 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw15 gu15 i_u15 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru14 vsum xu14 {6.4k*res_scale}                      $ as Ru30
Nsu14 xu14 gu14 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu14 gu14 i_u14 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw14 gu14 i_u14 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru13 vsum xu13 {6.4k*res_scale}                      $ as Ru30
Nsu13 xu13 gu13 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu13 gu13 i_u13 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw13 gu13 i_u13 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru12 vsum xu12 {6.4k*res_scale}                      $ as Ru30
Nsu12 xu12 gu12 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu12 gu12 i_u12 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw12 gu12 i_u12 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru11 vsum xu11 {6.4k*res_scale}                      $ as Ru30
Nsu11 xu11 gu11 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu11 gu11 i_u11 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw11 gu11 i_u11 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru10 vsum xu10 {6.4k*res_scale}                      $ as Ru30
Nsu10 xu10 gu10 vdd vdd pmos_lvt l=20n nfin=32       $ as Nsu30
Nnu10 gu10 i_u10 vss vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw10 gu10 i_u10 vdd vdd pmos_lvt l=20n nfin=1       $ as Npw30
Ru9 vsum xu9 {6.4k*res_scale}                        $ as Ru30
Nsu9 xu9 gu9 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu9 gu9 i_u9 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw9 gu9 i_u9 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru8 vsum xu8 {6.4k*res_scale}                        $ as Ru30
Nsu8 xu8 gu8 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu8 gu8 i_u8 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw8 gu8 i_u8 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru7 vsum xu7 {6.4k*res_scale}                        $ as Ru30
Nsu7 xu7 gu7 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu7 gu7 i_u7 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw7 gu7 i_u7 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru6 vsum xu6 {6.4k*res_scale}                        $ as Ru30
Nsu6 xu6 gu6 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu6 gu6 i_u6 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw6 gu6 i_u6 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru5 vsum xu5 {6.4k*res_scale}                        $ as Ru30
Nsu5 xu5 gu5 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu5 gu5 i_u5 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw5 gu5 i_u5 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru4 vsum xu4 {6.4k*res_scale}                        $ as Ru30
Nsu4 xu4 gu4 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu4 gu4 i_u4 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw4 gu4 i_u4 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru3 vsum xu3 {6.4k*res_scale}                        $ as Ru30
Nsu3 xu3 gu3 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu3 gu3 i_u3 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw3 gu3 i_u3 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru2 vsum xu2 {6.4k*res_scale}                        $ as Ru30
Nsu2 xu2 gu2 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu2 gu2 i_u2 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw2 gu2 i_u2 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru1 vsum xu1 {6.4k*res_scale}                        $ as Ru30
Nsu1 xu1 gu1 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu1 gu1 i_u1 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw1 gu1 i_u1 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Ru0 vsum xu0 {6.4k*res_scale}                        $ as Ru30
Nsu0 xu0 gu0 vdd vdd pmos_lvt l=20n nfin=32          $ as Nsu30
Nnu0 gu0 i_u0 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npw0 gu0 i_u0 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30

* binary cells, the same cell scaled by weight
Rb4 vsum xb4 {12.8k*res_scale}                       $ 16 LSBs: Ru30 times 32/16
Nsb4 xb4 gb4 vdd vdd pmos_lvt l=20n nfin=16          $ Nsu30 times 16/32
Nne4 gb4 i_b4 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npe4 gb4 i_b4 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Rb3 vsum xb3 {25.6k*res_scale}                       $ 8 LSBs: Ru30 times 32/8
Nsb3 xb3 gb3 vdd vdd pmos_lvt l=20n nfin=8           $ Nsu30 times 8/32
Nne3 gb3 i_b3 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npe3 gb3 i_b3 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Rb2 vsum xb2 {51.2k*res_scale}                       $ 4 LSBs: Ru30 times 32/4
Nsb2 xb2 gb2 vdd vdd pmos_lvt l=20n nfin=4           $ Nsu30 times 4/32
Nne2 gb2 i_b2 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npe2 gb2 i_b2 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Rb1 vsum xb1 {102.4k*res_scale}                      $ 2 LSBs: Ru30 times 32/2
Nsb1 xb1 gb1 vdd vdd pmos_lvt l=20n nfin=2           $ Nsu30 times 2/32
Nne1 gb1 i_b1 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npe1 gb1 i_b1 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30
Rb0 vsum xb0 {204.8k*res_scale}                      $ 1 LSB: Ru30 times 32/1
Nsb0 xb0 gb0 vdd vdd pmos_lvt l=20n nfin=1           $ Nsu30 times 1/32
Nne0 gb0 i_b0 vss vss nmos_lvt l=20n nfin=1          $ as Nnu30
Npe0 gb0 i_b0 vdd vdd pmos_lvt l=20n nfin=1          $ as Npw30

Cw1 nd vss {wire_cap}
Cw2 pc vss {wire_cap}
Cw3 vsum vss {wire_cap}
Cw4 vring vss {wire_cap}
Cw5 gu30 vss {wire_cap}
Cw6 gu29 vss {wire_cap}
Cw7 gu28 vss {wire_cap}
Cw8 gu27 vss {wire_cap}
Cw9 gu26 vss {wire_cap}
Cw10 gu25 vss {wire_cap}
Cw11 gu24 vss {wire_cap}
Cw12 gu23 vss {wire_cap}
Cw13 gu22 vss {wire_cap}
Cw14 gu21 vss {wire_cap}
Cw15 gu20 vss {wire_cap}
Cw16 gu19 vss {wire_cap}
Cw17 gu18 vss {wire_cap}
Cw18 gu17 vss {wire_cap}
Cw19 gu16 vss {wire_cap}
Cw20 gu15 vss {wire_cap}
Cw21 gu14 vss {wire_cap}
Cw22 gu13 vss {wire_cap}
Cw23 gu12 vss {wire_cap}
Cw24 gu11 vss {wire_cap}
Cw25 gu10 vss {wire_cap}
Cw26 gu9 vss {wire_cap}
Cw27 gu8 vss {wire_cap}
Cw28 gu7 vss {wire_cap}
Cw29 gu6 vss {wire_cap}
Cw30 gu5 vss {wire_cap}
Cw31 gu4 vss {wire_cap}
Cw32 gu3 vss {wire_cap}
Cw33 gu2 vss {wire_cap}
Cw34 gu1 vss {wire_cap}
Cw35 gu0 vss {wire_cap}
Cw36 xu30 vss {wire_cap}
Cw37 xu29 vss {wire_cap}
Cw38 xu28 vss {wire_cap}
Cw39 xu27 vss {wire_cap}
Cw40 xu26 vss {wire_cap}
Cw41 xu25 vss {wire_cap}
Cw42 xu24 vss {wire_cap}
Cw43 xu23 vss {wire_cap}
Cw44 xu22 vss {wire_cap}
Cw45 xu21 vss {wire_cap}
Cw46 xu20 vss {wire_cap}
Cw47 xu19 vss {wire_cap}
Cw48 xu18 vss {wire_cap}
Cw49 xu17 vss {wire_cap}
Cw50 xu16 vss {wire_cap}
Cw51 xu15 vss {wire_cap}
Cw52 xu14 vss {wire_cap}
Cw53 xu13 vss {wire_cap}
Cw54 xu12 vss {wire_cap}
Cw55 xu11 vss {wire_cap}
Cw56 xu10 vss {wire_cap}
Cw57 xu9 vss {wire_cap}
Cw58 xu8 vss {wire_cap}
Cw59 xu7 vss {wire_cap}
Cw60 xu6 vss {wire_cap}
Cw61 xu5 vss {wire_cap}
Cw62 xu4 vss {wire_cap}
Cw63 xu3 vss {wire_cap}
Cw64 xu2 vss {wire_cap}
Cw65 xu1 vss {wire_cap}
Cw66 xu0 vss {wire_cap}
Cw67 gb4 vss {wire_cap}
Cw68 gb3 vss {wire_cap}
Cw69 gb2 vss {wire_cap}
Cw70 gb1 vss {wire_cap}
Cw71 gb0 vss {wire_cap}
Cw72 xb4 vss {wire_cap}
Cw73 xb3 vss {wire_cap}
Cw74 xb2 vss {wire_cap}
Cw75 xb1 vss {wire_cap}
Cw76 xb0 vss {wire_cap}
.ends idac
