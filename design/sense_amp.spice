* ------------------------------------------------------------------ *
* sense_amp.spice  StrongARM sense amplifier with NAND latch          *
* ------------------------------------------------------------------ *

.subckt sense_amp VDD VSS SAE INP INN Q

* ---------------------------------------------------------- tail
* 2 um: resolves 50 mV within 1.7 ns at ss, 0 C, 1.62 V, VREF at mid-supply
xtail   TAIL SAE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1

* ---------------------------------------------------------- input pair
* W*L = 0.45 um2: 11 mV of offset sigma at tt (0.3 um2 gave 15 mV). The
* length rather than the width grows, so the drain overlap that kicks VREF
* on the reset edge stays as small as at 1 x 0.3 um
xinp    NINP INP  TAIL VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.45
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xinn    NINN INN  TAIL VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.45
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- kickback cancellation
* SAE rising forms the pair's channels and pulls charge out of VREF and BL.
* A half-width copy of each input device with drain and source on SAE loses
* its channel on the same edge and hands the charge back. The pair already
* conducts weakly before the edge, so a full-width copy overshoots by as
* much as it cancels.
xcanp   SAE  INP  SAE  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.45
+       ad=0.145  as=0.145  pd=1.58 ps=1.58 nf=1
xcann   SAE  INN  SAE  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.45
+       ad=0.145  as=0.145  pd=1.58 ps=1.58 nf=1

* ---------------------------------------------------------- latch
* L = 0.3 um: less latch mismatch, for 0.05 ns more at ss
xlatn1  OUTN OUTP NINP VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.3 
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatn2  OUTP OUTN NINN VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.3 
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatp1  OUTN OUTP VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.3 
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xlatp2  OUTP OUTN VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.3 
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- reset
* Minimum width: all four nodes return to VDD within the 10 ns low half.
* The inner nodes are reset too, so no charge is left from the last decision.
xpreoutn OUTN SAE  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpreoutp OUTP SAE  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpreinp NINP SAE  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpreinn NINN SAE  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- output buffers
* Two inverters on each side keep the set-reset latch off the StrongARM
* outputs. Driven directly, the NAND inputs load OUTP and OUTN by an amount
* that depends on the stored bit, which gave 14 mV of hysteresis at tt.
xbufp1p SETI OUTP VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufp1n SETI OUTP VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufp2p SETB SETI VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufp2n SETB SETI VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufn1p CLRI OUTN VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufn1n CLRI OUTN VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufn2p CLRB CLRI VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufn2n CLRB CLRI VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- set-reset latch
* SETB falls when BL < VREF and sets Q. Both NAND inputs rest high while
* SAE is low, so Q holds through the reset phase.
xsetp1  Q    SETB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetp2  Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetn1  Q    SETB SETM VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsetn2  SETM QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xclrp1  QB   CLRB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xclrp2  QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xclrn1  QB   CLRB CLRM VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xclrn2  CLRM Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends sense_amp
