* ------------------------------------------------------------------ *
* sense_amp.spice  PMOS-input StrongARM with set-reset latch          *
* ------------------------------------------------------------------ *

.subckt sense_amp VDD VSS IDLE SAE INP INN Q

* ---------------------------------------------------------- enable inverter
xsaebp  SAEB SAE  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsaebn  SAEB SAE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------- tail
* 4 um: resolves 15 mV in 1.4 ns at ss, 0 C, 1.62 V. A 2 x 0.3 um tail
* took 1.8 ns at tt without a better offset
xtail   TAIL SAEB VDD  VDD  sky130_fd_pr__pfet_01v8     w=4.0  l=0.15
+       ad=1.16   as=1.16   pd=8.58 ps=8.58 nf=1

* ---------------------------------------------------------- input pair
* lvt: the bitlines reach 1.05 V at ff and 0.75 V at fs, where a 01v8
* pair (7.9 mV of offset sigma at tt) turned off and decided wrongly.
* 6 um gave the same offset as 4 um, so the width stays at 4
xinp    DP   INP  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.5
+       ad=1.16   as=1.16   pd=8.58 ps=8.58 nf=1
xinn    DN   INN  TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.5
+       ad=1.16   as=1.16   pd=8.58 ps=8.58 nf=1

* ---------------------------------------------------------- latch
* The side whose input is lower draws more current, so OUTP rises when
* INP < INN.
* lvt pfets: with 01v8 ones the latch loop had no gain at ss, 0 C, 1.62 V
* and hung near 0.6 V. 2 x 0.7 um for their mismatch
xlatp1  OUTP OUTN DP   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.7
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xlatp2  OUTN OUTP DN   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.7
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
* 1.5 x 0.5 um: lvt nfets here instead of lvt pfets resolved in 3.4 ns at ss
xlatn1  OUTP OUTN VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.5
+       ad=0.435  as=0.435  pd=3.58 ps=3.58 nf=1
xlatn2  OUTN OUTP VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.5
+       ad=0.435  as=0.435  pd=3.58 ps=3.58 nf=1

* ---------------------------------------------------------- reset
* All four nodes return to VSS while SAE is low, so no charge is left
* from the last decision
xrstop  OUTP SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrston  OUTN SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrstdp  DP   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrstdn  DN   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- output inverters
* They keep the set-reset latch off OUTP and OUTN. Driven directly, the
* latch loads the two sides by an amount that depends on the stored bit.
xsetp   SETB OUTP VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetn   SETB OUTP VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xclrp   CLRB OUTN VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xclrn   CLRB OUTN VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- set-reset latch
* SETB falls when INP < INN and sets Q. Both inputs rest high while SAE
* is low, so Q holds through the reset phase.
xqp1    Q    SETB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqp2    Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqn1    Q    SETB QM   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqn2    QM   QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqbp1   QB   CLRB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqbp2   QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqbn1   QB   CLRB QBM  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqbn2   QBM  Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------- idle clamp
* Q feeds the always-on sequencer, and VDD here is the switched VDDP
xidle   Q    IDLE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends sense_amp
