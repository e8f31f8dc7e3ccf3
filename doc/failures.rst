.. ---------------------------------------------------------------
.. failures.rst  Design failures met and their fixes
.. ---------------------------------------------------------------

kombuf design failures
======================

Each failure below was met in a simulation of this project. The note
gives what was seen, its cause and the fix.

1. Output stack node shorted to DN
----------------------------------

Seen: in the first hold run at the typical corner OUT crept to 0.75 V
with IN at 0.6 V, and DN sat at 1.1 V instead of the rail.

Cause: the sizing script named the middle node of the NMOS output
stack ``dn``. SPICE names are not case sensitive, so that node was the
port DN, and the stack's lower device tied DN to its own source.

Fix: the stack nodes are named ``pstack`` and ``nstack`` (and
``cmc_p``, ``cmc_n`` in the extractor), which no port name matches.

2. rhigh arms 9.5 % high
------------------------

Seen: the sum block bench measured R1 = 2.19 MOhm and R3 = 3.94 MOhm at
the typical corner, where the sizing script had aimed at 2.0 and
3.6 MOhm.

Cause: the kit's rhigh cell subtracts 0.04 um from the drawn width, and
its r3_cmc model subtracts another 0.04 um (xw). The script had taken
only the first.

Fix: the unit length is computed with a width loss of 0.08 um. The
ratio a did not move, because all four arms share the unit.

3. Measure windows at the first kept point
------------------------------------------

Seen: the hold and thd post steps refused their data, because the first
raw point lay 5 to 8 ns after the 0.5 ms window start.

Cause: ngspice keeps no point at tstart itself when tstart is set on
.tran, so a window that starts exactly at tstart is not covered.

Fix: the decks keep points from 10 us before the first window
(``.tran 10n 700u 490u`` and ``.tran 10n 1.5m 0.49m``).

4. Decision time against its budget
-----------------------------------

Seen: the det block bench measured t_dec of 425 to 483 ns at the
typical corner and 550 to 656 ns at ss, against budgets of about 180 ns
and 0.5 us.

Cause: the summing-node time constant is about 310 ns at the typical
corner, not 180 ns. The rhigh segments alone give 166 ns through their
own body capacitance, and the first stage's Miller load near VT adds
the rest.

Fix: none yet in the circuit. The step row is met at the typical
corner with the output current set from the table (0.94 uA up and
1.06 uA down at 0.6 V), because the overshoot S*t_dec stays below
15 mV there. The t_dec budget at ss is kept and listed as missed.

5. Output current budget at 0.9 V, ss
-------------------------------------

Seen: the out block bench measured 0.37 uA of pull-up at OUT = 0.9 V at
ss, against the budget of 0.5 uA, and the current varies by 31 to 54 %
over 0.3 to 0.9 V.

Cause: at 1.08 V the PMOS stack has 0.18 V across it at OUT = 0.9 V and
runs in triode with a full gate drive. A stack strong enough for
0.5 uA there carries over 2 uA at the typical corner, which would break
the overshoot row through S*t_dec.

Fix: none yet. The stack is sized for 0.7 to 1.1 uA at the typical
corner and balanced within 20 %, and the budget at ss stays listed
until the thd row at ss has been run against it.
