* couplings_small.spice     Known couplings for the coupling reader
* Written for tests/test_couplings.py. inp to n1 is 9 fF in three capacitors
* (one named in the other order, one on a continuation line), out to ibias
* 20 fF, out to nb 0.12 fF, inn to n1 0.77 fF, and no capacitor joins inp or
* inn to n2 or out to d1. Each internal net goes to vss through 1 Ohm so that
* ngspice can measure a coupling as the current into that net.
C0 inp n1 100f
.subckt opamp inp inn out ibias vdd vss
C1 inp n1 5f
C2 n1 inp 2.5e-15
C3 inp n1
+ 1.5fF
C4 out ibias 0.02p
C5 out nb 120e-18
C6 inn n1 0.77f
C7 n2 out 7f
C8 n1 n2 36.8f
C9 n1 n1 3f
R1 n1 vss 1
R2 n2 vss 1
R3 nb vss 1
R4 d1 vss 1
.ends opamp
.subckt other inp n1
C1 inp n1 100f
.ends other
