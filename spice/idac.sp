* idac: integral DAC of switched current cells into the ring supply
.subckt idac vdd vss pbias i_u30 i_u29 i_u28 i_u27 i_u26 i_u25 i_u24 i_u23 i_u22 i_u21 i_u20 i_u19 i_u18 i_u17 i_u16 i_u15 i_u14 i_u13 i_u12 i_u11 i_u10 i_u9 i_u8 i_u7 i_u6 i_u5 i_u4 i_u3 i_u2 i_u1 i_u0 i_b4 i_b3 i_b2 i_b1 i_b0 vring
* side references: a reduced gate for the binary cells, and the cascode gate
Npr nd pbias vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: a 20 uA copy of the bias current
Nnd nd nd vss vss nmos_lvt l=20n nfin=4             $ 4 fins: 5 uA a fin, the density of Nnl
Nnl pl nd vss vss nmos_lvt l=20n nfin=5             $ 5 fins: 25 uA for the binary reference
Npl pl pl vdd vdd pmos_lvt l=20n nfin=22            $ 22 fins: the unary cells lose a fifth of their current to their low drain voltage, so the binary cells are scaled to keep the unary steps monotonic at the top code
Nnc pc nd vss vss nmos_lvt l=20n nfin=9             $ 9 fins: 36 uA, three times the first reference at its density, so pc stays near 0.23 V and shares the headroom between cells and cascode
Npc pc pc vdd vdd pmos_lvt l=20n nfin=3             $ 3 fins at 36 uA, denser than the cells, so pc sits below the cascode's own gate drive. With 0.1 pF it recovers from the vring steps that Npk couples onto it in well under a reference cycle. Four fins at 48 uA took 19 Newton iterations a time point at ss_hot through the supply network
Cl pl vdd {1p*cap_scale}                            $ 1 pF: holds the binary gate while the cells switch
Cc pc vdd {0.1p*cap_scale}                          $ 0.1 pF: still shunts the ring's ripple at 6 GHz. The first 1 pF on one fin took 8 ns to settle and dragged the ring
Cd nd vss {0.5p*cap_scale}                          $ 0.5 pF: quiets the shared NMOS gate
* shared cascode and base leg
Npk vring pc vsum vdd pmos_lvt l=20n nfin=512         $ 512 fins: 5 uA a fin at the top code, so it stays near saturation up to vring = 0.45 V
Npb vsum pbias vdd vdd pmos_lvt l=20n nfin=176       $ 176 fins: the base current, about 1.2 mA, so code 1023 is 1.7 times code 0
* unary cells, 5 fins each
Npu30 vsum gu30 vdd vdd pmos_lvt l=20n nfin=5       $ 5 fins: 32 binary LSBs, about 26 uA
Nnu30 gu30 i_u30 pbias vss nmos_lvt l=20n nfin=1    $ passes pbias to the cell gate when the bit is 1
Npw30 gu30 i_u30 vdd vdd pmos_lvt l=20n nfin=1      $ holds the cell off when the bit is 0
Npu29 vsum gu29 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu29 gu29 i_u29 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw29 gu29 i_u29 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu28 vsum gu28 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu28 gu28 i_u28 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw28 gu28 i_u28 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu27 vsum gu27 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu27 gu27 i_u27 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw27 gu27 i_u27 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu26 vsum gu26 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu26 gu26 i_u26 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw26 gu26 i_u26 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu25 vsum gu25 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu25 gu25 i_u25 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw25 gu25 i_u25 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu24 vsum gu24 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu24 gu24 i_u24 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw24 gu24 i_u24 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu23 vsum gu23 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu23 gu23 i_u23 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw23 gu23 i_u23 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu22 vsum gu22 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu22 gu22 i_u22 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw22 gu22 i_u22 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu21 vsum gu21 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu21 gu21 i_u21 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw21 gu21 i_u21 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu20 vsum gu20 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu20 gu20 i_u20 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw20 gu20 i_u20 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu19 vsum gu19 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu19 gu19 i_u19 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw19 gu19 i_u19 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu18 vsum gu18 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu18 gu18 i_u18 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw18 gu18 i_u18 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu17 vsum gu17 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu17 gu17 i_u17 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw17 gu17 i_u17 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu16 vsum gu16 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu16 gu16 i_u16 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw16 gu16 i_u16 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu15 vsum gu15 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu15 gu15 i_u15 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw15 gu15 i_u15 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu14 vsum gu14 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu14 gu14 i_u14 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw14 gu14 i_u14 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu13 vsum gu13 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu13 gu13 i_u13 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw13 gu13 i_u13 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu12 vsum gu12 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu12 gu12 i_u12 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw12 gu12 i_u12 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu11 vsum gu11 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu11 gu11 i_u11 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw11 gu11 i_u11 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu10 vsum gu10 vdd vdd pmos_lvt l=20n nfin=5       $ as Npu30
Nnu10 gu10 i_u10 pbias vss nmos_lvt l=20n nfin=1    $ as Nnu30
Npw10 gu10 i_u10 vdd vdd pmos_lvt l=20n nfin=1      $ as Npw30
Npu9 vsum gu9 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu9 gu9 i_u9 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw9 gu9 i_u9 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu8 vsum gu8 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu8 gu8 i_u8 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw8 gu8 i_u8 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu7 vsum gu7 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu7 gu7 i_u7 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw7 gu7 i_u7 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu6 vsum gu6 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu6 gu6 i_u6 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw6 gu6 i_u6 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu5 vsum gu5 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu5 gu5 i_u5 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw5 gu5 i_u5 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu4 vsum gu4 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu4 gu4 i_u4 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw4 gu4 i_u4 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu3 vsum gu3 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu3 gu3 i_u3 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw3 gu3 i_u3 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu2 vsum gu2 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu2 gu2 i_u2 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw2 gu2 i_u2 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu1 vsum gu1 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu1 gu1 i_u1 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw1 gu1 i_u1 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
Npu0 vsum gu0 vdd vdd pmos_lvt l=20n nfin=5         $ as Npu30
Nnu0 gu0 i_u0 pbias vss nmos_lvt l=20n nfin=1       $ as Nnu30
Npw0 gu0 i_u0 vdd vdd pmos_lvt l=20n nfin=1         $ as Npw30
* binary cells on the reduced gate
Npd4 vsum gb4 vdd vdd pmos_lvt l=20n nfin=16        $ 16 fins on the binary gate: 16 LSBs
Nnd4 gb4 i_b4 pl vss nmos_lvt l=20n nfin=1         $ as Nnu30
Npe4 gb4 i_b4 vdd vdd pmos_lvt l=20n nfin=1        $ as Npw30
Npd3 vsum gb3 vdd vdd pmos_lvt l=20n nfin=8         $ 8 fins on the binary gate: 8 LSBs
Nnd3 gb3 i_b3 pl vss nmos_lvt l=20n nfin=1         $ as Nnu30
Npe3 gb3 i_b3 vdd vdd pmos_lvt l=20n nfin=1        $ as Npw30
Npd2 vsum gb2 vdd vdd pmos_lvt l=20n nfin=4         $ 4 fins on the binary gate: 4 LSBs
Nnd2 gb2 i_b2 pl vss nmos_lvt l=20n nfin=1         $ as Nnu30
Npe2 gb2 i_b2 vdd vdd pmos_lvt l=20n nfin=1        $ as Npw30
Npd1 vsum gb1 vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins on the binary gate: 2 LSBs
Nnd1 gb1 i_b1 pl vss nmos_lvt l=20n nfin=1         $ as Nnu30
Npe1 gb1 i_b1 vdd vdd pmos_lvt l=20n nfin=1        $ as Npw30
Npd0 vsum gb0 vdd vdd pmos_lvt l=20n nfin=1         $ 1 fin on the binary gate: 1 LSB, about 0.6 uA
Nnd0 gb0 i_b0 pl vss nmos_lvt l=20n nfin=1         $ as Nnu30
Npe0 gb0 i_b0 vdd vdd pmos_lvt l=20n nfin=1        $ as Npw30
Cw1 nd vss {wire_cap}
Cw2 pl vss {wire_cap}
Cw3 pc vss {wire_cap}
Cw4 vsum vss {wire_cap}
Cw5 vring vss {wire_cap}
Cw6 gu30 vss {wire_cap}
Cw7 gu29 vss {wire_cap}
Cw8 gu28 vss {wire_cap}
Cw9 gu27 vss {wire_cap}
Cw10 gu26 vss {wire_cap}
Cw11 gu25 vss {wire_cap}
Cw12 gu24 vss {wire_cap}
Cw13 gu23 vss {wire_cap}
Cw14 gu22 vss {wire_cap}
Cw15 gu21 vss {wire_cap}
Cw16 gu20 vss {wire_cap}
Cw17 gu19 vss {wire_cap}
Cw18 gu18 vss {wire_cap}
Cw19 gu17 vss {wire_cap}
Cw20 gu16 vss {wire_cap}
Cw21 gu15 vss {wire_cap}
Cw22 gu14 vss {wire_cap}
Cw23 gu13 vss {wire_cap}
Cw24 gu12 vss {wire_cap}
Cw25 gu11 vss {wire_cap}
Cw26 gu10 vss {wire_cap}
Cw27 gu9 vss {wire_cap}
Cw28 gu8 vss {wire_cap}
Cw29 gu7 vss {wire_cap}
Cw30 gu6 vss {wire_cap}
Cw31 gu5 vss {wire_cap}
Cw32 gu4 vss {wire_cap}
Cw33 gu3 vss {wire_cap}
Cw34 gu2 vss {wire_cap}
Cw35 gu1 vss {wire_cap}
Cw36 gu0 vss {wire_cap}
Cw37 gb4 vss {wire_cap}
Cw38 gb3 vss {wire_cap}
Cw39 gb2 vss {wire_cap}
Cw40 gb1 vss {wire_cap}
Cw41 gb0 vss {wire_cap}
.ends idac
