* tdc: 16-tap flash time-to-digital converter with lead/lag flop and falling-edge retiming

* StrongARM sense amplifier, decision held while clk is high
* Once DIV falls, the low output of a passed tap floats until clk falls. Leakage moved it by
* under 30 mV in 3 ns at ss_hot, so it holds through REF's 2 ns high phase without keepers.
* The input drains are precharged to vdd. Charged only through the cross pair they crept up for
* nanoseconds, and the thresholds then moved by 4 ps between a 0.1 ns and a 2 ns REF low phase.
.subckt tdc_sense vdd vss clk left right ol or
Ntail tail clk vss vss nmos_lvt l=20n nfin=3       $ 3 fins: the tail falls within a few ps of clk
Nin1 xl left tail vss nmos_lvt l=20n nfin=5        $ 5 fins: part of the tap load that sets Delta
Nin2 xr right tail vss nmos_lvt l=20n nfin=5       $ 5 fins: matches Nin1
Nx1 ol or xl vss nmos_lvt l=20n nfin=1             $ cross pair, 1 fin keeps the outputs light
Nx2 or ol xr vss nmos_lvt l=20n nfin=1             $ cross pair, matches Nx1
Np1 ol or vdd vdd pmos_lvt l=20n nfin=1            $ cross pair, P and N currents are close
Np2 or ol vdd vdd pmos_lvt l=20n nfin=1            $ cross pair, matches Np1
Npre1 ol clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge within REF low
Npre2 or clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge, matches Npre1
Nprx1 xl clk vdd vdd pmos_lvt l=20n nfin=1          $ 1 fin: drains start at vdd every cycle
Nprx2 xr clk vdd vdd pmos_lvt l=20n nfin=1          $ matches Nprx1
Cw1 tail vss {wire_cap}
Cw2 xl vss {wire_cap}
Cw3 xr vss {wire_cap}
Cw4 ol vss {wire_cap}
Cw5 or vss {wire_cap}
.ends tdc_sense

* static latch written while load is high, q = 1 when set is high and reset low
* The load devices sit next to the latch and the data devices next to vss, so the amplifier's
* outputs see the same gate load whatever the latch holds (with the order swapped, the old
* state biased the next decision by about 1 ps). Each side has its own foot, because a shared
* one would short q to qb while both inputs are precharged high. The output q comes from an
* inverter on qb, so the logic's input load hangs on that inverter, never on a node that the
* write must pull over: on the latch's own node, a BUFx2 input stopped the write at ff_cold.
.subckt tdc_hold vdd vss load set reset q
Nwrite1 qb load sb vss nmos_lvt l=20n nfin=2       $ 2 fins: a two-high stack beats the 1-fin PMOS
Nset sb set vss vss nmos_lvt l=20n nfin=2          $ 2 fins: matches Nwrite1
Nwrite2 qi load sq vss nmos_lvt l=20n nfin=2       $ 2 fins: matches Nwrite1
Nreset sq reset vss vss nmos_lvt l=20n nfin=2      $ 2 fins: matches Nwrite1
Np1 qi qb vdd vdd pmos_lvt l=20n nfin=1            $ 1 fin: weak, so a write wins
Nn1 qi qb vss vss nmos_lvt l=20n nfin=1            $ 1 fin: holds against leakage at 125 C
Np2 qb qi vdd vdd pmos_lvt l=20n nfin=1            $ 1 fin: weak, so a write wins
Nn2 qb qi vss vss nmos_lvt l=20n nfin=1            $ 1 fin: matches Nn1
Npo q qb vdd vdd pmos_lvt l=20n nfin=2             $ 2 fins: 2 fF of logic input and wire within the half period
Nno q qb vss vss nmos_lvt l=20n nfin=2             $ 2 fins: matches Npo
Cw1 sb vss {wire_cap}
Cw2 sq vss {wire_cap}
Cw3 qb vss {wire_cap}
Cw4 qi vss {wire_cap}
.ends tdc_hold

.subckt tdc vdd vss ref div q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead

* DIV delay line pair, a[k] and b[k] switch in opposite directions at the same time
* Each amplifier compares a[k] with b[k]. Compared with its neighbour or with half the supply, a
* rising tap was sampled later than a falling one, and the codes came in pairs.
Npa0 a0 div vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: as fast as the pass gate into b0
Nna0 a0 div vss vss nmos_lvt l=20n nfin=2          $ 2 fins: as fast as the pass gate into b0
Npb0 b0 vss div vdd pmos_lvt l=20n nfin=1          $ pass gate: true DIV at the inverter's delay
Nnb0 b0 vdd div vss nmos_lvt l=20n nfin=1          $ pass gate: true DIV at the inverter's delay
Npa1 a1 a0 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna1 a1 a0 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb1 b1 b0 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb1 b1 b0 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa2 a2 a1 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna2 a2 a1 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb2 b2 b1 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb2 b2 b1 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa3 a3 a2 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna3 a3 a2 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb3 b3 b2 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb3 b3 b2 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa4 a4 a3 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna4 a4 a3 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb4 b4 b3 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb4 b4 b3 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa5 a5 a4 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna5 a5 a4 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb5 b5 b4 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb5 b5 b4 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa6 a6 a5 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna6 a6 a5 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb6 b6 b5 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb6 b6 b5 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa7 a7 a6 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna7 a7 a6 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb7 b7 b6 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb7 b7 b6 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa8 a8 a7 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna8 a8 a7 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb8 b8 b7 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb8 b8 b7 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa9 a9 a8 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nna9 a9 a8 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npb9 b9 b8 vdd vdd pmos_lvt l=20n nfin=1           $ same stage throughout the line
Nnb9 b9 b8 vss vss nmos_lvt l=20n nfin=1           $ same stage throughout the line
Npa10 a10 a9 vdd vdd pmos_lvt l=20n nfin=1         $ same stage throughout the line
Nna10 a10 a9 vss vss nmos_lvt l=20n nfin=1         $ same stage throughout the line
Npb10 b10 b9 vdd vdd pmos_lvt l=20n nfin=1         $ same stage throughout the line
Nnb10 b10 b9 vss vss nmos_lvt l=20n nfin=1         $ same stage throughout the line
Npa11 a11 a10 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nna11 a11 a10 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npb11 b11 b10 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nnb11 b11 b10 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npa12 a12 a11 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nna12 a12 a11 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npb12 b12 b11 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nnb12 b12 b11 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npa13 a13 a12 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nna13 a13 a12 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npb13 b13 b12 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nnb13 b13 b12 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npa14 a14 a13 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nna14 a14 a13 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npb14 b14 b13 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nnb14 b14 b13 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npa15 a15 a14 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nna15 a15 a14 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line
Npb15 b15 b14 vdd vdd pmos_lvt l=20n nfin=1        $ same stage throughout the line
Nnb15 b15 b14 vss vss nmos_lvt l=20n nfin=1        $ same stage throughout the line

* gate load on every tap node, for Delta >= 5 ps at ff_cold
* A gate load tracks the inverters over corners. A fixed capacitor doing the same job spread
* Delta 2.1:1 from ff_cold to ss_hot, against 1.75:1 with gates. Each node has one gate that turns
* on (S/D at vss, +15% on the tap delay) and one that stays off (S/D at vdd, its overlap and
* fringe alone, +7%). With the first alone, the transfer sweep at a 360 ps period read Delta =
* 4.998 ps at ff_cold, where the 230 ps period used before had read 5.15 ps.
Nla0 vss a0 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb0 vss b0 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla1 vss a1 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb1 vss b1 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla2 vss a2 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb2 vss b2 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla3 vss a3 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb3 vss b3 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla4 vss a4 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb4 vss b4 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla5 vss a5 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb5 vss b5 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla6 vss a6 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb6 vss b6 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla7 vss a7 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb7 vss b7 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla8 vss a8 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb8 vss b8 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla9 vss a9 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nlb9 vss b9 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: +15% on the tap delay
Nla10 vss a10 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb10 vss b10 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nla11 vss a11 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb11 vss b11 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nla12 vss a12 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb12 vss b12 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nla13 vss a13 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb13 vss b13 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nla14 vss a14 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb14 vss b14 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nla15 vss a15 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay
Nlb15 vss b15 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: +15% on the tap delay

Nlax0  vdd a0 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx0  vdd b0 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax1  vdd a1 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx1  vdd b1 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax2  vdd a2 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx2  vdd b2 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax3  vdd a3 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx3  vdd b3 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax4  vdd a4 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx4  vdd b4 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax5  vdd a5 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx5  vdd b5 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax6  vdd a6 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx6  vdd b6 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax7  vdd a7 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx7  vdd b7 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax8  vdd a8 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx8  vdd b8 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax9  vdd a9 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlbx9  vdd b9 vdd vss nmos_lvt l=20n nfin=1        $ 1 fin, off: +7% on the tap delay
Nlax10 vdd a10 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx10 vdd b10 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlax11 vdd a11 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx11 vdd b11 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlax12 vdd a12 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx12 vdd b12 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlax13 vdd a13 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx13 vdd b13 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlax14 vdd a14 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx14 vdd b14 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlax15 vdd a15 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay
Nlbx15 vdd b15 vdd vss nmos_lvt l=20n nfin=1       $ 1 fin, off: +7% on the tap delay

* REF path, delayed to centre code zero
Npr1 r1 ref vdd vdd pmos_lvt l=20n nfin=1          $ 1 fin: light load on refbuf
Nnr1 r1 ref vss vss nmos_lvt l=20n nfin=1          $ 1 fin: light load on refbuf
Npr2 r2 r1 vdd vdd pmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Nnr2 r2 r1 vss vss nmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Npr3 r3 r2 vdd vdd pmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Nnr3 r3 r2 vss vss nmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Npr4 r4 r3 vdd vdd pmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Nnr4 r4 r3 vss vss nmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Npr5 r5 r4 vdd vdd pmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Nnr5 r5 r4 vss vss nmos_lvt l=20n nfin=1           $ 1 fin: slow stage of the REF delay
Npr6 r6 r5 vdd vdd pmos_lvt l=20n nfin=2           $ taper towards the clock load
Nnr6 r6 r5 vss vss nmos_lvt l=20n nfin=2           $ taper towards the clock load
Npr7 r7 r6 vdd vdd pmos_lvt l=20n nfin=3           $ 3 fins: its rise leads only to the precharge, not timed closely
Nnr7 r7 r6 vss vss nmos_lvt l=20n nfin=7           $ 7 fins: trims the sampling edge to centre code zero with 10 fF on ref
* clk rises with REF through r7. It falls, and the amplifiers precharge, only once r7, its copy c4
* four gates later and pe3 are all high. pe3 is the write pulse inverted through three gates, so
* the precharge waits for the pulse's own end however slowly its 34 feet let it fall; c4 holds clk
* high while pe3 falls at the pulse's start. With clk an inverter of r7, the pulse and the
* precharge both began two gates after r6 fell, and a precharge that came first rewrote
* half-written latches.
Npr8 clk r7 vdd vdd pmos_lvt l=20n nfin=10         $ drives 16 tails and 64 precharge gates
Npr9 clk c4 vdd vdd pmos_lvt l=20n nfin=1          $ 1 fin: only holds clk high after r7 rises
Npr10 clk pe3 vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: only holds clk high after r7 rises
Nnr8 clk r7 nclk vss nmos_lvt l=20n nfin=10        $ 10 fins: with Nnr7, sets the sampling edge to centre code zero
Nnr9 nclk c4 nclk2 vss nmos_lvt l=20n nfin=10      $ 10 fins: the stack of three pulls 112 gate fins down inside REF's low phase
Nnr10 nclk2 pe3 vss vss nmos_lvt l=20n nfin=10     $ 10 fins: matches Nnr9
Npc1 c1 r7 vdd vdd pmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Nnc1 c1 r7 vss vss nmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Npc2 c2 c1 vdd vdd pmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Nnc2 c2 c1 vss vss nmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Npc3 c3 c2 vdd vdd pmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Nnc3 c3 c2 vss vss nmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Npc4 c4 c3 vdd vdd pmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Nnc4 c4 c3 vss vss nmos_lvt l=20n nfin=1           $ delay from r7 to c4, four small stages
Npe1 pe1 pulse vdd vdd pmos_lvt l=20n nfin=1       $ 1 fin: a light load on the pulse
Nne1 pe1 pulse vss vss nmos_lvt l=20n nfin=1       $ 1 fin: a light load on the pulse
Npe2 pe2 pe1 vdd vdd pmos_lvt l=20n nfin=1         $ delay from the pulse's end to pe3
Nne2 pe2 pe1 vss vss nmos_lvt l=20n nfin=1         $ delay from the pulse's end to pe3
Npe3 pe3 pe2 vdd vdd pmos_lvt l=20n nfin=1         $ delay from the pulse's end to pe3
Nne3 pe3 pe2 vss vss nmos_lvt l=20n nfin=1         $ delay from the pulse's end to pe3

* retiming pulse, from REF's fall until two gates after r6 falls, before the amplifiers precharge
Npg1 pb r1 vdd vdd pmos_lvt l=20n nfin=1           $ NAND of REF low and r6 still high
Npg2 pb r6 vdd vdd pmos_lvt l=20n nfin=1           $ NAND of REF low and r6 still high
Nng1 pb r1 pm vss nmos_lvt l=20n nfin=2            $ 2 fins for the stack
Nng2 pm r6 vss vss nmos_lvt l=20n nfin=2           $ 2 fins for the stack
Npk pulse pb vdd vdd pmos_lvt l=20n nfin=6         $ drives 34 write feet
Nnk pulse pb vss vss nmos_lvt l=20n nfin=6         $ drives 34 write feet

* lead/lag: a sense amplifier clocked by DIV reads REF, a set-reset latch keeps it
* f = 1 when DIV rose while REF was low (DIV first, up to half a period early). Every DIV edge
* rewrites f, so it needs no reset, and it is retimed with the taps.
Npl dclk a0 vdd vdd pmos_lvt l=20n nfin=1          $ DIV clock for the lead flop
Nnl dclk a0 vss vss nmos_lvt l=20n nfin=1          $ DIV clock for the lead flop
Xlead_sense vdd vss dclk r1 r2 lol lor tdc_sense
Nls1 f lol vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: sets against the 1-fin latch NMOS
Nls2 fb lor vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: matches Nls1
Nlp1 f fb vdd vdd pmos_lvt l=20n nfin=1            $ latch, 1 fin
Nln1 f fb vss vss nmos_lvt l=20n nfin=1            $ latch, 1 fin
Nlp2 fb f vdd vdd pmos_lvt l=20n nfin=1            $ latch, 1 fin
Nln2 fb f vss vss nmos_lvt l=20n nfin=1            $ latch, 1 fin
Xlead_hold vdd vss pulse f fb lead tdc_hold

* taps, q[k] = 1 once DIV's edge has passed stage k (the left input is the rising one)
Xs0 vdd vss clk b0 a0 o0 n0 tdc_sense
Xs1 vdd vss clk a1 b1 o1 n1 tdc_sense
Xs2 vdd vss clk b2 a2 o2 n2 tdc_sense
Xs3 vdd vss clk a3 b3 o3 n3 tdc_sense
Xs4 vdd vss clk b4 a4 o4 n4 tdc_sense
Xs5 vdd vss clk a5 b5 o5 n5 tdc_sense
Xs6 vdd vss clk b6 a6 o6 n6 tdc_sense
Xs7 vdd vss clk a7 b7 o7 n7 tdc_sense
Xs8 vdd vss clk b8 a8 o8 n8 tdc_sense
Xs9 vdd vss clk a9 b9 o9 n9 tdc_sense
Xs10 vdd vss clk b10 a10 o10 n10 tdc_sense
Xs11 vdd vss clk a11 b11 o11 n11 tdc_sense
Xs12 vdd vss clk b12 a12 o12 n12 tdc_sense
Xs13 vdd vss clk a13 b13 o13 n13 tdc_sense
Xs14 vdd vss clk b14 a14 o14 n14 tdc_sense
Xs15 vdd vss clk a15 b15 o15 n15 tdc_sense

* retiming on REF's falling edge
Xh0 vdd vss pulse n0 o0 q0 tdc_hold
Xh1 vdd vss pulse n1 o1 q1 tdc_hold
Xh2 vdd vss pulse n2 o2 q2 tdc_hold
Xh3 vdd vss pulse n3 o3 q3 tdc_hold
Xh4 vdd vss pulse n4 o4 q4 tdc_hold
Xh5 vdd vss pulse n5 o5 q5 tdc_hold
Xh6 vdd vss pulse n6 o6 q6 tdc_hold
Xh7 vdd vss pulse n7 o7 q7 tdc_hold
Xh8 vdd vss pulse n8 o8 q8 tdc_hold
Xh9 vdd vss pulse n9 o9 q9 tdc_hold
Xh10 vdd vss pulse n10 o10 q10 tdc_hold
Xh11 vdd vss pulse n11 o11 q11 tdc_hold
Xh12 vdd vss pulse n12 o12 q12 tdc_hold
Xh13 vdd vss pulse n13 o13 q13 tdc_hold
Xh14 vdd vss pulse n14 o14 q14 tdc_hold
Xh15 vdd vss pulse n15 o15 q15 tdc_hold

Cw1 a0 vss {wire_cap}
Cw2 a1 vss {wire_cap}
Cw3 a2 vss {wire_cap}
Cw4 a3 vss {wire_cap}
Cw5 a4 vss {wire_cap}
Cw6 a5 vss {wire_cap}
Cw7 a6 vss {wire_cap}
Cw8 a7 vss {wire_cap}
Cw9 a8 vss {wire_cap}
Cw10 a9 vss {wire_cap}
Cw11 a10 vss {wire_cap}
Cw12 a11 vss {wire_cap}
Cw13 a12 vss {wire_cap}
Cw14 a13 vss {wire_cap}
Cw15 a14 vss {wire_cap}
Cw16 a15 vss {wire_cap}
Cw18 b0 vss {wire_cap}
Cw19 b1 vss {wire_cap}
Cw20 b2 vss {wire_cap}
Cw21 b3 vss {wire_cap}
Cw22 b4 vss {wire_cap}
Cw23 b5 vss {wire_cap}
Cw24 b6 vss {wire_cap}
Cw25 b7 vss {wire_cap}
Cw26 b8 vss {wire_cap}
Cw27 b9 vss {wire_cap}
Cw28 b10 vss {wire_cap}
Cw29 b11 vss {wire_cap}
Cw30 b12 vss {wire_cap}
Cw31 b13 vss {wire_cap}
Cw32 b14 vss {wire_cap}
Cw33 b15 vss {wire_cap}
Cw35 r1 vss {wire_cap}
Cw36 r2 vss {wire_cap}
Cw37 r3 vss {wire_cap}
Cw38 r4 vss {wire_cap}
Cw39 r5 vss {wire_cap}
Cw40 r6 vss {wire_cap}
Cw41 r7 vss {wire_cap}
Cw42 clk vss {wire_cap}
Cw100 nclk vss {wire_cap}
Cw105 nclk2 vss {wire_cap}
Cw106 pe1 vss {wire_cap}
Cw107 pe2 vss {wire_cap}
Cw108 pe3 vss {wire_cap}
Cw101 c1 vss {wire_cap}
Cw102 c2 vss {wire_cap}
Cw103 c3 vss {wire_cap}
Cw104 c4 vss {wire_cap}
Cw43 pb vss {wire_cap}
Cw44 pm vss {wire_cap}
Cw45 pulse vss {wire_cap}
Cw46 dclk vss {wire_cap}
Cw47 lol vss {wire_cap}
Cw48 lor vss {wire_cap}
Cw49 f vss {wire_cap}
Cw50 fb vss {wire_cap}
Cw51 o0 vss {wire_cap}
Cw52 n0 vss {wire_cap}
Cw53 o1 vss {wire_cap}
Cw54 n1 vss {wire_cap}
Cw55 o2 vss {wire_cap}
Cw56 n2 vss {wire_cap}
Cw57 o3 vss {wire_cap}
Cw58 n3 vss {wire_cap}
Cw59 o4 vss {wire_cap}
Cw60 n4 vss {wire_cap}
Cw61 o5 vss {wire_cap}
Cw62 n5 vss {wire_cap}
Cw63 o6 vss {wire_cap}
Cw64 n6 vss {wire_cap}
Cw65 o7 vss {wire_cap}
Cw66 n7 vss {wire_cap}
Cw67 o8 vss {wire_cap}
Cw68 n8 vss {wire_cap}
Cw69 o9 vss {wire_cap}
Cw70 n9 vss {wire_cap}
Cw71 o10 vss {wire_cap}
Cw72 n10 vss {wire_cap}
Cw73 o11 vss {wire_cap}
Cw74 n11 vss {wire_cap}
Cw75 o12 vss {wire_cap}
Cw76 n12 vss {wire_cap}
Cw77 o13 vss {wire_cap}
Cw78 n13 vss {wire_cap}
Cw79 o14 vss {wire_cap}
Cw80 n14 vss {wire_cap}
Cw81 o15 vss {wire_cap}
Cw82 n15 vss {wire_cap}
Cw83 q0 vss {wire_cap}
Cw84 q1 vss {wire_cap}
Cw85 q2 vss {wire_cap}
Cw86 q3 vss {wire_cap}
Cw87 q4 vss {wire_cap}
Cw88 q5 vss {wire_cap}
Cw89 q6 vss {wire_cap}
Cw90 q7 vss {wire_cap}
Cw91 q8 vss {wire_cap}
Cw92 q9 vss {wire_cap}
Cw93 q10 vss {wire_cap}
Cw94 q11 vss {wire_cap}
Cw95 q12 vss {wire_cap}
Cw96 q13 vss {wire_cap}
Cw97 q14 vss {wire_cap}
Cw98 q15 vss {wire_cap}
Cw99 lead vss {wire_cap}
.ends tdc
