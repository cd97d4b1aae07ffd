* Ideal stand-in for the bank, for tests of its bench. Bit k puts w<k> times 10 fF between
* OUTP and OUTN while TUNE<k> is high. The resistance across the outputs is rhigh while TUNE3
* is high and rlow while it is low. The caller gives every parameter in a .param line ahead of
* this file.
.subckt capbank OUTP OUTN TUNE0 TUNE1 TUNE2 TUNE3 VSS
C0 OUTP OUTN C='w0*10f*(v(TUNE0,VSS) > 0.6)'
C1 OUTP OUTN C='w1*10f*(v(TUNE1,VSS) > 0.6)'
C2 OUTP OUTN C='w2*10f*(v(TUNE2,VSS) > 0.6)'
C3 OUTP OUTN C='w3*10f*(v(TUNE3,VSS) > 0.6)'
Rloss OUTP OUTN R='v(TUNE3,VSS) > 0.6 ? rhigh : rlow'
.ends capbank
