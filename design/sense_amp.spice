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
* 4 um: the inputs sit 0 to 0.5 V, so the pair has 1.1 V of gate drive or
* more and the tail sets the speed at ss, 0 C, 1.62 V
xtail   TAIL SAEB VDD  VDD  sky130_fd_pr__pfet_01v8     w=4.0  l=0.15
+       ad=1.16   as=1.16   pd=8.58 ps=8.58 nf=1

* ---------------------------------------------------------- input pair
* W*L = 1 um2 each, for an input offset under 10 mV one sigma
xinp    DP   INP  TAIL VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.5
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xinn    DN   INN  TAIL VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.5
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1

* ---------------------------------------------------------- latch
* The side whose input is lower draws more current, so OUTP rises when
* INP < INN
xlatp1  OUTP OUTN DP   VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.3
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatp2  OUTN OUTP DN   VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.3
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatn1  OUTP OUTN VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.3
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatn2  OUTN OUTP VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.3
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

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
