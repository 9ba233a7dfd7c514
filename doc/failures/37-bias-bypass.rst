Bias bypass too slow and offset by leakage
==========================================

**What failed.** The bias bench put the mirror gate within 1 mV of its final value 1103 ns (tt)
and 5861 ns (ss_hot) after supply-up, against 240 ns. At ss_hot pbias was still 25 mV short of
its final drive when en rose.

**Cause.** The 20 times copy closed its diode loop through an 8-fin NMOS and an 8-fin PMOS
switch. Both were weak at the gate level, so at ss_hot Cf was pulled down slowly and the tail
was still running at the end of the wait. With en high the copy's drain (bd) sits at vdd, and
the PMOS switch, with its gate at vdd too, leaked into pbias. That leakage, with the idac's own,
flows through Rf and the 2-fin filter switch, which was about 5 kohm at ss_hot, and it held the
final level about 1.4 mV above the core's gate. Any error left when en rises decays with about
1 us.

**Fix.** ``spice/bias.sp`` copies the core branch at 40 times its current (160-fin Npo, 320-fin
Nnk, Rb/40) and closes Npo's diode loop with one 96-fin NMOS. While Cf is pulled down, bd is low
and that switch has its full gate drive, and with en high its gate sits at vss under a source at
pbias, so it leaks almost nothing into pbias. The PMOS switch is gone. Once en is high the copy
is held off with every node at a rail. The filter's NMOS switch has 16 fins (about 0.8 kohm at
ss_hot). Rf, Cf and the core are unchanged, and the final drive at tt moved by 10 uV.

.. list-table::
   :header-rows: 1

   * - Condition
     - settle_ns
     - Level at the wait's end against the final drive
   * - tt
     - 86
     - -0.52 mV
   * - ss_hot
     - 117
     - +0.52 mV
   * - ff_cold
     - 57
     - -0.62 mV
   * - ff_cold, -40 C, 0.665 V, R x1.2
     - 85
     - -0.15 mV

Two errors remain at the wait's end, and both stay inside the band. The copy's 1.2 to 2.1 mA
drops the bench's supply by as many millivolts, and the core's gate drive moves by about a
third of that when en switches the copy off. At ss_hot about 80 nA still leaks into pbias, and
the width of the bypass switch does not change it, so it flows through Rf and holds the final
level 0.5 mV above the core's gate. No offset on the copy's gate is needed, so the leakage
through 150 kohm of the earlier attempt is gone.
